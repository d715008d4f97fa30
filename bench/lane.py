#!/usr/bin/env python3
"""Whole-lane PRBS7 run through the channel at one corner, with the figures of bench lane."""

import argparse
import hashlib
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lanemeasure as lm  # noqa: E402
import spicefiles  # noqa: E402
from cputime import own_cpu_s  # noqa: E402

# Width and pin prefix of each code
CODE_PINS = {"ctle": (3, "ctle"), "tap1": (6, "tap1_"), "tap2": (5, "tap2_"), "dlev": (6, "dlev"), "trim": (4, "trim")}


@dataclass(frozen=True)
class Setup:
    """Codes and clock phase for the transistor lane, and where half A's flip-flop samples."""

    codes: dict
    clock_phase_deg: float
    # effective sampling instant of half A after the rising crossing of cka, negative when before it
    sampling_delay_ps: float
    found_by: str
    model_eye_mv: float = None


SETUP_KEYS = ("ctle", "tap1", "tap2", "dlev", "trim", "clock_phase_deg", "sampling_delay_ps")

# 264 bits compared at every corner, where the specification asks for 254
BIT_COUNT = 320
RESET_RELEASE_PS = 2000.0
# The streams and words compare clean from 4 ns on. Before 4.8 ns the swapped lane's eye takes a bit
# sent 2 ns after the data started, with the channel's long tail not yet filled, whenever the
# dividers leave reset. From 5 ns the window also misses the steepest part of the vcc current's
# drift after the release.
START_PS = 5000.0
DATA_START_PS = 200.0
EDGE_PS = 50.0
DATA_SWING_V = 0.4
CLOCK_AMPLITUDE_V = 0.3
CLOCK_PERIOD_PS = 200.0
IREF_A = 100e-6
# The far end's breakpoints lie an odd multiple of 50 ps apart. With 4 ps the steps after a
# breakpoint (0.4, 0.8, 1.6, 3.2 ps, then 4 ps) can sum to that distance exactly, and the ss_hot lane
# stopped a few ulps short of one. 3.5 ps never sums to it.
TSTEP_MAX_PS = 3.5
TRAPEZOIDAL_XMU = 0.49
# KLU kept the tt lane's bits and eye and saved a quarter of its CPU time
LINEAR_SOLVER = "klu"
# The lane has no DC operating point that Newton, gmin or source stepping finds from scratch, and
# rx_bias's gate line (about 30 pF on the 100 uA mirror, near 35 ns of time constant) takes about
# 300 ns to come down from vdd. A deck of its own with every source held at its value at time zero
# settles it from zero. The lane's operating point then pins every transistor net and thermal node
# at the settled values, and Newton needs only a few iterations (gmin stepping at 105 C).
# The settled state of each bench and corner is committed, and the settle runs only when the
# static deck differs from the one that state was written from.
SETTLE_NS = 300.0
# The first step is a hundredth of 50 ps, as in the 50 ps transient operating point that started at
# every corner, while the later steps may grow. A settle that stops is repeated at 50 ps. With the
# extracted dfe_half the SOA bench's deck (hand-set codes) stopped at 50 ps in clkbuf at both, and
# ran through from a first step of a hundredth of 20 ps, so that is the third try.
SETTLE_FIRST_STEP_PS = 50.0
SETTLE_STEPS_PS = ((50.0, 200.0), (50.0, 50.0), (20.0, 200.0))
# largest change of the vcc current over the last nanoseconds of the settle
SETTLE_CHECK_NS = 20.0
SETTLE_CHECK_PCT = 0.2
# largest change of the mean vcc current across the compared window of a settled lane
SETTLED_DRIFT_PCT = 1.0
# rx_term holds its centre tap at 0.725 vcc with a divider of one material, at every corner
PAD_CM_OF_VCC = 0.725
# clkbuf's centre tap sits about 0.65 V below vcc
CLOCK_CM_BELOW_VCC = 0.65

