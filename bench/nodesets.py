#!/usr/bin/env python3
"""Node sets from a DC temperature sweep (wrdata), an operating point (ASCII raw file) or a run of the whole lane."""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_NAME = "ihp-sg13g2"
CONFIGURATION = ROOT / "signoff" / "lane.toml"
LIMITS = ROOT / "signoff" / "lane.limits.toml"
# kit library and section of each device class, from the corner's entries
CORNER_LIBRARIES = (("cornerMOSlv.lib", "mos_{process}"), ("cornerMOShv.lib", "mos_{process}"),
                    ("cornerRES.lib", "res_{res}"), ("cornerCAP.lib", "cap_{cap}"),
                    ("cornerHBT.lib", "hbt_{hbt}"), ("cornerDIO.lib", "dio_{process}"))
# The lane's own 80 ns transient operating point comes first, and Newton on the default solver,
# which takes a node set on every net, goes on from its node voltages. Newton did not converge from
# the node sets of an earlier netlist, and longer transient operating points from zero stopped or
# stalled at tt after NaN in the self-heating.
APPROACH = "optran 0 0 0 50p 80n 0"
NEWTON = "optran 1 0 0 50p 1n 0"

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


# node sets of the whole lane

def corner_header(corner, limits=LIMITS, configuration=CONFIGURATION):
    """The header that signoff writes for one corner of the locked table."""
    try:
        corners = {entry["name"]: entry for entry in tomllib.loads(Path(limits).read_text()).get("corner", [])}
        options = tomllib.loads(Path(configuration).read_text()).get("spice", {}).get("options", "")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise NodesetError(f"cannot read the corners: {error}") from None
    if corner not in corners:
        raise NodesetError(f"no corner {corner} in {limits}")
    entry = corners[corner]
    names = {"process": entry["process"], "res": entry.get("res", "typ"), "cap": entry.get("cap", "typ"),
             "hbt": entry.get("hbt", "typ")}
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_NAME / "libs.tech" / "ngspice" / "models"
    lines = [f"* {corner}"]
    lines += [f".lib {models / library} {section.format(**names)}" for library, section in CORNER_LIBRARIES]
    lines += [f".include {models / 'sg13g2_bondpad.lib'}", f".option {options}" if options else "",
              f".temp {entry['temp']:g}", f".param vdd={entry['vdd']:g}"]
    lines += [f".param {name}={value:g}" for name, value in entry.get("params", {}).items()]
    return "\n".join(line for line in lines if line) + "\n"


def lane_cells(configuration=CONFIGURATION):
    """Every cell of the lane from its schematic, in the configuration's order."""
    try:
        cells = tomllib.loads(Path(configuration).read_text()).get("cell", [])
        return "\n".join((ROOT / cell["schematic"]).read_text() for cell in cells) + "\n"
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise NodesetError(f"cannot read the lane's cells: {error}") from None


def run_operating_point(folder, name, deck, control):
    """Run one operating-point deck in folder and return its log text."""
    (folder / f"{name}.sp").write_text(deck.replace("\n.end\n", "\n") + "\n".join(control) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                              env=dict(os.environ, PDK=KIT_NAME))
    text = log.read_text(errors="replace")
    import lane

    if done.returncode != 0 or lane.ERROR_PATTERN.search(text) or not (folder / f"{name}.raw").exists():
        raise NodesetError(f"the lane's operating point failed, see {log}")
    return text


def lane_operating_point(corner, folder):
    """Node voltages of the lane's DC operating point with every source at its value at time zero, and how it was found."""
    import lane
    import lanemeasure

    folder.mkdir(parents=True, exist_ok=True)
    for name in ("approach.raw", "newton.raw"):
        (folder / name).unlink(missing_ok=True)
    (folder / "header.spice").write_text(corner_header(corner))
    (folder / "cells.spice").write_text(lane_cells())
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_NAME / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit, folder / ".spiceinit")
    deck = lane.lane_deck(folder / "header.spice", folder / "cells.spice", lane.CHANNEL, False, True,
                          lanemeasure.prbs7(lane.BIT_COUNT))

    ending = ["set filetype=ascii", "write {}.raw all", ".endc", ".end"]
    control = [".control", "set num_threads=1", f"option klu xmu={lane.TRAPEZOIDAL_XMU:g}", APPROACH, "op"]
    run_operating_point(folder, "approach", deck, control + [line.format("approach") for line in ending])

    cards = operating_point_cards(read_operating_point(folder / "approach.raw"))
    seeded = deck.replace("\n.end\n", "\n" + "\n".join(["* start"] + cards) + "\n.end\n")
    control = [".control", "set num_threads=1", f"option xmu={lane.TRAPEZOIDAL_XMU:g}", NEWTON, "op"]
    text = run_operating_point(folder, "newton", seeded, control + [line.format("newton") for line in ending])
    way = "a 1 ns transient operating point after Newton" if "Transient op started" in text else "Newton"
    return read_operating_point(folder / "newton.raw"), way


def main(argv):
    usage = ("usage: nodesets.py WRDATA, nodesets.py --raw OPERATING_POINT.raw, "
             "or nodesets.py --lane CORNER OUT")
    if len(argv) == 4 and argv[1] == "--lane":
        sys.path.insert(0, str(Path(__file__).resolve().parent))
        corner, out = argv[2], Path(argv[3])
        try:
            values, way = lane_operating_point(corner, ROOT / "build" / "nodesets" / corner)
            cards = operating_point_cards(values)
        except (OSError, NodesetError) as error:
            print(f"nodesets: {error}", file=sys.stderr)
            return 1
        first = (f"* Node sets of the whole lane and channel at {corner}, written by make lane-nodesets "
                 f"(nodesets.py --lane {corner}) from its operating point, found by {way}")
        out.write_text("\n".join([first] + cards) + "\n")
        return 0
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
