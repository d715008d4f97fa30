#!/usr/bin/env python3
"""CPU minutes of each bench run that signoff left under build/signoff, from the figures the runs print.

Every process that a bench starts prints its own CPU time once, as `cpu_s = N`: a command bench
from getrusage of itself and its children at the end, a deck from the kernel's count for its
ngspice (`shell python3 $ROOT/bench/cputime.py --ngspice` as the last line of its control block).
"""

import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*cpu_s\s*=\s*(\S*)\s*$", re.M)
# a whole CI run, leaving room for the drawn block, the flow and the faults within 180
BUDGET_MIN = 150.0


def own_cpu_s():
    """CPU seconds of this process and every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def process_cpu_s(pid, proc="/proc"):
    """User and system CPU seconds of one process, from /proc/PID/stat."""
    text = Path(proc, str(pid), "stat").read_text()
    # the command name is in parentheses and may hold spaces
    fields = text[text.rindex(")") + 2:].split()
    ticks = int(fields[11]) + int(fields[12])
    return ticks / os.sysconf("SC_CLK_TCK")


def ngspice_ancestor(pid, proc="/proc"):
    """The nearest ancestor of pid whose command is ngspice, or None."""
    while pid > 1:
        stat = Path(proc, str(pid), "stat").read_text()
        name = stat[stat.index("(") + 1:stat.rindex(")")]
        if name == "ngspice":
            return pid
        pid = int(stat[stat.rindex(")") + 2:].split()[1])
    return None


def printed_cpu_s(log):
    """Sum of the cpu_s figures in one log; a log with none, or a garbled one, fails."""
    found = FIGURE.findall(Path(log).read_text(errors="replace"))
    if not found:
        raise SystemExit(f"{log} prints no cpu_s, so its run has no CPU figure")
    total = 0.0
    for text in found:
        try:
            value = float(text)
        except ValueError:
            raise SystemExit(f"{log}: cpu_s = {text} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise SystemExit(f"{log}: cpu_s = {text}")
        total += value
    return total


def run_cpu(root):
    """{(configuration, bench, corner): CPU seconds} over every tool log under root."""
    root = Path(root)
    if not root.is_dir():
        raise SystemExit(f"no run folder {root}")
    seconds = {}
    for command in sorted(root.glob("*/spec/*/*/*.log.cmd")):
        log = command.with_name(command.name.removesuffix(".cmd"))
        if not log.is_file():
            raise SystemExit(f"{command} has no log beside it, so its run did not end")
        configuration, _, bench, corner = command.parts[-5:-1]
        key = (configuration, bench, corner)
        seconds[key] = seconds.get(key, 0.0) + printed_cpu_s(log)
    if not seconds:
        raise SystemExit(f"no bench run under {root}")
    return seconds


def by_bench(seconds):
    """{(configuration, bench): CPU seconds} summed over corners and samples."""
    sums = {}
    for (configuration, bench, _), value in seconds.items():
        sums[(configuration, bench)] = sums.get((configuration, bench), 0.0) + value
    return sums


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("root", nargs="?", help="signoff's output folder, e.g. build/signoff")
    parser.add_argument("--ngspice", action="store_true", help="print the CPU time of the ngspice that runs this")
    parser.add_argument("--budget", type=float, default=BUDGET_MIN, help="CPU minutes a whole run may cost")
    args = parser.parse_args(argv)

    if args.ngspice:
        pid = ngspice_ancestor(os.getppid())
        if pid is None:
            print("cputime: not started from ngspice", file=sys.stderr)
            return 1
        # ngspice's progress line has no newline at its end
        print(f"\ncpu_s = {process_cpu_s(pid):.2f}")
        return 0
    if not args.root:
        parser.error("give the run folder, or --ngspice")

    seconds = run_cpu(args.root)
    first = max(len(configuration) for configuration, _, _ in seconds)
    width = max(len(bench) for _, bench, _ in seconds)

    # each run
    for (configuration, bench, corner), value in sorted(seconds.items()):
        print(f"{configuration:{first}} {bench:{width}} {corner:10} {value / 60:7.2f} CPU min")

    # each bench
    print()
    for (configuration, bench), value in sorted(by_bench(seconds).items()):
        print(f"{configuration:{first}} {bench:{width}} {'all':10} {value / 60:7.2f} CPU min")

    total = sum(seconds.values()) / 60
    print(f"{'total':{first}} {'':{width}} {'':10} {total:7.2f} CPU min")
    if total <= args.budget:
        print(f"within the budget of {args.budget:g} CPU min")
    else:
        print(f"over the budget of {args.budget:g} CPU min by {total - args.budget:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