ROOT = Path(__file__).resolve().parent.parent
START_FOLDER = ROOT / "bench" / "lane_start"
START_COMMAND = "make lane-start"
# set by the command above, which settles from zero, writes the state and stops
WRITE_START = "LANE_WRITE_START"
LANE_LEVEL = ROOT / "lane" / "rx_lane.sp"
CHANNEL = ROOT / "channel" / "channel.sp"
BRANCH_DECK = ROOT / "bench" / "tb_cmos_demux14.sp"
DRAWN_CELL = "dfe_half"
DRAWN_SCHEMATIC = ROOT / "blocks" / "dfe_half.sp"

CONVERTED = list(lm.LANE_MAP) + ["e0"]
WORDS = list(lm.WORD_MAP)
VECTORS = CONVERTED + WORDS + ["clk312", "ck_a", "ck_b", "sum_a", "cka", "err_q", "i_vcc", "i_vdd", "i_iref"]
SAVES = (CONVERTED + WORDS + ["clk312", "ck_a", "ck_b", "xlane.sum_ap", "xlane.sum_an", "xlane.cka_p",
                              "xlane.cka_n", "xlane.err_p", "xlane.err_n", "vvcc#branch", "vvdd#branch", "viref#branch"])
ERROR_PATTERN = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|"
                           r"Timestep too small|no such command|Unable to open|Undefined parameter|"
                           r"Too (few|many) parameters for subcircuit|unknown subckt", re.M)


class LaneError(Exception):
    pass


def all_code_pins(codes):
    """(pin, 0 or 1) of every code, MSB first."""
    pins = []
    for name, (width, prefix) in CODE_PINS.items():
        value = codes[name]
        if not 0 <= value < 2 ** width:
            raise LaneError(f"code {name} = {value} does not fit {width} bits")
        pins += [(f"{prefix}{bit}", (value >> bit) & 1) for bit in reversed(range(width))]
    return pins


def lane_setup(header, netlist, folder, bits):
    """Codes, clock phase and sampling delay from training the logic on the model at this corner.

    A missing model, one that fails, or one that returns something unusable fails the lane.
    """
    try:
        import model
    except ImportError as error:
        raise LaneError(f"the lane takes its codes from the model, which cannot be loaded: {error}") from None

    try:
        found = model.train(header, netlist, folder / "model", bits=bits, data_start_ps=DATA_START_PS)
    except Exception as error:
        raise LaneError(f"training on the model failed: {error}") from None
    missing = [key for key in SETUP_KEYS if key not in found]
    if missing:
        raise LaneError(f"the model returned no {', '.join(missing)}")
    try:
        codes = {name: int(found[name]) for name in CODE_PINS}
        phase = float(found["clock_phase_deg"])
        delay = float(found["sampling_delay_ps"])
    except (TypeError, ValueError):
        raise LaneError(f"the model returned a code or time that is not a number: {found}") from None
    if any(codes[name] != found[name] for name in CODE_PINS):
        raise LaneError(f"the model returned a code that is not a whole number: {found}")
    if not (np.isfinite(phase) and np.isfinite(delay) and -lm.UI_PS / 2 < delay < lm.UI_PS):
        raise LaneError(f"clock phase {phase} degrees or sampling delay {delay} ps is unusable")
    model_eye = found.get("model_eye_mv")
    if model_eye is not None and not np.isfinite(float(model_eye)):
        raise LaneError(f"the model's eye height is {model_eye}")
    setup = Setup(codes, phase % 360.0, delay, "model", None if model_eye is None else float(model_eye))
    all_code_pins(setup.codes)
    return setup


def prbs_pwl(bits, swing):
    """PWL points of one side: linear edges of EDGE_PS, which is 30 ps from 20 to 80%.

    The source starts at its mid level, so the coupling capacitors of the channel charge to
    zero in the operating point and the data carries no decaying offset.
    """
    points = [(0.0, 0.0)]
    level = 0.0
    for n, bit in enumerate(bits):
        target = swing if bit else -swing
        if target != level:
            start = DATA_START_PS + n * lm.UI_PS
            points += [(start, level), (start + EDGE_PS, target)]
            level = target
    return " ".join(f"{t:g}p {v:g}" for t, v in points)


