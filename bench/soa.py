#!/usr/bin/env python3
"""Largest Vce of any npn13G2 and largest voltage on any sg13_lv device in a deck's operating point.

Usage: soa.py [--settle SECONDS] DECK. The deck instantiates the cells with static inputs, and its
own analyses and .control blocks are dropped. With --settle the operating point comes from ngspice's
transient operating point alone (optran, run for that long), for a deck whose DC solution gmin and
source stepping can't find.
"""

import os
import re
import subprocess
import sys
import tempfile

KIT_NAME = "ihp-sg13g2"
HBT = "npn13g2"
LV_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
PORTS = {HBT: ("c", "b", "e", "bn"), LV_MOS[0]: ("d", "g", "s", "b"), LV_MOS[1]: ("d", "g", "s", "b")}
GROUND = ("0", "gnd")
DEPTH_LIMIT = 64
TIMEOUT_S = 1800

# Cards that would run their own analysis or trim the saved vectors.
DROPPED_CARDS = (".op", ".tran", ".ac", ".dc", ".noise", ".tf", ".pz", ".sens", ".disto",
                 ".four", ".meas", ".measure", ".print", ".plot", ".save", ".probe", ".end")


class SoaError(Exception):
    pass


def kit_root():
    return os.path.realpath(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_NAME))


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
        raise SoaError(f"cannot read {path}: {problem.strerror}") from None

    joined = []
    for number, line in enumerate(raw, start=1):
        if title and number == 1:
            continue
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise SoaError(f"{path}:{number}: continuation with nothing to continue")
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
    raise SoaError(f"{parent}: included file {name} not found")


def circuit_of(definition):
    """A definition without the places it was read from."""
    ports, body = definition
    return ports, [instance[:3] for instance in body]


def read_netlist(deck):
    """Subcircuit definitions, top-level instances and global nets of a deck and its includes."""
    definitions = {}
    top = []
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
                    raise SoaError(f"{where}: .include without a file")
                child = include_path(words[1], path)
                if child:
                    visit(child, False)
            elif card == ".global":
                global_nets.update(words[1:])
            elif card == ".subckt":
                if len(words) < 2:
                    raise SoaError(f"{where}: .subckt without a name")
                ports = []
                for word in words[2:]:
                    if "=" in word or word == "params:":
                        break
                    ports.append(word)
                stack.append((words[1], ports, [], where))
            elif card == ".ends":
                if not stack:
                    raise SoaError(f"{where}: .ends without .subckt")
                name, ports, body, start = stack.pop()
                # ngspice keeps the first definition and ignores a repeat, which is harmless
                # only where the two are the same
                if name in definitions and circuit_of(definitions[name]) != circuit_of((ports, body)):
                    raise SoaError(f"{start}: subcircuit {name} defined twice, differently")
                definitions.setdefault(name, (ports, body))
            elif card.startswith("x"):
                nets = []
                for word in words[1:]:
                    if "=" in word or word == "params:":
                        break
                    nets.append(word)
                if not nets:
                    raise SoaError(f"{where}: instance {card} names no subcircuit")
                instance = (card, nets[:-1], nets[-1], where)
                (stack[-1][2] if stack else top).append(instance)

    visit(deck, True)
    if stack:
        raise SoaError(f"{stack[-1][3]}: .subckt {stack[-1][0]} has no .ends")
    return definitions, top, global_nets


def flatten(definitions, top, global_nets):
    """Every kit HBT and lv MOS as (instance path, kind, {port: hierarchical net})."""
    devices = []

    def expand(instances, prefix, mapping, depth):
        if depth > DEPTH_LIMIT:
            raise SoaError(f"subcircuits nest deeper than {DEPTH_LIMIT} under {prefix}")

        def net_name(net):
            if net in mapping:
                return mapping[net]
            if net in GROUND or net in global_nets:
                return net
            return prefix + net

        for name, nets, subckt, where in instances:
            path = prefix + name
            resolved = [net_name(net) for net in nets]
            if subckt in PORTS:
                if len(resolved) != len(PORTS[subckt]):
                    raise SoaError(f"{where}: {path} has {len(resolved)} nodes, {subckt} has {len(PORTS[subckt])}")
                devices.append((path, subckt, dict(zip(PORTS[subckt], resolved))))
            elif subckt in definitions:
                ports, body = definitions[subckt]
                if len(ports) != len(resolved):
                    raise SoaError(f"{where}: {path} has {len(resolved)} nodes, {subckt} has {len(ports)}")
                expand(body, path + ".", dict(zip(ports, resolved)), depth + 1)

    expand(top, "", {}, 0)
    return devices


