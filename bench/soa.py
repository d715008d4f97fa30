#!/usr/bin/env python3
"""Safe operating area of every npn13G2 and sg13_lv device over a transient, for bench soa."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402
import lanemeasure  # noqa: E402
from cputime import own_cpu_s  # noqa: E402
from spicefiles import (GROUND, HBT, KIT_NAME, PORTS, SpiceError, check_log_cards, flatten,  # noqa: E402
                        kit_root, read_netlist, read_raw)

# An npn13G2 counts as conducting above this collector current, about 1% of the smallest tail.
CONDUCTING_A = 10e-6

# Reset and swap sequence of the lane run (ps). The dividers are released, held again while the
# swap changes, as the logic does it, and released once more. Each run lasts half a word-clock
# period, in which every divider state and every CML level of the data path comes by.
RELEASE_PS = 400.0
RUN_PS = 1600.0
HOLD_PS = 600.0
EDGE_PS = 50.0
BIT_COUNT = 90
# At 10 ps the self-heating of a cml2cmos follower turned NaN at 235 ps and the run stopped.
TSTEP_MAX_PS = 4
# Codes and clock phase set by hand on the tt lane, so the bench needs no training on the model
SOA_SETUP = lane.Setup(
    codes={
        # code 7 over-equalises and leaves a negative second post-cursor
        "ctle": 5,
        # 81 mV at the summing node leaves under 5 mV of first post-cursor at the sampling instant
        "tap1": 32,
        # the second post-cursor is within 2 mV of zero, and tap 2 can only subtract
        "tap2": 0,
        # 94 mV, the mean level of a sampled 1 at tt, where sign-sign LMS on the 1s would settle
        "dlev": 33,
        # code 8 is the nominal zero of the even/odd skew
        "trim": 8,
    },
    # At 46 degrees the rising crossing of cka fell where half A's summing-node eye was widest on
    # the tt lane with these codes, 30 ps after the crossing that 100 degrees gave.
    clock_phase_deg=46.0,
    sampling_delay_ps=0.0,
    found_by="soa.py",
)
# both sides of the far end's coupling capacitors
COUPLING = ("xchannel.xfar_end.drvp", "xchannel.linep", "xchannel.xfar_end.drvn", "xchannel.linen")

# Cards that would run their own analysis or trim the saved vectors.
DROPPED_CARDS = (".op", ".tran", ".ac", ".dc", ".noise", ".tf", ".pz", ".sens", ".disto",
                 ".four", ".meas", ".measure", ".print", ".plot", ".save", ".probe", ".end")
FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                     r"iteration limit|no such command|Unable to open|Undefined parameter|"
                     r"Too (few|many) parameters for subcircuit|unknown subckt|singular matrix", re.M | re.I)


# The netlist reader's errors are the bench's own.
SoaError = SpiceError


# simulation

def analysis_free(text, folder):
    """A deck's lines without its analyses and .control blocks, with its own includes made absolute."""
    lines = text.splitlines()
    if not lines:
        raise SoaError("the deck is empty")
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
    return copy


def saved_vectors(devices):
    """Nets at every checked device's terminals, and each npn13G2's collector current."""
    nets = sorted({net for _, _, ports in devices for net in ports.values() if net not in GROUND})
    currents = [collector_current(path) for path, kind, _ in devices if kind == HBT]
    return nets + currents


def collector_current(path):
    return f"@q.{path}.qnpn13g2[ic]"


def control_block(names, raw, stop_ps, operating_point, options, max_step_ps):
    lines = [".control", "set num_threads=1"]
    if options:
        lines.append(f"option {options}")
    for start in range(0, len(names), 40):
        lines.append("save " + " ".join(names[start:start + 40]))
    if operating_point:
        lines.append(operating_point)
    lines += [f"tran 1p {stop_ps:g}p 0 {max_step_ps:g}p", "set filetype=binary", f"write {raw}", ".endc", ".end", ""]
    return lines


def run_ngspice(lines, names, folder, stop_ps, operating_point, options=None, log_path=None):
    """Run the deck's transient, saving the given vectors, and return them by name."""
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        environment["SPICE_USERINIT_DIR"] = os.path.join(kit_root(), "libs.tech", "ngspice")
        environment["PDK"] = KIT_NAME
    with tempfile.TemporaryDirectory() as work:
        raw = os.path.join(work, "soa.raw")
        deck = os.path.join(work, "soa.sp")
        text = "\n".join(lines + control_block(names, raw, stop_ps, operating_point, options, min(TSTEP_MAX_PS, stop_ps / 20)))
        with open(deck, "w") as handle:
            handle.write(text)
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True, text=True)
        log = done.stdout + done.stderr
        if log_path:
            Path(log_path).write_text(log)
            Path(log_path).with_suffix(".sp").write_text(text)
        failed = FAILURE.search(log)
        if done.returncode != 0 or failed or not os.path.isfile(raw):
            detail = log[failed.start():].split("\n", 1)[0].strip() if failed else log[-1500:]
            raise SoaError(f"ngspice failed (exit {done.returncode}): {detail}")
        check_log_cards(log, "the deck")
        with open(raw, "rb") as handle:
            return read_raw(handle.read())


