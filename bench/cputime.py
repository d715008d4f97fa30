#!/usr/bin/env python3
"""Time of each bench run that signoff left under build/signoff."""

import argparse
import sys
from pathlib import Path


def run_times(root):
    """{(configuration, bench, corner): seconds} from each run's command file and log.

    signoff writes NAME.log.cmd just before it starts a tool and NAME.log as the tool ends, and every run
    holds one single-threaded ngspice at a time, so the gap is the run's CPU time within a few percent.
    """
    root = Path(root)
    if not root.is_dir():
        raise SystemExit(f"no run folder {root}")
    times = {}
    for command in sorted(root.glob("*/spec/*/*/*.log.cmd")):
        log = command.with_name(command.name.removesuffix(".cmd"))
        if not log.is_file():
            raise SystemExit(f"{command} has no log beside it, so its run did not end")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise SystemExit(f"{log} is older than its command file")
        configuration, _, bench, corner = command.parts[-5:-1]
        key = (configuration, bench, corner)
        times[key] = times.get(key, 0.0) + seconds
    if not times:
        raise SystemExit(f"no bench run under {root}")
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", help="signoff's output folder, e.g. build/signoff")
    args = parser.parse_args(argv)
    times = run_times(args.root)
    width = max(len(bench) for _, bench, _ in times)
    for (configuration, bench, corner), seconds in sorted(times.items()):
        print(f"{configuration:12} {bench:{width}} {corner:10} {seconds / 60:7.2f} CPU min")
    print(f"{'total':12} {'':{width}} {'':10} {sum(times.values()) / 60:7.2f} CPU min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