def run_deck(deck, settle=None):
    """Run the deck's operating point, or its settled state, and return every node voltage by name."""
    deck = os.path.realpath(deck)
    folder = os.path.dirname(deck)
    try:
        with open(deck) as handle:
            lines = handle.read().splitlines()
    except OSError as problem:
        raise SoaError(f"cannot read {deck}: {problem.strerror}") from None
    if not lines:
        raise SoaError(f"{deck} is empty")

    # Copy the deck with its own includes made absolute, and without analyses.
    copy = [lines[0]]
    in_control = False
    dropping = False
    for line in lines[1:]:
        words = line.split()
        card = words[0].lower() if words else ""
        if in_control:
            in_control = card != ".endc"
            continue
        if card == ".control":
            in_control = True
            continue
        if card.startswith("+") and dropping:
            continue
        dropping = card in DROPPED_CARDS
        if dropping:
            continue
        if card in (".include", ".inc", ".lib") and len(words) > 1:
            name = words[1].strip("'\"")
            local = os.path.join(folder, name)
            if not os.path.isabs(name) and os.path.isfile(local):
                words[1] = f'"{local}"' if re.search(r"\s", local) else local
                line = " ".join(words)
        copy.append(line)

    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        environment["SPICE_USERINIT_DIR"] = os.path.join(kit_root(), "libs.tech", "ngspice")
        environment["PDK"] = KIT_NAME

    with tempfile.TemporaryDirectory() as work:
        raw = os.path.join(work, "op.raw")
        if settle is None:
            analysis = ["op"]
        else:
            analysis = [f"optran 0 0 0 50p {settle:g} 0", "op"]
        copy += [".control", "set num_threads=1", "option sparse", *analysis, "set filetype=ascii",
                 f"write {raw} all", ".endc", ".end", ""]
        with open(os.path.join(work, "soa.sp"), "w") as handle:
            handle.write("\n".join(copy))
        try:
            done = subprocess.run(["ngspice", "-b", os.path.join(work, "soa.sp")], cwd=folder, env=environment,
                                  capture_output=True, text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise SoaError(f"ngspice took more than {TIMEOUT_S} s") from None
        log = done.stdout + done.stderr
        failed = [line for line in log.splitlines()
                  if re.search(r"^\s*error|aborted|iteration limit|too small", line, re.I)]
        if done.returncode != 0 or failed or not os.path.isfile(raw):
            detail = "\n".join(failed[:8]) or log[-2000:]
            raise SoaError(f"ngspice operating point failed (exit {done.returncode}):\n{detail}")
        with open(raw) as handle:
            return read_raw(handle.read())


def read_raw(text):
    """Node voltages of an ASCII raw file holding one operating point."""
    lines = text.splitlines()
    try:
        plot = next(line for line in lines if line.startswith("Plotname:"))
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise SoaError("the raw file is garbled") from None
    kind = plot.split(":", 1)[1].strip()
    if "operating point" not in kind.lower():
        raise SoaError(f"the raw file holds {kind}, not an operating point")

    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) != 3:
            raise SoaError("the raw file's variable list is garbled")
        names.append((fields[1].lower(), fields[2]))
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != count + 1:
        raise SoaError(f"the raw file holds {len(numbers) - 1} values for {count} variables")
    try:
        values = [float(word) for word in numbers[1:]]
    except ValueError:
        raise SoaError("the raw file's values are garbled") from None

    voltages = {}
    for (name, kind), value in zip(names, values):
        if kind == "voltage":
            match = re.fullmatch(r"v\((.*)\)", name)
            voltages[match.group(1) if match else name] = value
    return voltages


def node_voltage(voltages, net, device):
    if net in voltages:
        return voltages[net]
    if net in GROUND:
        return 0.0
    raise SoaError(f"node {net} of {device} is missing from the operating point")


def worst_devices(devices, voltages):
    """Largest Vce of any HBT and largest terminal-to-terminal voltage of any lv MOS."""
    hbt = None
    mos = None
    for path, kind, nets in devices:
        volts = {port: node_voltage(voltages, net, path) for port, net in nets.items()}
        if kind == HBT:
            vce = volts["c"] - volts["e"]
            if hbt is None or vce > hbt[0]:
                hbt = (vce, path, nets)
        else:
            for index, first in enumerate(PORTS[kind]):
                for second in PORTS[kind][index + 1:]:
                    across = abs(volts[first] - volts[second])
                    if mos is None or across > mos[0]:
                        mos = (across, path, kind, first, second)
    return hbt, mos


def main(arguments):
    settle = None
    if len(arguments) == 3 and arguments[0] == "--settle":
        try:
            settle = float(arguments[1].lower().removesuffix("s").replace("n", "e-9").replace("u", "e-6"))
        except ValueError:
            settle = -1.0
        if not settle > 0:
            print(f"soa: --settle takes a time, not {arguments[1]}", file=sys.stderr)
            return 2
        arguments = arguments[2:]
    if len(arguments) != 1:
        print("usage: soa.py [--settle SECONDS] DECK", file=sys.stderr)
        return 2
    deck = arguments[0]

    try:
        if not os.path.isfile(deck):
            raise SoaError(f"no deck at {deck}")
        devices = flatten(*read_netlist(deck))
        hbt_count = sum(1 for device in devices if device[1] == HBT)
        if hbt_count == 0 or hbt_count == len(devices):
            raise SoaError(f"found {hbt_count} npn13G2 and {len(devices) - hbt_count} sg13_lv devices, need both")
        hbt, mos = worst_devices(devices, run_deck(deck, settle))
    except SoaError as problem:
        print(f"soa: {problem}", file=sys.stderr)
        return 1

    vce, path, nets = hbt
    print(f"checked {hbt_count} npn13G2 and {len(devices) - hbt_count} sg13_lv devices")
    print(f"vce_max_v = {vce:.4f}")
    print(f"worst npn13G2 is {path} with collector {nets['c']} and emitter {nets['e']}")
    across, path, kind, first, second = mos
    print(f"lv_max_v = {across:.4f}")
    print(f"worst sg13_lv is {path} ({kind}) between {first} and {second}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