# figures

def terminal_waves(devices, vectors, points):
    """Terminal voltages of each device over time: {path: {port: array}}."""
    zero = np.zeros(points)
    waves = {}
    for path, _, ports in devices:
        volts = {}
        for port, net in ports.items():
            if net in GROUND:
                volts[port] = zero
            elif net in vectors:
                volts[port] = vectors[net]
            else:
                raise SoaError(f"node {net} of {path} is missing from the simulation")
        waves[path] = volts
    return waves


def worst_devices(devices, vectors):
    """The worst device and instant of each figure, as {figure: (value, path, time index, detail)}."""
    if "time" not in vectors:
        raise SoaError("the simulation has no time vector")
    points = len(vectors["time"])
    waves = terminal_waves(devices, vectors, points)
    worst = {}

    def keep(figure, value, path, index, detail, larger):
        if figure not in worst or (value > worst[figure][0] if larger else value < worst[figure][0]):
            worst[figure] = (float(value), path, int(index), detail)

    for path, kind, _ in devices:
        volts = waves[path]
        if kind == HBT:
            vce = volts["c"] - volts["e"]
            vbc = volts["b"] - volts["c"]
            veb = volts["e"] - volts["b"]
            for figure, wave in (("vce_max_v", vce), ("vbc_max_v", vbc), ("veb_max_v", veb)):
                index = int(np.argmax(wave))
                keep(figure, wave[index], path, index, "", True)
            name = collector_current(path)
            if name not in vectors:
                raise SoaError(f"collector current of {path} is missing from the simulation")
            conducting = vectors[name] > CONDUCTING_A
            if np.any(conducting):
                masked = np.where(conducting, vce, np.inf)
                index = int(np.argmin(masked))
                keep("vce_on_min_v", vce[index], path, index, f"{vectors[name][index] * 1e3:.3f} mA", False)
        else:
            stacked = np.vstack([volts[port] for port in PORTS[kind]])
            across = stacked.max(axis=0) - stacked.min(axis=0)
            index = int(np.argmax(across))
            high = PORTS[kind][int(np.argmax(stacked[:, index]))]
            low = PORTS[kind][int(np.argmin(stacked[:, index]))]
            keep("lv_max_v", across[index], path, index, f"{kind}, {high} above {low}", True)
    return worst


FIGURES = (
    ("vce_max_v", "largest collector-emitter voltage"),
    ("vce_on_min_v", f"smallest collector-emitter voltage while conducting (over {CONDUCTING_A * 1e6:g} uA)"),
    ("vbc_max_v", "largest forward base-collector voltage"),
    ("veb_max_v", "largest reverse emitter-base voltage"),
    ("lv_max_v", "largest voltage between two terminals of an sg13_lv device"),
)


def report(devices, unchecked, vectors, worst):
    hbt_count = sum(1 for device in devices if device[1] == HBT)
    time_ps = vectors["time"] * 1e12
    print(f"checked {hbt_count} npn13G2 and {len(devices) - hbt_count} sg13_lv devices "
          f"at {len(time_ps)} instants from 0 to {time_ps[-1]:.0f} ps")
    print("unchecked: " + ", ".join(f"{count} {kind}" for kind, count in sorted(unchecked.items())))
    missing = [figure for figure, _ in FIGURES if figure not in worst]
    if missing:
        raise SoaError(f"no figure for {', '.join(missing)}: no device of that kind"
                       + (" conducts" if missing == ["vce_on_min_v"] else ""))
    for figure, words in FIGURES:
        value, path, index, detail = worst[figure]
        print(f"{figure} = {value:.4f}")
        print(f"  {words}: {path} at {time_ps[index]:.1f} ps" + (f" ({detail})" if detail else ""))


# decks

