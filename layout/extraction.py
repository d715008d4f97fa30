#!/usr/bin/env python3
"""Merges the fingers of each extracted MOS transistor back into one multi-finger device, and
gives every extracted device the name of its schematic counterpart.

Magic extracts every gate finger of a drawn sg13_lv_nmos or sg13_lv_pmos as a device of its
own, so each dfe_half carries 392 NMOS where the schematic has 28, and a tt lane run costs
1.6 times as much. Fingers in parallel (the same gate and bulk, the same pair of
source/drain nets in either order, the same model, width and length) become one device with
ng fingers, their total width, and the sums of their junction areas and perimeters, as the
schematic writes them. Everything else, every npn13G2 and every capacitor among it, is passed
through as it is, so each HBT keeps its own mismatch draw.

Magic keeps a schematic name only on a device without a parallel twin, and numbers the rest
(X433), so the thermal nodes of the averaged HBT groups would change name with every layout
edit and no node set could follow them. With the schematic given, each unnamed device takes the
name of a schematic device of the same model on the same nets (for a MOS transistor also the
same width, length and fingers) that no other device has taken. Parallel twins are alike, so
which twin gets which name does not matter.

    extraction.py EXTRACTED.spice MERGED.spice SCHEMATIC.sp
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
KNOWN_MODELS = MOS_MODELS + ("npn13g2", "rppd", "rhigh", "rsil", "cap_cmim")
NUMBERED = re.compile(r"^[Xx][0-9]+$")
# a resistor's ends may come out in either order; a MIM capacitor keeps its top plate first
RESISTORS = ("rppd", "rhigh", "rsil")
SUMMED = ("ad", "as", "pd", "ps")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$")


class MergeError(Exception):
    pass


def value(text, where):
    found = NUMBER.match(text)
    if not found:
        raise MergeError(f"{where}: cannot read the value {text!r}")
    return float(found.group(1)) * SCALE[found.group(2)]


def engineering(number, unit):
    """A value in the unit given (u or p), written as ngspice reads it."""
    return f"{number / SCALE[unit]:.6g}{unit}"


def parse_mos(line, where):
    fields = line.split()
    if len(fields) < 7:
        raise MergeError(f"{where}: a transistor needs four nets, a model and its parameters")
    name, drain, gate, source, bulk, model = fields[:6]
    parameters = OrderedDict()
    for field in fields[6:]:
        if "=" not in field:
            raise MergeError(f"{where}: {field!r} is no parameter")
        key, text = field.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l") + SUMMED:
        if key not in parameters:
            raise MergeError(f"{where}: {name} has no {key}")
    if "ng" in parameters and value(parameters["ng"], where) != 1:
        raise MergeError(f"{where}: {name} already has {parameters['ng']} fingers")
    return name, (drain, gate, source, bulk), model, parameters


def merge(text):
    """The netlist text with parallel MOS fingers merged; (text, fingers read, devices written)."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise MergeError("continuation lines are not read; the extracted netlist has none")
    subcircuits = [number for number, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(subcircuits) != 1:
        raise MergeError(f"expected one subcircuit, found {len(subcircuits)}")

    out, groups, order = [], {}, []
    fingers = 0
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) >= 6 and line[:1] in "Xx" and fields[5] in MOS_MODELS:
            name, (drain, gate, source, bulk), model, parameters = parse_mos(line, f"line {number}")
            key = (frozenset((drain, source)), gate, bulk, model,
                   value(parameters["w"], number), value(parameters["l"], number))
            if key not in groups:
                groups[key] = {"first": (name, drain, gate, source, bulk, model, parameters), "count": 0,
                               "sums": dict.fromkeys(SUMMED, 0.0)}
                order.append(key)
                out.append(key)
            group = groups[key]
            group["count"] += 1
            for summed in SUMMED:
                group["sums"][summed] += value(parameters[summed], number)
            fingers += 1
            continue
        out.append(line)

    written = []
    for item in out:
        if not isinstance(item, tuple):
            written.append(item)
            continue
        group = groups[item]
        name, drain, gate, source, bulk, model, parameters = group["first"]
        count = group["count"]
        merged = OrderedDict(parameters)
        merged["w"] = engineering(value(parameters["w"], name) * count, "u")
        merged["ng"] = str(count)
        for summed in SUMMED:
            merged[summed] = engineering(group["sums"][summed], "p" if summed in ("ad", "as") else "u")
        written.append(" ".join([name, drain, gate, source, bulk, model]
                                + [f"{key}={text}" for key, text in merged.items()]))
    return "\n".join(written) + "\n", fingers, len(order)


def device_key(fields, where):
    """What a device is, apart from its name: model, nets (a MOS source and drain in either order)
    and, for a MOS transistor, width, length and fingers."""
    model = next((field.lower() for field in fields[1:] if field.lower() in KNOWN_MODELS), None)
    if model is None:
        return None
    nets = fields[1:fields.index(next(field for field in fields[1:] if field.lower() == model))]
    parameters = {field.split("=", 1)[0].lower(): field.split("=", 1)[1] for field in fields if "=" in field}
    if model in MOS_MODELS:
        if len(nets) != 4:
            raise MergeError(f"{where}: a transistor needs four nets")
        drain, gate, source, bulk = nets
        return (model, frozenset((drain, source)), gate, bulk, round(value(parameters["w"], where) * 1e9),
                round(value(parameters["l"], where) * 1e9), int(value(parameters.get("ng", "1"), where)))
    if model in RESISTORS and len(nets) == 3:
        return (model, frozenset(nets[:2]), nets[2])
    return (model, tuple(nets))


def schematic_names(text, subcircuit):
    """Device names of one subcircuit of a schematic, by device_key."""
    names, inside = {}, False
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split(";")[0].split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1].lower() == subcircuit
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if inside and fields[0][:1] in "Xx":
            key = device_key(fields, f"schematic line {number}")
            if key is not None:
                names.setdefault(key, []).append(fields[0].lower())
    if not names:
        raise MergeError(f"the schematic holds no device of subcircuit {subcircuit}")
    return names


def rename(text, schematic):
    """The netlist with every device that Magic numbered named after its schematic counterpart;
    (text, devices renamed). A device that finds no counterpart fails."""
    lines = text.splitlines()
    subcircuit = next(line.split()[1].lower() for line in lines if line.lower().startswith(".subckt"))
    available = schematic_names(schematic, subcircuit)
    taken = set()
    for line in lines:
        fields = line.split()
        if fields and fields[0][:1] in "Xx" and not NUMBERED.match(fields[0]):
            taken.add(fields[0].lower())
    out, renamed = [], 0
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if fields and NUMBERED.match(fields[0]):
            key = device_key(fields, f"line {number}")
            if key is not None:
                free = [name for name in available.get(key, []) if name not in taken]
                if not free:
                    raise MergeError(f"line {number}: {fields[0]} has no schematic device left of the same kind on the same nets")
                taken.add(free[0])
                line = " ".join([free[0]] + fields[1:])
                renamed += 1
        out.append(line)
    return "\n".join(out) + "\n", renamed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        for path in (source, Path(argv[2])):
            if not path.is_file():
                raise MergeError(f"{path}: no such file")
        text, fingers, devices = merge(source.read_text())
        text, renamed = rename(text, Path(argv[2]).read_text())
    except MergeError as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 1
    header = (f"* written by layout/extraction.py from {source.name}: {fingers} MOS fingers as {devices} devices, "
              f"{renamed} devices named after the schematic\n")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(header + text)
    print(f"extraction: {fingers} MOS fingers as {devices} devices, {renamed} devices named after the schematic, in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
