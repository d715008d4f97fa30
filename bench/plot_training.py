#!/usr/bin/env python3
"""Codes against time from a training trace of the model bench."""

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
        return {name: [float(row[name]) for row in rows] for name in ("time_us",) + CODES}
    except (TypeError, ValueError):
        raise SystemExit(f"plot_training: {path} holds a value that is not a number") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace", help="CSV written by the train case with +trace")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--title", default="training on the model")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trace = read_trace(args.trace)
    figure, axes = plt.subplots(len(CODES), 1, figsize=(6, 6.5), dpi=100, sharex=True)
    for axis, name in zip(axes, CODES):
        axis.step(trace["time_us"], trace[name], where="post", linewidth=0.9)
        axis.set_ylabel(name)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time from reset (us)")
    axes[0].set_title(args.title, fontsize=9)
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
