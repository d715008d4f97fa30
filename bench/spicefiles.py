"""Netlists, start cards and raw files of ngspice, shared by the lane, SOA and skew benches."""

import os
import re
import tempfile
from pathlib import Path

import numpy as np

KIT_NAME = "ihp-sg13g2"
HBT = "npn13g2"
LV_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
PORTS = {HBT: ("c", "b", "e", "bn"), LV_MOS[0]: ("d", "g", "s", "b"), LV_MOS[1]: ("d", "g", "s", "b")}
GROUND = ("0", "gnd")
DEPTH_LIMIT = 64

# Kit devices that carry no check of their own.
UNCHECKED = {
    "rppd": "poly resistor, the kit's model gives it no voltage limit",
    "rsil": "silicided poly resistor, the kit's model gives it no voltage limit",
    "rhigh": "high-ohmic poly resistor, the kit's model gives it no voltage limit",
    "cap_cmim": "MIM capacitor, breakdown at least 15 V in the kit's process specification",
    "diodevdd_2kv": "pad ESD diode, reverse biased between pad and supply in normal operation",
    "diodevss_2kv": "pad ESD diode, reverse biased between pad and ground in normal operation",
}
# Ideal elements, by first letter: estimated wire loads, the channel model and the bench's sources.
ELEMENTS = {
    "c": "ideal capacitor: estimated wire load (cw_*), channel ladder or bench coupling",
    "r": "ideal resistor: channel ladder or bench source impedance",
    "l": "ideal inductor: channel ladder and package",
    "v": "bench source",
    "i": "bench source",
}


class SpiceError(Exception):
    pass


def kit_root():
    return os.path.realpath(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_NAME))


# netlist reading

def strip_comment(line):
    line = line.split(";", 1)[0]
    line = re.split(r"(?:^|\s)\$", line, maxsplit=1)[0]
    return line.rstrip()