def supply(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise LaneError(f"{name} is not set to a number") from None


def subcircuit_bodies(text):
    """{name: [body, ...]} of every .subckt in a netlist, with comments, case and spacing removed."""
    logical = []
    for line in text.splitlines():
        line = re.split(r";|(?:^|\s)\$\s", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:].strip()
        else:
            logical.append(line)
    bodies = {}
    name = None
    for line in logical:
        words = line.lower().split()
        if words[0] == ".subckt":
            if name is not None:
                raise LaneError(f"subcircuit {words[1]} starts inside {name}")
            name, body = words[1], [" ".join(words)]
        elif words[0] == ".ends":
            if name is None:
                raise LaneError("an .ends closes no subcircuit")
            bodies.setdefault(name, []).append("\n".join(body))
            name = None
        elif name is not None:
            body.append(" ".join(words))
    if name is not None:
        raise LaneError(f"subcircuit {name} has no .ends")
    return bodies


def check_repeated_subcircuits(text):
    """Fail when a subcircuit is defined more than once with different contents.

    signoff writes a listed leaf again inside every listed parent, and ngspice keeps the first
    definition, so a parent could silently run on an older copy of its child.
    """
    for name, bodies in subcircuit_bodies(text).items():
        if len(set(bodies)) > 1:
            raise LaneError(f"subcircuit {name} is defined {len(bodies)} times, and the definitions differ")


def pinned_nets(deck):
    """Nets of a deck that touch a transistor, and the HBT thermal nodes.

    KLU cannot pin a net with no element of its own on the diagonal (one between poly resistors
    or inductors only), so Newton solves those from their neighbours.
    """
    try:
        nets = spicefiles.transistor_nets(deck)
    except spicefiles.SpiceError as error:
        raise LaneError(f"cannot list the lane's nets: {error}") from None
    if not any(net.endswith(".t") for net in nets):
        raise LaneError("the deck has no HBT thermal node")
    return sorted(nets)


def check_start(deck, start):
    """Fail unless the start file pins exactly the transistor nets and thermal nodes of the deck."""
    try:
        cards = [line for line in Path(start).read_text().splitlines() if line.startswith(".ic")]
        spicefiles.check_start_cards(cards, pinned_nets(deck), Path(start).name)
    except OSError as error:
        raise LaneError(f"cannot read the start file: {error}") from None
    except spicefiles.SpiceError as error:
        raise LaneError(str(error)) from None


def settle_deck(static, nets, max_step_ps, raw, first_step_ps=SETTLE_FIRST_STEP_PS):
    """The deck with every source held, run from zero with the nets and the vcc current saved."""
    body = static.rstrip().removesuffix(".end").rstrip().split("\n")
    names = nets + ["vvcc#branch"]
    lines = body + ["", ".control", "set num_threads=1", f"option {LINEAR_SOLVER} xmu={TRAPEZOIDAL_XMU:g}"]
    lines += ["save " + " ".join(names[start:start + 40]) for start in range(0, len(names), 40)]
    lines += [f"tran {first_step_ps:g}p {SETTLE_NS:g}n {SETTLE_NS - SETTLE_CHECK_NS:g}n {max_step_ps:g}p uic",
              "set filetype=binary", f"write {raw}", f"shell python3 {ROOT}/bench/cputime.py --ngspice",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settled_values(vectors, nets):
    """{net: volts} at the end of a settle, failing when the vcc current still moves."""
    current = vectors.get("vvcc#branch", vectors.get("vvcc"))
    if current is None or "time" not in vectors:
        raise LaneError("the settle saved no vcc current")
    time = vectors["time"]
    if time[-1] - time[0] < 0.9 * SETTLE_CHECK_NS * 1e-9 or abs(current[-1]) < 1e-6:
        raise LaneError(f"the settle ended at {time[-1] * 1e9:.1f} ns with {abs(current[-1]) * 1e3:.3f} mA from vcc")
    change = 100 * (current[-1] - current[0]) / current[-1]
    if abs(change) > SETTLE_CHECK_PCT:
        raise LaneError(f"the vcc current still moved by {change:+.2f}% over the last {SETTLE_CHECK_NS:g} ns "
                        f"of the settle (at most {SETTLE_CHECK_PCT:g}%)")
    missing = [net for net in nets if net not in vectors]
    if missing:
        raise LaneError(f"the settle saved no {', '.join(missing[:3])}")
    return {net: float(vectors[net][-1]) for net in nets}, change


def included_lines(path, chain=()):
    """Lines of a netlist file with its .include cards replaced by the files they name."""
    path = Path(path)
    if path in chain:
        raise LaneError(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise LaneError(f"cannot read {path}: {error}") from None
    return expanded_lines(text, path.parent, chain + (path,))


def expanded_lines(text, folder, chain=()):
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in (".include", ".inc") and len(words) > 1:
            lines += included_lines(Path(folder) / words[1].strip("'\""), chain)
        else:
            lines.append(line)
    return lines


def deck_fingerprint(text):
    """SHA-256 of a deck with every include written out and without comments or blank lines.

    The model files behind the kit's .lib cards are not read, so a new kit needs the states written again.
    """
    kept = [line.rstrip() for line in expanded_lines(text, ROOT) if line.strip() and not line.lstrip().startswith("*")]
    return hashlib.sha256("\n".join(kept).encode()).hexdigest()


def stored_fingerprint(path):
    """The deck fingerprint that a committed start file was written for, or None."""
    try:
        found = re.search(r"(?m)^\* static deck sha256 ([0-9a-f]{64})$", Path(path).read_text())
    except OSError:
        return None
    return found.group(1) if found else None


def settled_from_zero(static, folder):
    """Settle the static deck from zero and write the lane's start file, trying each pair of steps.

    Returns the file and a line on how it settled. The settle's own CPU time stays in its log.
    """
    nets = pinned_nets(static)
    stops = []
    for first_step, max_step in SETTLE_STEPS_PS:
        raw = folder / "lane_settle.raw"
        raw.unlink(missing_ok=True)
        path = folder / "lane_settle.sp"
        path.write_text(settle_deck(static, nets, max_step, raw.name, first_step))
        try:
            run_ngspice(path, folder / "lane_settle.log")
        except LaneError as error:
            # ngspice's own words would read as a failure of the bench in its log
            stops.append((f"{max_step:g} ps steps from {first_step:g} ps", error))
            continue
        try:
            vectors = spicefiles.read_raw(raw.read_bytes())
        except (OSError, spicefiles.SpiceError) as error:
            raise LaneError(f"cannot read the settle: {error}") from None
        values, change = settled_values(vectors, nets)
        start = folder / "lane_start.ic"
        cards = [f".ic v({net})={value:.6g}" for net, value in values.items()]
        start.write_text("\n".join([f"* lane settled from zero in {SETTLE_NS:g} ns at {max_step:g} ps steps "
                                    f"from {first_step:g} ps"] + cards) + "\n")
        how = f"settled from zero in {SETTLE_NS:g} ns at {max_step:g} ps steps from {first_step:g} ps"
        if stops:
            how += f" after it stopped at {' and '.join(steps for steps, _ in stops)}"
        how += f", vcc current {change:+.3f}% over its last {SETTLE_CHECK_NS:g} ns"
        return start, how
    raise LaneError("the settle stopped at every step size: " + "; ".join(f"{steps}: {error}" for steps, error in stops))


def settled_start(static, folder, name):
    """The start file of a bench's deck at this corner, and a line on where it came from.

    The committed state serves when it was written from this very static deck. Otherwise the deck
    settles from zero, and with $LANE_WRITE_START set the result is committed for the next run.
    """
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not re.fullmatch(r"[a-z0-9_]+", corner):
        raise LaneError(f"SIGNOFF_CORNER is {corner!r}, which names no corner")
    stored = START_FOLDER / f"{name}_{corner}.ic"
    fingerprint = deck_fingerprint(static)
    writing = bool(os.environ.get(WRITE_START))
    if not writing:
        found = stored_fingerprint(stored)
        if found == fingerprint:
            start = folder / "lane_start.ic"
            start.write_text(stored.read_text())
            return start, f"started from the settled state in {os.path.relpath(stored, ROOT)}"
        missed = "is missing" if found is None else "was written from another deck"
        note = f"{os.path.relpath(stored, ROOT)} {missed}, so the deck settles from zero ({START_COMMAND} writes it again); "
    else:
        note = ""
    start, how = settled_from_zero(static, folder)
    if writing:
        START_FOLDER.mkdir(exist_ok=True)
        cards = [line for line in start.read_text().splitlines() if line.startswith(".ic ")]
        stored.write_text("\n".join([f"* Settled state of bench {name} at {corner}, written by {START_COMMAND}",
                                     f"* static deck sha256 {fingerprint}", f"* {how}"] + cards) + "\n")
        how += f", written to {os.path.relpath(stored, ROOT)}"
    return start, note + how


def lane_deck(header, netlist, channel, swap, operating_point, bits, setup, start=None):
    """The lane deck, or with operating_point every source held at its value at time zero and no analysis.

    The transient starts from the operating point that the start file's initial conditions pin.
    """
    lines = ["* khuskewrx lane through the channel", f".include {header}", f".include {netlist}",
             f".include {LANE_LEVEL}", f".include {channel}", ""]

    lines += ["* supplies and reference"]
    lines += ["vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "viref irefsupply 0 {vdd}"]
    lines += [f"iiref irefsupply iref {IREF_A:g}", ""]

    # The sources ride on the receiver's own common mode, so the channel's coupling capacitors
    # need no charge in the operating point.
    lines += ["* far end", f"vdatacm datacm 0 {{{PAD_CM_OF_VCC:g}*vcc}}"]
    if operating_point:
        lines += ["vsrcp srcp datacm 0", "vsrcn srcn datacm 0"]
    else:
        lines += [f"vsrcp srcp datacm pwl({prbs_pwl(bits, DATA_SWING_V)})",
                  f"vsrcn srcn datacm pwl({prbs_pwl(bits, -DATA_SWING_V)})"]
    lines += ["xchannel srcp srcn padp padn 0 channel", ""]

    # The sine starts from zero after the delay that gives it its phase. Started at its phase, it
    # held its first value on the coupling capacitors through the operating point, and the offset
    # drove clkbuf's input pair into saturation for the first clock periods.
    lines += ["* 5 GHz clock, 50 ohm a side, AC-coupled"]
    lines.append(f"vclockcm clockcm 0 {{vcc-{CLOCK_CM_BELOW_VCC:g}}}")
    delay_ps = (-setup.clock_phase_deg % 360.0) / 360.0 * CLOCK_PERIOD_PS
    for side, sign in (("p", 1), ("n", -1)):
        if operating_point:
            lines.append(f"vck{side} cksrc{side} clockcm 0")
        else:
            phase = 0 if sign > 0 else 180
            lines.append(f"vck{side} cksrc{side} clockcm sin(0 {CLOCK_AMPLITUDE_V:g} 5g {delay_ps:.6g}p 0 {phase})")
        lines += [f"rck{side} cksrc{side} ckr{side} 50", f"cck{side} ckr{side} ckin{side} 10p"]
    lines.append("")

    lines += ["* codes, swap and reset"]
    levels = all_code_pins(setup.codes) + [("swap", int(swap))]
    for pin, value in levels:
        lines.append(f"v{pin} {pin} 0 {{vdd*{value}}}")
    if operating_point:
        lines.append("vrst rst_n 0 0")
    else:
        lines.append(f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE_PS:g}p 0 {RESET_RELEASE_PS + EDGE_PS:g}p {{vdd}})")
    lines.append("")

    code_pins = " ".join(pin for pin, _ in all_code_pins(setup.codes))
    lines += ["xlane padp padn ckinp ckinn iref swap rst_n " + code_pins,
              "+ d_a0 d_a1 d_a2 d_a3 d_b0 d_b1 d_b2 d_b3 e0 ck_a ck_b w0 w1 w2 w3 clk312 vcc vdd 0 rx_lane", ""]

    if operating_point:
        lines += [".end"]
        return "\n".join(lines) + "\n"

    if start is None:
        raise LaneError("the lane deck needs a start file of initial conditions")
    lines += ["* settled state, pinned for the operating point and released for the transient",
              f".include {start}", ""]

    stop_ps = DATA_START_PS + len(bits) * lm.UI_PS
    # Pure trapezoidal integration keeps a numerical ringing alive in the channel's lossless LC
    # ladders at the ESD-loaded pads. A slight damping (xmu below 0.5) removes it.
    lines += [".control", "set num_threads=1", f"option {LINEAR_SOLVER} xmu={TRAPEZOIDAL_XMU:g}",
              "save " + " ".join(SAVES),
              f"tran 1p {stop_ps:g}p 0 {TSTEP_MAX_PS}p",
              "let sum_a = v(xlane.sum_ap) - v(xlane.sum_an)",
              "let cka = v(xlane.cka_p) - v(xlane.cka_n)",
              "let err_q = v(xlane.err_p) - v(xlane.err_n)",
              "let i_vcc = vvcc#branch", "let i_vdd = vvdd#branch", "let i_iref = viref#branch",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata lane.data " + " ".join(VECTORS), f"shell python3 {ROOT}/bench/cputime.py --ngspice",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck_path, log_path):
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent, stdout=log,
                              stderr=subprocess.STDOUT)
    text = Path(log_path).read_text(errors="replace")
    found = ERROR_PATTERN.search(text)
    if done.returncode != 0 or found:
        reason = text[found.start():].lstrip().split("\n", 1)[0].strip() if found else f"exit code {done.returncode}"
        raise LaneError(f"ngspice failed on {deck_path.name}: {reason}; see {log_path}")
    try:
        spicefiles.check_log_cards(text, deck_path.name)
    except spicefiles.SpiceError as error:
        raise LaneError(str(error)) from None
    return text


def drawn_instances(netlist):
    """The line on the drawn cell's npn13G2 instances, failing when the simulated netlist has other than its schematic."""
    try:
        return spicefiles.instance_count(netlist, DRAWN_SCHEMATIC, DRAWN_CELL)
    except spicefiles.SpiceError as error:
        raise LaneError(str(error)) from None


def side_deck(deck, header, netlist, folder, name, params):
    """Run another bench deck with this corner's header and cells, and return its log text."""
    if not deck.exists():
        raise LaneError(f"{deck} is missing, so {name} cannot be measured")
    body = deck.read_text().split("\n")[1:]
    keep = []
    for line in body:
        word = line.strip().lower()
        if word == ".end":
            continue
        if any(re.match(rf"\.param\s+{key}\s*=", word) for key in params):
            continue
        keep.append(line.replace("$ROOT", str(ROOT)))
    lines = [f"* {deck.name} for the lane", f".include {header}", f".include {netlist}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines + keep + [".end"]) + "\n")
    return run_ngspice(path, folder / f"{name}.log")


def printed_value(text, name):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
    if not found:
        raise LaneError(f"{name} was not printed")
    try:
        value = float(found[-1])
    except ValueError:
        raise LaneError(f"{name} = {found[-1]} is not a number") from None
    if not np.isfinite(value):
        raise LaneError(f"{name} = {found[-1]}")
    return value


def measure(columns, bits, sampling_delay_ps=0.0):
    """Every figure of the run."""
    time = columns["time"]
    stop = time[-1]
    level = supply("SIGNOFF_VDD") / 2
    t0 = DATA_START_PS

    streams = {}
    phases = {}
    for name in lm.LANE_MAP:
        centres, phase = lm.bit_centres(time, columns[name], level, lm.OCTET_PS, START_PS, stop)
        streams[name] = (centres, lm.sample_bits(time, columns[name], level, centres))
        phases[name] = phase
    anchor = phases["d_a0"]

    # The logic captures the word on the rising edge of clk312.
    captures = lm.crossings(time, columns["clk312"], level, True)
    captures = captures[(captures >= START_PS) & (captures <= stop)]
    if len(captures) < 2:
        raise LaneError(f"only {len(captures)} rising edges of clk312 after {START_PS:.0f} ps")
    words = {name: (captures, lm.sample_bits(time, columns[name], level, captures)) for name in lm.WORD_MAP}

    offset, aligned = lm.align_lane(streams, words, bits, t0, anchor)
    errors, distinct = lm.count_errors(aligned, bits)
    figures = {"stream_errors": errors, "bits_checked": distinct}
    if errors:
        found = lm.slot_report(streams, words, bits, offset, anchor)
        print(f"lane map that fits best under D = {offset}: {found}", file=sys.stderr)

    half_a = sorted(set(int(n) for name in lm.HALF_A for n in aligned[name][0]))
    crossings = lm.sampling_instants(time, columns["cka"], START_PS - 4 * lm.OCTET_PS, stop)
    instants = crossings + sampling_delay_ps
    crossings = crossings[instants <= stop]
    instants = instants[instants <= stop]
    parity = (lm.LANE_MAP["d_a0"] + offset) % 2
    index = lm.assign_instants(instants, time, columns["sum_a"], bits, parity, t0)
    eye_bits = sorted(set(half_a) & set(int(n) for n in index))
    figures["eye_height_mv"] = lm.eye_height_mv(instants, index, time, columns["sum_a"], bits, eye_bits)
    figures["even_histories"] = lm.histories(eye_bits, bits)
    figures["instants"] = instants

    # The error demultiplexer is clocked as demultiplexer A and its converter is alike, so e0 is
    # sampled at d_a0's bit centres. A run of constant error bits has no edges of its own.
    centres = streams["d_a0"][0]
    e_bits = lm.sample_bits(time, columns["e0"], level, centres)
    mismatches, judged_zero, judged_one = lm.error_path_mismatches(
        centres, e_bits, anchor, offset, crossings, instants, index, time, columns["err_q"], columns["sum_a"])
    figures["error_mismatches"] = mismatches
    figures["error_judged_0"] = judged_zero
    figures["error_judged_1"] = judged_one

    first, last = lm.word_window(captures, START_PS, stop)
    figures["supply_drift_pct"] = lm.supply_drift_pct(time, columns["i_vcc"], captures[captures <= last])
    vcc = supply("SIGNOFF_VCC")
    vdd = supply("SIGNOFF_VDD")
    supplies = [(vcc, columns["i_vcc"]), (vdd, columns["i_vdd"]), (vdd, columns["i_iref"])]
    figures["lane_energy_j"] = lm.supply_energy_j(time, supplies, first, last)
    figures["energy_window_ps"] = last - first
    figures["offset"] = offset
    return figures


def failures_of(figures, demux_errors):
    """Reasons the lane's figures cannot stand, beyond what the rows judge."""
    reasons = []
    for value in (0, 1):
        count = figures[f"error_judged_{value}"]
        if count < lm.ERROR_JUDGED_MIN:
            reasons.append(f"only {count} judged error samples that should read {value}, "
                           f"fewer than {lm.ERROR_JUDGED_MIN}")
    drift = figures["supply_drift_pct"]
    if abs(drift) > SETTLED_DRIFT_PCT:
        reasons.append(f"the vcc current moves by {drift:+.2f}% across the compared window, so the lane "
                       f"had not settled (at most {SETTLED_DRIFT_PCT:g}%)")
    if demux_errors is not None and demux_errors != 0:
        reasons.append(f"the CMOS 1:4 bench reports {demux_errors:g} word errors")
    return reasons


def write_eye(columns, instants, start, path, title):
    """Half A's summing node folded on its 200 ps sampling period, centred on the sampling instant."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, summing = columns["time"], columns["sum_a"] * 1e3
    period = 2 * lm.UI_PS
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for instant in instants[instants >= start][:-1]:
        window = (time >= instant - period) & (time <= instant + period)
        axes.plot(time[window] - instant, summing[window], color="tab:blue", linewidth=0.4, alpha=0.35)
    axes.axvline(0.0, color="black", linewidth=0.8)
    axes.set_xlim(-period, period)
    axes.set_xlabel("time from half A's sampling instant (ps)")
    axes.set_ylabel("sum_ap - sum_an (mV)")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--swap", action="store_true", help="run with swap = 1")
    parser.add_argument("--channel", default=str(CHANNEL), help="channel subcircuit file")
    parser.add_argument("--branch-deck", default=str(BRANCH_DECK))
    args = parser.parse_args()

    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    except KeyError as error:
        print(f"lane: {error.args[0]} is not set", file=sys.stderr)
        return 2
    channel = Path(args.channel)
    for path in (header, netlist, LANE_LEVEL, channel):
        if not path.exists():
            print(f"lane: {path} is missing", file=sys.stderr)
            return 2

    bits = lm.prbs7(BIT_COUNT)
    try:
        try:
            check_repeated_subcircuits(netlist.read_text())
            print(f"lane: {drawn_instances(netlist)}", file=sys.stderr)
            setup = lane_setup(header.resolve(), netlist.resolve(), folder, bits)
            static = lane_deck(header.resolve(), netlist.resolve(), channel.resolve(), args.swap, True, bits, setup)
            start, how = settled_start(static, folder, "lane_swapped" if args.swap else "lane")
            print(f"lane: {how}", file=sys.stderr)
            if os.environ.get(WRITE_START):
                return 0
            deck = lane_deck(header.resolve(), netlist.resolve(), channel.resolve(), args.swap, False, bits, setup,
                             start)
            check_start(deck, start)
        except LaneError as error:
            print(f"lane: {error}", file=sys.stderr)
            return 2
        return run_lane(args, header, netlist, folder, bits, setup, deck)
    finally:
        # the training on the model is simulated too, so a run that stops there still has a CPU figure
        print(f"cpu_s = {own_cpu_s():.1f}")


def run_lane(args, header, netlist, folder, bits, setup, deck):
    failures = []
    branch_uw = demux_errors = None
    try:
        path = folder / "lane.sp"
        path.write_text(deck)
        lane_log = run_ngspice(path, folder / "lane.log")
        columns = lm.read_columns(folder / "lane.data", VECTORS)
    except (LaneError, lm.MeasureError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1

    # The swap does not reach the CMOS 1:4 deck, so the swapped lane leaves it to the lane.
    if not args.swap:
        try:
            text = side_deck(Path(args.branch_deck), header, netlist, folder, "cmos_branch", {})
            branch_uw = printed_value(text, "branch_power_uw")
            demux_errors = printed_value(text, "demux_errors")
        except LaneError as error:
            failures.append(f"CMOS 1:4 bench incomplete: {error}")

    try:
        figures = measure(columns, bits, setup.sampling_delay_ps)
    except (LaneError, lm.MeasureError) as error:
        print(f"lane: measurement failed: {error}", file=sys.stderr)
        return 1
    failures += failures_of(figures, demux_errors)

    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    write_eye(columns, figures["instants"], START_PS, folder / "eye.png",
              f"half A summing node, transistor lane at {corner}, swap {'on' if args.swap else 'off'}")

    errors = figures["stream_errors"] + figures["error_mismatches"]
    print(f"bits_checked = {figures['bits_checked']}")
    print(f"even_histories = {figures['even_histories']}")
    print(f"eye_height_mv = {figures['eye_height_mv']:.2f}")
    print(f"stream_errors = {figures['stream_errors']}")
    print(f"error_judged_0 = {figures['error_judged_0']}")
    print(f"error_judged_1 = {figures['error_judged_1']}")
    print(f"error_mismatches = {figures['error_mismatches']}")
    print(f"bit_errors = {errors}")
    lane_uw = figures["lane_energy_j"] / (figures["energy_window_ps"] * 1e-12) * 1e6
    print(f"lane_power_mw = {lane_uw / 1e3:.2f}")
    print(f"supply_drift_pct = {figures['supply_drift_pct']:.2f}")
    if setup.model_eye_mv is not None:
        print(f"model_eye_mv = {setup.model_eye_mv:.2f}")
        error_pct = 100 * abs(setup.model_eye_mv - figures["eye_height_mv"]) / abs(figures["eye_height_mv"])
        print(f"model_eye_error_pct = {error_pct:.1f}")
    if branch_uw is not None:
        energy = lm.energy_pj_per_bit(figures["lane_energy_j"], figures["energy_window_ps"], branch_uw)
        print(f"branch_power_uw = {branch_uw:.1f}")
        print(f"energy_pj_per_bit = {energy:.3f}")
    stepping = re.search(r"(?i)(gmin|source) stepping completed", lane_log)
    found_by = f"{stepping.group(1).lower()} stepping" if stepping else "Newton"
    print(f"lane: operating point found by {found_by} with the settled state pinned", file=sys.stderr)
    print(f"lane: codes {setup.codes}, clock phase {setup.clock_phase_deg:g} degrees, sampling "
          f"{setup.sampling_delay_ps:g} ps after cka, set by {setup.found_by}; alignment D = {figures['offset']}",
          file=sys.stderr)

    for failure in failures:
        print(f"lane: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
