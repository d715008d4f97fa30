#!/usr/bin/env python3
"""Print .nodeset cards for the HBT thermal nodes and the bias lines, from the last row of a wrdata file.

Usage: nodesets.py WRDATA. The file comes from a DC temperature sweep of a bench written with
wr_vecnames and wr_singlescale, so its last row is the corner's temperature.
"""

import sys

BIAS_LINES = ("ib", "iref", "pref", "vbias", "vthreshold", "mirror_gate", "mirror_drain", "tap")


class NodesetError(Exception):
    pass


def is_wanted(name):
    if "#" in name or "(" in name or name.startswith("temp"):
        return False
    leaf = name.split(".")[-1]
    return leaf == "t" or leaf in BIAS_LINES or leaf.startswith("ib_")


def read_last_row(path):
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) < 2:
        raise NodesetError(f"{path}: no data rows")
    names, last = rows[0], rows[-1]
    if len(names) != len(last):
        raise NodesetError(f"{path}: {len(names)} names but {len(last)} values in the last row")
    try:
        values = [float(value) for value in last]
    except ValueError as error:
        raise NodesetError(f"{path}: {error}") from None
    return dict(zip(names, values))


def nodeset_cards(values):
    cards = [f".nodeset v({name})={value:.3g}" for name, value in values.items() if is_wanted(name)]
    if not any(card.split("(")[1].split(")")[0].endswith(".t") for card in cards):
        raise NodesetError("no thermal node in the file")
    return cards


def main(argv):
    if len(argv) != 2:
        print("usage: nodesets.py WRDATA", file=sys.stderr)
        return 2
    try:
        cards = nodeset_cards(read_last_row(argv[1]))
    except (OSError, NodesetError) as error:
        print(f"nodesets: {error}", file=sys.stderr)
        return 1
    print("\n".join(cards))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