def logical_lines(path, title):
    """Lines of a file with continuations joined and comments removed, as (text, where)."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as problem:
        raise SpiceError(f"cannot read {path}: {problem.strerror}") from None

    joined = []
    for number, line in enumerate(raw, start=1):
        if title and number == 1:
            continue
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise SpiceError(f"{path}:{number}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0] + " " + strip_comment(stripped[1:]), joined[-1][1])
            continue
        joined.append((strip_comment(stripped), f"{path}:{number}"))
    return [(text.lower(), where) for text, where in joined if text.strip()]


def tokens(text):
    """Split a card into words, keeping braces, quotes and name=value pairs whole."""
    text = re.sub(r"\s*=\s*", "=", text)
    words = []
    depth = 0
    current = ""
    for char in text:
        if char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
        if char.isspace() and depth <= 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += char
    if current:
        words.append(current)
    return words


def include_path(word, parent):
    """Resolve an .include argument like ngspice. None means a kit file, which is a leaf."""
    name = word.strip("'\"")
    candidates = [name] if os.path.isabs(name) else [os.path.join(os.path.dirname(parent), name), name]
    for candidate in candidates:
        if os.path.isfile(candidate):
            real = os.path.realpath(candidate)
            return None if real.startswith(kit_root() + os.sep) else real
    if not os.path.isabs(name) and os.path.isfile(os.path.join(kit_root(), "libs.tech", "ngspice", "models", name)):
        return None
    raise SpiceError(f"{parent}: included file {name} not found")


def circuit_of(definition):
    """A definition without the places it was read from."""
    ports, body, elements = definition
    return ports, [instance[:3] + instance[4:] for instance in body], [element[:2] for element in elements]


def read_netlist(deck, title=True):
    """Subcircuits, top-level instances and elements, and global nets of a deck and its includes.

    A subcircuit is (ports, instances, elements); an instance is (name, nets, subcircuit, where,
    {parameter: value}) and an element (name, letter, where). A netlist that is no deck has no
    title line.
    """
    definitions = {}
    top = ([], [])
    global_nets = set()
    stack = []
    seen = set()

    def visit(path, title):
        real = os.path.realpath(path)
        if real in seen:
            return
        seen.add(real)
        in_control = False
        for text, where in logical_lines(path, title):
            words = tokens(text)
            card = words[0]
            if in_control:
                in_control = card != ".endc"
                continue
            if card == ".control":
                in_control = True
            elif card in (".include", ".inc"):
                if len(words) < 2:
                    raise SpiceError(f"{where}: .include without a file")
                child = include_path(words[1], path)
                if child:
                    visit(child, False)
            elif card == ".global":
                global_nets.update(words[1:])
            elif card == ".subckt":
                if len(words) < 2:
                    raise SpiceError(f"{where}: .subckt without a name")
                ports = []
                for word in words[2:]:
                    if "=" in word or word == "params:":
                        break
                    ports.append(word)
                stack.append((words[1], ports, [], [], where))
            elif card == ".ends":
                if not stack:
                    raise SpiceError(f"{where}: .ends without .subckt")
                name, ports, body, elements, start = stack.pop()
                # ngspice keeps the first definition and ignores a repeat, which is harmless
                # only where the two are the same
                if name in definitions and circuit_of(definitions[name]) != circuit_of((ports, body, elements)):
                    raise SpiceError(f"{start}: subcircuit {name} defined twice, differently")
                definitions.setdefault(name, (ports, body, elements))
            elif card.startswith("x"):
                nets = []
                for word in words[1:]:
                    if "=" in word or word == "params:":
                        break
                    nets.append(word)
                if not nets:
                    raise SpiceError(f"{where}: instance {card} names no subcircuit")
                settings = dict(word.split("=", 1) for word in words[len(nets) + 1:] if "=" in word)
                instance = (card, nets[:-1], nets[-1], where, settings)
                (stack[-1][2] if stack else top[0]).append(instance)
            elif not card.startswith("."):
                (stack[-1][3] if stack else top[1]).append((card, card[0], where))

    visit(deck, title)
    if stack:
        raise SpiceError(f"{stack[-1][4]}: .subckt {stack[-1][0]} has no .ends")
    return definitions, top, global_nets


def flatten(definitions, top, global_nets):
    """Every checked device as (instance path, kind, {port: net}), and a count of the unchecked ones by kind.

    Any device that is neither checked nor listed in UNCHECKED or ELEMENTS is an error.
    """
    devices = []
    unchecked = {}
    unknown = []

    def expand(instances, elements, prefix, mapping, depth):
        if depth > DEPTH_LIMIT:
            raise SpiceError(f"subcircuits nest deeper than {DEPTH_LIMIT} under {prefix}")

        def net_name(net):
            if net in mapping:
                return mapping[net]
            if net in GROUND or net in global_nets:
                return net
            return prefix + net

        for name, letter, where in elements:
            if letter in ELEMENTS:
                unchecked[letter] = unchecked.get(letter, 0) + 1
            else:
                unknown.append(f"{prefix}{name} ({where})")

        for name, nets, subckt, where, _ in instances:
            path = prefix + name
            resolved = [net_name(net) for net in nets]
            if subckt in PORTS:
                if len(resolved) != len(PORTS[subckt]):
                    raise SpiceError(f"{where}: {path} has {len(resolved)} nodes, {subckt} has {len(PORTS[subckt])}")
                devices.append((path, subckt, dict(zip(PORTS[subckt], resolved))))
            elif subckt in definitions:
                ports, body, inner = definitions[subckt]
                if len(ports) != len(resolved):
                    raise SpiceError(f"{where}: {path} has {len(resolved)} nodes, {subckt} has {len(ports)}")
                expand(body, inner, path + ".", dict(zip(ports, resolved)), depth + 1)
            elif subckt in UNCHECKED:
                unchecked[subckt] = unchecked.get(subckt, 0) + 1
            else:
                unknown.append(f"{path} ({subckt}, {where})")

    expand(top[0], top[1], "", {}, 0)
    if unknown:
        shown = ", ".join(unknown[:5]) + (f" and {len(unknown) - 5} more" if len(unknown) > 5 else "")
        raise SpiceError(f"{len(unknown)} device(s) are neither checked nor listed as unchecked: {shown}")
    return devices, unchecked




def transistor_nets(text):
    """Nets of a deck's text that touch a checked transistor, and the thermal node of every HBT."""
    with tempfile.TemporaryDirectory() as work:
        path = Path(work) / "deck.sp"
        path.write_text(text)
        devices, _ = flatten(*read_netlist(str(path)))
    nets = set()
    for instance, kind, ports in devices:
        nets.update(net for net in ports.values() if net not in GROUND)
        if kind == HBT:
            nets.add(instance + ".t")
    return nets


