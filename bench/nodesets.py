#!/usr/bin/env python3
"""Node sets from a DC temperature sweep (wrdata) or an operating point (ASCII raw file)."""

import sys
from pathlib import Path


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


def read_operating_point(path):
    """{node: volts} of every node voltage in an ngspice ASCII raw file of one point."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise NodesetError(f"{path}: not an ngspice ASCII raw file") from None
    if points != 1:
        raise NodesetError(f"{path}: {points} points, an operating point has one")
    names = [line.split()[1] for line in lines[start:start + count]]
    words = " ".join(lines[values_at:values_at + count]).split()
    try:
        values = [float(word) for word in words[1:]]
    except ValueError as error:
        raise NodesetError(f"{path}: {error}") from None
    if len(values) != count:
        raise NodesetError(f"{path}: {count} variables but {len(values)} values")
    return {name[2:-1]: value for name, value in zip(names, values) if name.startswith("v(")}


def operating_point_cards(values):
    """Every node below the top level, leaving out the simulator's own nodes inside devices."""
    cards = [f".nodeset v({name})={value:.4g}" for name, value in values.items() if "." in name and "#" not in name]
    if not cards:
        raise NodesetError("no node below the top level")
    if not any(card.split("(")[1].split(")")[0].endswith(".t") for card in cards):
        raise NodesetError("no thermal node in the file")
    return cards


def main(argv):
    usage = "usage: nodesets.py WRDATA or nodesets.py --raw OPERATING_POINT.raw"
    if len(argv) == 3 and argv[1] == "--raw":
        reader, writer, path = read_operating_point, operating_point_cards, argv[2]
    elif len(argv) == 2:
        reader, writer, path = read_last_row, nodeset_cards, argv[1]
    else:
        print(usage, file=sys.stderr)
        return 2
    try:
        cards = writer(reader(path))
    except (OSError, NodesetError) as error:
        print(f"nodesets: {error}", file=sys.stderr)
        return 1
    print("\n".join(cards))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