def lane_soa_deck(header, netlist, folder):
    """The lane's own deck, start and solver, with the reset and swap sequence in place of its static levels.

    The lane's start serves it, with the swap at 0 and the dividers in reset, as at time zero here.
    The start from zero at 105 C turned NaN on the default solver, while the lane's KLU ran through.
    Returns None once the start has been written with $LANE_WRITE_START set.
    """
    bits = lanemeasure.prbs7(BIT_COUNT)
    try:
        static = lane.lane_deck(header, netlist, lane.CHANNEL, False, True, bits, SOA_SETUP)
        start, how = lane.settled_start(static, Path(folder), "soa")
        print(f"soa: {how}", file=sys.stderr)
        if os.environ.get(lane.WRITE_START):
            return None
        text = lane.lane_deck(header, netlist, lane.CHANNEL, False, False, bits, SOA_SETUP, start)
        lane.check_start(text, start)
    except lane.LaneError as error:
        raise SoaError(f"cannot start the lane's deck: {error}") from None
    lines = analysis_free(text, str(folder))
    second_release = RELEASE_PS + RUN_PS + HOLD_PS
    stop_ps = second_release + RUN_PS
    hold = RELEASE_PS + RUN_PS
    swap = hold + HOLD_PS / 2

    def pwl(points):
        return "pwl(" + " ".join(f"{time:g}p {level}" for time, level in points) + ")"

    sequence = {
        "vrst": "vrst rst_n 0 " + pwl([(0, 0), (RELEASE_PS, 0), (RELEASE_PS + EDGE_PS, "{vdd}"), (hold, "{vdd}"),
                                       (hold + EDGE_PS, 0), (second_release, 0),
                                       (second_release + EDGE_PS, "{vdd}")]),
        "vswap": "vswap swap 0 " + pwl([(0, 0), (swap, 0), (swap + EDGE_PS, "{vdd}")]),
    }
    for source, line in sequence.items():
        lines[source_line(lines, source)] = line

    return lines, stop_ps, f"{lane.LINEAR_SOLVER} xmu={lane.TRAPEZOIDAL_XMU:g}"


def source_line(lines, source):
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [source]]
    if len(found) != 1:
        raise SoaError(f"the lane deck has {len(found)} lines for source {source}, expected one")
    return found[0]


def parse_time(text, unit):
    scale = {"": 1.0, "s": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([munpf]?)s?", text.strip().lower())
    if not match:
        raise SoaError(f"{text} is not a time")
    value = float(match.group(1)) * scale[match.group(2)] / unit
    if not value > 0:
        raise SoaError(f"{text} is not a positive time")
    return value


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", nargs="?", help="a deck with its own sources; without it, the lane at $SIGNOFF_CORNER")
    parser.add_argument("--stop", default="100p", help="transient length for a deck of its own (default 100p)")
    parser.add_argument("--settle", help="run a transient operating point of this length first")
    args = parser.parse_args(arguments)

    try:
        if args.deck:
            deck = Path(args.deck)
            if not deck.is_file():
                raise SoaError(f"no deck at {deck}")
            folder = deck.resolve().parent
            lines = analysis_free(deck.read_text(), str(folder))
            stop_ps = parse_time(args.stop, 1e-12)
            settle_ns = parse_time(args.settle, 1e-9) if args.settle else None
            operating_point = f"optran 0 0 0 50p {settle_ns:g}n 0" if settle_ns else None
            options = None
            source = deck
            log = None
        else:
            try:
                header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
                netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
                folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
            except KeyError as error:
                raise SoaError(f"{error.args[0]} is not set, and no deck was given") from None
            built = lane_soa_deck(header, netlist, folder)
            if built is None:
                return 0
            lines, stop_ps, options = built
            operating_point = None
            source = folder / "soa_lane.sp"
            source.write_text("\n".join(lines + [".end", ""]))
            log = folder / "soa_run.log"

        devices, unchecked = flatten(*read_netlist(str(source)))
        hbt_count = sum(1 for device in devices if device[1] == HBT)
        if hbt_count == 0 or hbt_count == len(devices):
            raise SoaError(f"found {hbt_count} npn13G2 and {len(devices) - hbt_count} sg13_lv devices, need both")
        extra = [] if args.deck else list(COUPLING)
        vectors = run_ngspice(lines, saved_vectors(devices) + extra, str(folder), stop_ps, operating_point, options, log)
        worst = worst_devices(devices, vectors)
        report(devices, unchecked, vectors, worst)
        if extra:
            missing = [net for net in extra if net not in vectors]
            if missing:
                raise SoaError(f"{', '.join(missing)} missing from the simulation")
            held = [vectors[before][0] - vectors[after][0] for before, after in zip(COUPLING[::2], COUPLING[1::2])]
            print(f"the far end's coupling capacitors start at {(held[0] - held[1]) * 1e3:.1f} mV differential")
    except SoaError as problem:
        print(f"soa: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    # every exit prints the CPU figure, a failed run too
    try:
        status = main(sys.argv[1:])
    finally:
        print(f"cpu_s = {own_cpu_s():.1f}", flush=True)
    sys.exit(status)
