#!/usr/bin/env python3
"""Codes against time from training traces of the model bench, one column of panels a run."""

import argparse
import csv
import sys
from pathlib import Path

CODES = ("ctle", "tap1", "tap2", "dlev", "trim")


def read_trace(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise SystemExit(f"plot_training: cannot read {path}: {error}") from None
    if not rows or any(name not in rows[0] for name in ("time_us",) + CODES):
        raise SystemExit(f"plot_training: {path} has no time_us and code columns")
    try:
        trace = {name: [float(row[name]) for row in rows] for name in ("time_us",) + CODES}
    except (TypeError, ValueError):
        raise SystemExit(f"plot_training: {path} holds a value that is not a number") from None
    times = trace["time_us"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SystemExit(f"plot_training: the times in {path} do not rise")
    return trace


def figure(traces, titles):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator

    columns = len(traces)
    drawing, axes = plt.subplots(len(CODES), columns, figsize=(4.2 * columns, 6.5), dpi=100,
                                 sharex=True, sharey="row", squeeze=False)
    for column, (trace, title) in enumerate(zip(traces, titles)):
        for row, name in enumerate(CODES):
            axis = axes[row][column]
            axis.step(trace["time_us"], trace[name], where="post", linewidth=0.9)
            axis.grid(True, linewidth=0.3)
            axis.yaxis.set_major_locator(MaxNLocator(nbins=4, integer=True))
            if column == 0:
                axis.set_ylabel(name)
        axes[0][column].set_title(title, fontsize=8)
        axes[-1][column].set_xlabel("time from reset (us)")
    drawing.tight_layout()
    return drawing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--trace", nargs=2, action="append", required=True, metavar=("CSV", "TITLE"),
                        help="trace written by the train case with +trace, and the run it came from")
    args = parser.parse_args(argv)

    traces = [read_trace(path) for path, _ in args.trace]
    drawing = figure(traces, [title for _, title in args.trace])
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    drawing.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