def read_raw(data):
    """Vectors of a binary ngspice raw file holding one real transient, by lower-case name."""
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError("the raw file is garbled: no binary section")
    try:
        header = data[:marker].decode("ascii").splitlines()
        fields = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in header if ":" in line}
        plot = fields["Plotname"]
        flags = fields["Flags"]
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = header.index("Variables:") + 1
    except (UnicodeDecodeError, KeyError, ValueError):
        raise SpiceError("the raw file's header is garbled") from None
    if "transient" not in plot.lower():
        raise SpiceError(f"the raw file holds {plot}, not a transient")
    if "complex" in flags:
        raise SpiceError("the raw file holds complex data")

    names = []
    for line in header[start:start + count]:
        words = line.split()
        if len(words) < 3 or not words[0].isdigit():
            raise SpiceError("the raw file's variable list is garbled")
        names.append(words[1].lower())
    if len(names) != count:
        raise SpiceError(f"the raw file lists {len(names)} of its {count} variables")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points < 2:
        raise SpiceError(f"the raw file holds {len(body)} bytes for {points} points of {count} variables")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise SpiceError("the raw file holds values that are not finite")

    vectors = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"[vi]\((.*)\)", name)
        vectors[match.group(1) if match else name] = values[:, index]
    return vectors


# start cards

def card_net(card):
    """The net of a .nodeset or .ic card of one net."""
    found = re.fullmatch(r"\.(nodeset|ic)\s+v\(([^(),\s]+)\)\s*=\s*\S+", card.strip(), re.I)
    if not found:
        raise SpiceError(f"not a start card of one net: {card.strip()}")
    return found.group(2)


def shown(names, limit=4):
    names = sorted(names)
    return ", ".join(names[:limit]) + (f" and {len(names) - limit} more" if len(names) > limit else "")


def check_start_cards(cards, nets, source):
    """Fail unless the cards from source name exactly the given nets of a deck, each once."""
    named = [card_net(card) for card in cards]
    repeated = {net for net in named if named.count(net) > 1}
    absent = set(named) - set(nets)
    lacking = set(nets) - set(named)
    problems = []
    if absent:
        problems.append(f"names {len(absent)} net(s) that the deck has no transistor or thermal node on: "
                        f"{shown(absent)}")
    if lacking:
        problems.append(f"misses {len(lacking)} transistor net(s) or thermal node(s) of the deck: {shown(lacking)}")
    if repeated:
        problems.append(f"sets {shown(repeated)} more than once")
    if problems:
        raise SpiceError(f"{source} " + "; it ".join(problems))


# ngspice drops such a card with a warning and runs on.
NONEXISTENT = re.compile(r"(?im)^\s*Warning\s*:\s*(Nodeset|IC) on non-existent node - (\S+?),? ignored")


def nonexistent_nodes(log):
    """Nets that a .nodeset or .ic card names and the simulated circuit does not have, from ngspice's log."""
    return sorted({found.group(2) for found in NONEXISTENT.finditer(log)})


def check_log_cards(log, deck):
    missing = nonexistent_nodes(log)
    if missing:
        raise SpiceError(f"{deck} sets {len(missing)} net(s) that the circuit does not have: {shown(missing)}")


# instances of a drawn block

def multiplier(settings, where):
    """Devices that one instance stands for, from its nx, ny and m."""
    count = 1.0
    for key in ("nx", "ny", "m"):
        value = settings.get(key, "1").strip("{}'\"")
        try:
            count *= float(value)
        except ValueError:
            raise SpiceError(f"{where}: {key}={value} is not a number") from None
    return count


def hbt_instances(path, cell):
    """(instance path, devices it stands for) of every npn13G2 inside a cell of a netlist file."""
    definitions, _, _ = read_netlist(str(path), title=False)
    if cell not in definitions:
        raise SpiceError(f"{path} defines no subcircuit {cell}")
    found = []

    def expand(name, prefix, depth):
        if depth > DEPTH_LIMIT:
            raise SpiceError(f"subcircuits nest deeper than {DEPTH_LIMIT} under {prefix}")
        for instance, _, subckt, where, settings in definitions[name][1]:
            if subckt == HBT:
                found.append((prefix + instance, multiplier(settings, where)))
            elif subckt in definitions:
                expand(subckt, prefix + instance + ".", depth + 1)

    expand(cell, "", 0)
    return found


def instance_count(simulated, schematic, cell):
    """The line that compares a cell's npn13G2 instances in the simulated netlist with its schematic.

    Every npn13G2 instance draws its own area, so a group of them that became one device, or one
    device of Nx above 1, averages nothing. A count that differs fails.
    """
    ours = hbt_instances(simulated, cell)
    drawn = hbt_instances(schematic, cell)
    line = f"{cell} holds {len(ours)} npn13G2 instances in the simulated netlist and {len(drawn)} in its schematic"
    multiplied = [f"{name} ({count:g} devices)" for name, count in ours if count != 1]
    if multiplied:
        line += f"; one instance each, drawn as one device: {shown(multiplied)}"
    if len(ours) != len(drawn):
        raise SpiceError(line + ", and the two counts must agree")
    return line
