#!/usr/bin/env python3
"""Even/odd skew of the latch pair before and after calibration, at one corner or mismatch seed."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocksim  # noqa: E402
from cputime import own_cpu_s  # noqa: E402
import lanemeasure as lm  # noqa: E402
import skewmeasure as sm  # noqa: E402
import spicefiles  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FAR_END = ROOT / "channel" / "far_end.sp"
LANE_LEVEL = ROOT / "lane" / "rx_lane.sp"
NODESETS = ROOT / "bench" / "skew_nodesets.sp"
DRAWN_CELL = "dfe_half"
DRAWN_SCHEMATIC = ROOT / "blocks" / "dfe_half.sp"

PERIOD_PS = sm.PERIOD_PS
# the logic's trim code after reset, where the raw skews are taken
RESET_CODE = 8
IREF_A = 100e-6
CLOCK_AMPLITUDE_V = 0.3
CLOCK_CM_BELOW_VCC = 0.65
COUPLING_F = 10e-12
DATA_SWING_V = 0.4
# linear 0 to 100%, which is 30 ps from 20 to 80% as at the far end
EDGE_PS = 50.0
CODE_EDGE_PS = 20.0
# Keep the maximum step at 3 ps. At 4 ps half the runs stopped late in a data ramp with a
# timestep too small in the CTLE's input pair, with either solver and with 51 ps ramps too. At
# 3.5 ps every raw run stopped on the ramp corner at 17.847 ns.
TSTEP_MAX_PS = 3.0

# The CTLE sits at the lane's code. The taps are off, as during calibration.
CTLE_CODE = 5

# Source-edge times within each 200 ps period of the bench clock (whose source crosses zero
# rising at the start of every period) at which each sampler flips on rising (+1) and falling
# (-1) edges with the swap off, from the centre run at tt without mismatch on the extracted
# dfe_half. They only centre the wide first ladder of the centre run, which finds each deck's
# own flips. The schematic's lie 6 to 8 ps later.
FIRST_GUESS_PS = {(0, 1): 14.9, (0, -1): 10.8, (180, 1): 113.2, (180, -1): 113.0}
# The centre run's ladder reaches 7.5 ps either way. A flip outside it moves its ladder by
# CENTRE_SHIFT_PS and the run is made again, at most CENTRE_RUNS times in all.
CENTRE_OFFSETS_PS = (-7.5, -2.5, 2.5, 7.5)
CENTRE_SHIFT_PS = 14.0
CENTRE_RUNS = 3
# The held start has the clock running from the first period, and the centre run's lead edges are not measured.
CENTRE_START_PERIODS = 1
# Each latch favours its previous decision by about this much at the summing node, about 0.7 ps
# of edge in half A and 1.1 ps in half B at tt, with and without mismatch.
LATCH_MEMORY_MV = 15.0
# The centre run's coarse ladder gives each latch a stronger memory, so its predictions miss the
# raw flips by more than those scatter. This is the mean of the raw flips less the prediction, by
# (swap, phase, polarity), over the 24 runs of the clean-clone CI run of commit 10538c8
# (extracted dfe_half).
CENTRE_BIAS_PS = {(0, 0, 1): -0.84, (0, 0, -1): 1.11, (0, 180, 1): -0.19, (0, 180, -1): 0.32,
                  (1, 0, 1): -1.62, (1, 0, -1): 1.53, (1, 180, 1): 0.50, (1, 180, -1): 0.07}
# The swap moves each latch's flips by its half-bound part, which no run before the raw deck
# knows, so the ladder with the swap on reaches further.
DIRECT_OFFSETS_PS = (-1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5)
SWAPPED_OFFSETS_PS = (-2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 2.0)
RESIDUAL_OFFSETS_PS = SWAPPED_OFFSETS_PS
# A step of the trim code moves the odd sampler's instant by about this many times the step of
# the clock pins' delay in the trim table (fit over the 20 samples of the same CI run).
TRIM_INSTANT_GAIN = 1.23
# A raw or residual ladder that misses its flip moves this far that way and its deck runs
# again, at most LADDER_RUNS times in all.
LADDER_SHIFT_PS = 3.5
LADDER_RUNS = 3
# A latch that favours its last decision by more than the ladder's reach keeps it along the
# whole residual ladder of seed 14, so each run starts from an edge this far from its flip.
LEAD_PS = 9.0
# clock pin crossing less the source edge that the latch just catches
LATENCY_PS = 7.0

START_PERIODS = 2
SWAP_SETTLE_PERIODS = 4
TRIM_SETTLE_PERIODS = 1
# Switching the MSB disturbs clkbuf's bias line for about half a nanosecond.
MSB_SETTLE_PERIODS = 3
# reversed Gray order from the reset code, so that each step flips one bit
TRIM_ORDER = [n ^ (n >> 1) for n in reversed(range(16))]

ERROR_PATTERN = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|"
                           r"Timestep too small|no such command|Unable to open|Undefined parameter|"
                           r"Too (few|many) parameters for subcircuit|unknown subckt", re.M)

VECTORS = ["cka", "ckb", "master_a", "master_b", "q_a", "q_b", "sum_a", "sum_b"]


class SkewError(Exception):
    pass


@dataclass
class Schedule:
    """What one transient drives, and the ladder points and trim windows to measure."""
    time: float = START_PERIODS * PERIOD_PS
    edges: list = field(default_factory=list)
    swap: list = field(default_factory=lambda: [(0.0, 0)])
    code: list = field(default_factory=lambda: [(0.0, RESET_CODE)])
    samples: list = field(default_factory=list)
    trim_windows: list = field(default_factory=list)
    level: int = -1

    def edge(self, at):
        self.level = -self.level
        self.edges.append((at, self.level))
        return self.level

    def ladder(self, swap, predicted, offsets, label, leads=1):
        """Data edges at both phases of every period, first with phase 0 rising, then falling.

        predicted maps (phase, polarity) to the source-edge time of the flip within a period.
        Each measured edge follows the one before it by about half a period. The rising ladder
        runs from early to late edges and the falling one from late to early, so every latch
        meets one edge direction in each order. A latch that favours its previous decision then
        moves its two flips the same amount in opposite directions, which leaves the instant
        alone. The lead periods of each run set up that history from edges LEAD_PS outside the
        predicted flips, and are not measured.
        """
        if self.level != -1:
            self.edge(self.time + predicted[(0, -1)] - LEAD_PS)
            self.time += PERIOD_PS
        for polarity in (1, -1):
            if polarity == -1:
                self.edge(self.time + predicted[(0, 1)] - LEAD_PS)
                self.time += PERIOD_PS
            ordered = tuple(offsets) if polarity == 1 else tuple(reversed(offsets))
            lead = -polarity * max(LEAD_PS, abs(ordered[0]))
            for index, offset in enumerate((lead,) * leads + ordered):
                for phase, sign in ((0, polarity), (180, -polarity)):
                    at = self.time + predicted[(phase, sign)] + offset
                    level = self.edge(at)
                    if index >= leads:
                        self.samples.append(sm.LadderPoint(label, swap, phase, level, offset, at))
                self.time += PERIOD_PS

    def trim_table(self, codes):
        for code in codes:
            if code != self.code[-1][1]:
                msb = (code ^ self.code[-1][1]) & 8
                self.code.append((self.time, code))
                self.time += (MSB_SETTLE_PERIODS if msb else TRIM_SETTLE_PERIODS) * PERIOD_PS
            self.trim_windows.append((code, self.time, self.time + PERIOD_PS))
            self.time += PERIOD_PS

    def switch(self, swap, code, settle_periods):
        self.code.append((self.time, code))
        self.swap.append((self.time, swap))
        self.time += settle_periods * PERIOD_PS


def by_edge(instants):
    """The same prediction for rising and falling edges of each phase."""
    return {(phase, polarity): at for phase, at in instants.items() for polarity in (1, -1)}


def raw_schedule(direct=FIRST_GUESS_PS, swapped=None):
    """Ladders centred on the predicted flips with the swap off and on (by default the same)."""
    schedule = Schedule()
    schedule.ladder(0, direct, DIRECT_OFFSETS_PS, "raw")
    schedule.trim_table(TRIM_ORDER)
    schedule.switch(1, RESET_CODE, SWAP_SETTLE_PERIODS)
    schedule.ladder(1, direct if swapped is None else swapped, SWAPPED_OFFSETS_PS, "raw")
    return schedule


def centre_schedule(guess, offsets=CENTRE_OFFSETS_PS, code=RESET_CODE):
    schedule = Schedule(time=CENTRE_START_PERIODS * PERIOD_PS, code=[(0.0, code)])
    schedule.ladder(0, guess, offsets, "centre")
    return schedule


def residual_schedule(code, predicted, offsets=RESIDUAL_OFFSETS_PS):
    """A ladder with the swap off at another trim code, with the offsets and lead of the raw one with the swap on."""
    schedule = Schedule(code=[(0.0, code)])
    schedule.ladder(0, predicted, offsets, "residual")
    return schedule


def step_pwl(points, high, edge_ps):
    """PWL of a level that steps at the given times, each step a linear ramp of edge_ps."""
    out = [(0.0, points[0][1] * high)]
    for at, value in points[1:]:
        out += [(at, out[-1][1]), (at + edge_ps, value * high)]
    return " ".join(f"{t:.3f}p {v:.6g}" for t, v in out)


def data_pwl(edges, sign):
    """One side of the data source; each edge is centred on its time and the source starts at 0 V."""
    points = [(0.0, 0.0)]
    level = 0.0
    for at, target in edges:
        value = sign * target * DATA_SWING_V
        points += [(at - EDGE_PS / 2, level), (at + EDGE_PS / 2, value)]
        level = value
    return " ".join(f"{t:.3f}p {v:.6g}" for t, v in points)


def deck(header, netlist, schedule, stop_ps, data_file, vdd, start=(), op_file=None):
    lines = ["* khuskewrx skew bench", f".include {header}", f".include {netlist}",
             f".include {LANE_LEVEL}", f".include {FAR_END}", ""]

    lines += ["* supplies and reference", "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", f"iiref vdd iref {IREF_A:g}"]
    lines += ["xbias iref ib_ctle ib_dfea ib_dfeb ib_erra ib_errb ib_clkbuf ib_clkswap ib_diva ib_divb",
              "+ ib_dmxa ib_dmxb ib_dmxe " + " ".join(["vdd"] * 11) + " vdd 0 rx_bias", ""]

    lines += ["* 5 GHz clock, 50 ohm a side, AC-coupled", f"vclockcm clockcm 0 {{vcc-{CLOCK_CM_BELOW_VCC:g}}}"]
    for side, sign in (("p", 1), ("n", -1)):
        lines += [f"vck{side} cksrc{side} clockcm sin(0 {sign * CLOCK_AMPLITUDE_V:g} 5g)",
                  f"rck{side} cksrc{side} ckr{side} 50", f"cck{side} ckr{side} ckin{side} {COUPLING_F:g}"]
    lines += ["cw_ckinp ckinp 0 20f", "cw_ckinn ckinn 0 20f"]
    # Start the coupling capacitors at their steady AC charge, which would otherwise decay
    # over 1 ns as a differential offset that skews the odd path.
    ac_charge = CLOCK_AMPLITUDE_V / (6.2832 * 5e9 * COUPLING_F * 100)
    lines += [f".ic v(ckrp)={{vcc-{CLOCK_CM_BELOW_VCC:g}-{ac_charge:.6g}}} "
              f"v(ckrn)={{vcc-{CLOCK_CM_BELOW_VCC:g}+{ac_charge:.6g}}}", ""]

    lines += ["* far end, pads and CTLE", "vdatacm datacm 0 0"]
    lines += [f"vsrcp srcp datacm pwl({data_pwl(schedule.edges, 1)})",
              f"vsrcn srcn datacm pwl({data_pwl(schedule.edges, -1)})"]
    lines += ["xfar srcp srcn padp padn 0 far_end", "xterm padp padn vcc 0 rx_term"]
    ctle_bits = [(CTLE_CODE >> bit) & 1 for bit in (2, 1, 0)]
    lines += ["xctle padp padn ctle_p ctle_n " + " ".join(f"ctle{b}" for b in (2, 1, 0)) + " ib_ctle vcc vdd 0 ctle"]
    lines += [f"vctle{b} ctle{b} 0 {{vdd*{value}}}" for b, value in zip((2, 1, 0), ctle_bits)]
    lines.append("")

    lines += ["* trim, swap, taps and threshold"]
    for bit in range(4):
        points = [(at, (code >> bit) & 1) for at, code in schedule.code]
        lines.append(f"vtrim{bit} trim{bit} 0 pwl({step_pwl(points, vdd, CODE_EDGE_PS)})")
    lines.append(f"vswap swap 0 pwl({step_pwl(schedule.swap, vdd, CODE_EDGE_PS)})")
    # dlev at code 32, mid-scale, as only the error latch's load on half A matters here
    lines += ["vzero zero 0 0", "vdlev dlev 0 {vdd}", ""]

    lines += ["* clock buffer and swap",
              "xclkbuf ckinp ckinn cke_p cke_n cko_p cko_n trim3 trim2 trim1 trim0 ib_clkbuf vcc vdd 0 clkbuf",
              "xclkswap cke_p cke_n cko_p cko_n swap cka_p cka_n ckb_p ckb_n ib_clkswap vcc vdd 0 clkswap",
              "cw_cke_p cke_p 0 10f", "cw_cke_n cke_n 0 10f", "cw_cko_p cko_p 0 10f", "cw_cko_n cko_n 0 10f", ""]

    taps = " ".join(["zero"] * 11)
    dlev = " ".join(["dlev"] + ["zero"] * 5)
    lines += ["* both halves with taps off, as in the lane",
              f"xhalves ctle_p ctle_n cka_p cka_n ckb_p ckb_n qa_p qa_n qb_p qb_n sum_ap sum_an err_p err_n {taps}",
              f"+ {dlev} ib_dfea ib_dfeb ib_erra ib_errb ib_divb vcc vdd 0 rx_halves", ""]

    # No divider runs in this bench, so cka carries cml_div's clock input stage as ckb does.
    lines += ["* divider clock input, HBT 1:4 inputs",
              "xdivload cka_p cka_n ib_diva vcc vdd 0 cml_div_load",
              "xdmxa qa_p qa_n ib_dmxa vcc 0 hbt_demux14_load",
              "xdmxb qb_p qb_n ib_dmxb vcc 0 hbt_demux14_load",
              "xdmxe err_p err_n ib_dmxe vcc 0 hbt_demux14_load", ""]

    saves = ["cka_p", "cka_n", "ckb_p", "ckb_n", "xhalves.xdfea.master_p", "xhalves.xdfea.master_n",
             "xhalves.xdfeb.master_p", "xhalves.xdfeb.master_n", "qa_p", "qa_n", "qb_p", "qb_n", "sum_ap", "sum_an",
             "xhalves.sum_bp", "xhalves.sum_bn"]
    lines += list(start)
    # KLU halves the run time and moves no flip by more than 0.01 ps. Plain trapezoidal only:
    # xmu=0.49 stopped transients with a timestep too small in the CTLE's input pair that ran
    # through without it.
    lines += [".control", "set num_threads=1", "option klu", "save " + " ".join(saves)]
    if op_file:
        return "\n".join(lines + ["op", f"wrnodev {op_file}", ".endc", ".end"]) + "\n"
    lines += [f"tran 1p {stop_ps:.1f}p 0 {TSTEP_MAX_PS:g}p",
              "let cka = v(cka_p) - v(cka_n)", "let ckb = v(ckb_p) - v(ckb_n)",
              "let master_a = v(xhalves.xdfea.master_p) - v(xhalves.xdfea.master_n)",
              "let master_b = v(xhalves.xdfeb.master_p) - v(xhalves.xdfeb.master_n)",
              "let q_a = v(qa_p) - v(qa_n)", "let q_b = v(qb_p) - v(qb_n)",
              "let sum_a = v(sum_ap) - v(sum_an)", "let sum_b = v(xhalves.sum_bp) - v(xhalves.sum_bn)",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {data_file} " + " ".join(VECTORS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(path, log_path):
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, stdout=log, stderr=subprocess.STDOUT)
    text = Path(log_path).read_text(errors="replace")
    found = ERROR_PATTERN.search(text)
    if done.returncode != 0 or found:
        reason = text[found.start():].lstrip().split("\n", 1)[0].strip() if found else f"exit code {done.returncode}"
        raise SkewError(f"ngspice failed on {path.name}: {reason}; see {log_path}")
    try:
        spicefiles.check_log_cards(text, path.name)
    except spicefiles.SpiceError as error:
        raise SkewError(str(error)) from None


def supply(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise SkewError(f"{name} is not set to a number") from None


def deck_nets(text):
    """Nets of a deck that touch a transistor, and the thermal node of every HBT."""
    try:
        return spicefiles.transistor_nets(text)
    except spicefiles.SpiceError as error:
        raise SkewError(f"cannot list the deck's nets: {error}") from None


def start_cards(text, nodesets=NODESETS):
    """Node sets of the settled tt deck on the nets of this deck that touch a transistor.

    KLU cannot hold a node set on a net with no element of its own on the diagonal (one between
    poly resistors or capacitors only), and it runs out of memory when given one. A file that
    misses a net of the deck, or names one that the deck no longer has, fails: without them the
    operating point starts as it did when seed 10 failed.
    """
    try:
        cards = [line.strip() for line in Path(nodesets).read_text().splitlines() if line.startswith(".nodeset")]
    except OSError as error:
        raise SkewError(f"cannot read the node sets: {error}") from None
    try:
        if not any(spicefiles.card_net(card).endswith(".t") for card in cards):
            raise SkewError(f"{nodesets} holds no node set on a thermal node")
        spicefiles.check_start_cards(cards, deck_nets(text), Path(nodesets).name)
    except spicefiles.SpiceError as error:
        raise SkewError(f"{error}; rerun skew.py --write-nodesets") from None
    return ["* start for the operating point"] + cards + [""]


def nominal_header(text):
    """The corner's header with the kit's nominal model sections in place of its mismatch ones."""
    return re.sub(r"(?mi)^(\s*\.lib\s+\S+\s+\S+?)_mismatch\s*$", r"\1", text)


def nominal_start(header, netlist, folder, code=RESET_CODE, guess=None):
    """Start of a deck from the corner's operating point without mismatch at the same trim code.

    With mismatch the operating point tips every latch and the clock path to one side, and the
    transistors that carry the whole tail heat by up to 12 K more than their partners. They then
    cool with time constants of about 5 ns, which moved the clock path of seed 14 by 0.46 ps
    during its first ladder. Without mismatch the pairs sit balanced, each transistor near the
    mean power that it has while the clock runs, so every thermal node starts from that point
    and the other nets take it as their node sets.

    guess names an operating point of the same corner at another code, whose node sets then
    start this one in place of the tt file's.
    """
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise SkewError(f"cannot read the header: {error}") from None
    nominal = folder / "skew_nominal_header.spice"
    nominal.write_text(nominal_header(text))
    name = f"skew_nominal_{code}"
    schedule = residual_schedule(code, FIRST_GUESS_PS)
    body = deck(nominal, netlist, schedule, schedule.time, "unused.data", supply("SIGNOFF_VDD"),
                op_file=f"{name}.op")
    path = folder / f"{name}.sp"
    start = start_cards(body) if guess is None else held_start(guess, deck_nets(body), hold=False)
    path.write_text(deck(nominal, netlist, schedule, schedule.time, "unused.data", supply("SIGNOFF_VDD"),
                         start, op_file=f"{name}.op"))
    run_ngspice(path, folder / f"{name}.log")
    return held_start(folder / f"{name}.op", deck_nets(body))


def initial_solution(log_path):
    """Node sets from the initial transient solution that ngspice printed in a log.

    ngspice reaches the first time point of a deck with mismatch only by gmin stepping from the
    node sets of the operating point without mismatch (14 of the 15 CPU s of a 3 ps run in
    sample 18 at tt). Every deck at the same corner and sample starts from nearly the same
    point, so the decks after the first take their node sets from its solution, and ngspice
    then needs 49 iterations for the raw deck and 70 for the residual deck at code 0 of that
    sample. At ss_hot the transients still need gmin stepping from there.
    """
    try:
        text = Path(log_path).read_text(errors="replace")
    except OSError as error:
        raise SkewError(f"cannot read {log_path}: {error}") from None
    found = re.search(r"Initial Transient Solution\s*\n-+\s*\n\s*Node\s+Voltage\s*\n\s*-+\s*-+\s*\n", text)
    if not found:
        raise SkewError(f"{Path(log_path).name} holds no initial transient solution")
    cards = []
    for line in text[found.end():].splitlines():
        words = line.split()
        if len(words) != 2:
            break
        if "#" in words[0]:
            continue
        try:
            cards.append(f".nodeset v({words[0]})={float(words[1]):.6g}")
        except ValueError:
            raise SkewError(f"{Path(log_path).name}: {words[0]} = {words[1]}") from None
    if not cards:
        raise SkewError(f"{Path(log_path).name} holds an empty initial transient solution")
    return cards


def with_node_sets(held, solution):
    """The held start with every node set taken from a solution of the same deck instead."""
    values = {spicefiles.card_net(card): card for card in solution}
    cards = []
    for card in held:
        if card.startswith(".nodeset"):
            net = spicefiles.card_net(card)
            if net not in values:
                raise SkewError(f"the initial transient solution misses net {net}")
            card = values[net]
        cards.append(card)
    return cards


def held_start(path, nets, hold=True):
    """Node sets on the given nets from an operating point, with its thermal nodes held unless hold is False."""
    cards = [card.replace(".nodeset", ".ic", 1) if hold and ".t)=" in card else card
             for card in nodeset_cards(path) if spicefiles.card_net(card) in nets]
    try:
        spicefiles.check_start_cards(cards, nets, path.name)
    except spicefiles.SpiceError as error:
        raise SkewError(str(error)) from None
    return ["* operating point without mismatch" + (", thermal nodes held" if hold else "")] + cards + [""]


def nodeset_cards(path):
    """A node set on every net of an operating point that ngspice wrote with wrnodev."""
    try:
        text = path.read_text()
    except OSError as error:
        raise SkewError(f"cannot read the operating point: {error}") from None
    values = re.findall(r"(?m)^\.ic\s+(v\(\S+\))\s*=\s*(\S+)\s*$", text)
    cards = []
    for node, value in values:
        try:
            cards.append(f".nodeset {node}={float(value):.5g}")
        except ValueError:
            raise SkewError(f"{path}: {node} = {value}") from None
    if not any(".t)=" in card for card in cards):
        raise SkewError(f"{path} holds no thermal node")
    return cards


def simulate(name, header, netlist, schedule, folder, start=None):
    path = folder / f"{name}.sp"
    stop = schedule.time + PERIOD_PS
    vdd = supply("SIGNOFF_VDD")
    if start is None:
        start = start_cards(deck(header, netlist, schedule, stop, f"{name}.data", vdd))
    path.write_text(deck(header, netlist, schedule, stop, f"{name}.data", vdd, start))
    run_ngspice(path, folder / f"{name}.log")
    try:
        return lm.read_columns(folder / f"{name}.data", VECTORS)
    except lm.MeasureError as error:
        raise SkewError(str(error)) from None


def write_nodesets(header, netlist, folder, target=NODESETS):
    """Node sets from the raw deck's operating point, found from tb_ctle's start cards."""
    path = folder / "skew_nodesets.sp"
    schedule = raw_schedule()
    path.write_text(deck(header, netlist, schedule, schedule.time, "unused.data", supply("SIGNOFF_VDD"),
                         blocksim.start_cards(), op_file="skew_nodesets.op"))
    run_ngspice(path, folder / "skew_nodesets.log")
    nets = deck_nets(path.read_text())
    cards = [card for card in nodeset_cards(folder / "skew_nodesets.op")
             if spicefiles.card_net(card) in nets]
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    target.write_text(f"* Node sets of the skew bench at {corner}, written by skew.py --write-nodesets\n"
                      + "\n".join(cards) + "\n")
    return len(cards)


def centre_flips(header, netlist, folder, start, guess, code=RESET_CODE, name="skew_centre"):
    """Flips of a deck with the swap off at one trim code, from a short run around a guess.

    The run starts from the same held start as the deck it centres. A ladder that misses its flip
    moves CENTRE_SHIFT_PS that way and the run is made again.
    """
    guess = dict(guess)
    moved = {}
    for run in range(CENTRE_RUNS):
        schedule = centre_schedule(guess, code=code)
        run_name = name if run == 0 else f"{name}_{run + 1}"
        columns = simulate(run_name, header, netlist, schedule, folder, start)
        flips, outside = sm.ladder_flips(sm.read_points(schedule.samples, columns, LATENCY_PS))
        if not outside:
            break
        for (_, phase, polarity), side in sorted(outside.items()):
            # A flip in the overlap of two ladders can lie outside both, because each ladder
            # gives the latch its own history there. A ladder sent back moves half as far.
            step = side * CENTRE_SHIFT_PS / (2 if moved.get((phase, polarity)) == -side else 1)
            guess[(phase, polarity)] += step
            moved[(phase, polarity)] = side
            print(f"skew: {run_name} missed the flip of phase {phase} on {'rising' if polarity > 0 else 'falling'} "
                  f"edges; its ladder moves by {step:+g} ps", file=sys.stderr)
    else:
        raise SkewError(f"the centre ladder missed a flip in {CENTRE_RUNS} runs, reaching "
                        f"{CENTRE_RUNS * CENTRE_SHIFT_PS:g} ps from its first guess")
    direct = {(phase, polarity): flips[(0, phase, polarity)] for phase in (0, 180) for polarity in (1, -1)}
    return direct, columns


def ladder_centres(header, netlist, folder, start):
    """Centres of the raw ladders by (swap, phase, polarity), from the centre run.

    The centre run also reads the clock pins' crossings, and the flips with the swap on follow
    from those. Each prediction then moves by its CENTRE_BIAS_PS.
    """
    direct, columns = centre_flips(header, netlist, folder, start, FIRST_GUESS_PS)
    time = columns["time"]
    clock_delay = (sm.clock_phase_ps(time, columns["ckb"], PERIOD_PS, time[-1])
                   - sm.clock_phase_ps(time, columns["cka"], PERIOD_PS, time[-1])) % PERIOD_PS
    _, slope = sm.summing_edge(time, columns["sum_a"], PERIOD_PS, time[-1])
    swapped = sm.swapped_flips(direct, clock_delay, LATCH_MEMORY_MV / slope)
    return {(swap, phase, polarity): at[(phase, polarity)] + CENTRE_BIAS_PS[(swap, phase, polarity)]
            for swap, at in ((0, direct), (1, swapped)) for phase in (0, 180) for polarity in (1, -1)}


def edge_name(phase, polarity):
    return f"phase {phase} {'rising' if polarity > 0 else 'falling'}"


def rerun_ladders(name, centres, outside):
    """Centres with every ladder that missed its flip moved LADDER_SHIFT_PS towards it."""
    moved = dict(centres)
    for key, side in sorted(outside.items()):
        moved[key] += side * LADDER_SHIFT_PS
    print(f"skew: {name} missed " + ", ".join(
        f"{'swap on ' if key[0] else ''}{edge_name(*key[1:])} ({'after' if side > 0 else 'before'} it)"
        for key, side in sorted(outside.items())) + f"; its ladders move by {LADDER_SHIFT_PS:g} ps", file=sys.stderr)
    return moved


def raw_flips(header, netlist, folder, start, centres):
    """Raw deck around the given centres, keyed by (swap, phase, polarity), with the centres used.

    A ladder that misses its flip moves LADDER_SHIFT_PS that way and the deck runs again.
    """
    for run in range(LADDER_RUNS):
        schedule = raw_schedule(*[{key[1:]: at for key, at in centres.items() if key[0] == swap} for swap in (0, 1)])
        name = "skew_raw" if run == 0 else f"skew_raw_{run + 1}"
        columns = simulate(name, header, netlist, schedule, folder, start)
        _, outside = sm.ladder_flips(sm.read_points(schedule.samples, columns, LATENCY_PS))
        if not outside:
            return measure_raw(columns, schedule), centres
        centres = rerun_ladders(name, centres, outside)
    raise SkewError(f"a raw ladder missed its flip in {LADDER_RUNS} runs")


def measure_residual(header, netlist, folder, start, code, centres):
    """Instants of the residual ladder at the code found, with the centres used.

    centres maps (phase, polarity) to the raw flips with the swap off, the phase 180 ones moved
    by the trim table. A ladder that misses its flip moves LADDER_SHIFT_PS that way and the
    deck runs again.
    """
    centres = {(0,) + key: at for key, at in centres.items()}
    for run in range(LADDER_RUNS):
        schedule = residual_schedule(code, {key[1:]: at for key, at in centres.items()})
        name = "skew_residual" if run == 0 else f"skew_residual_{run + 1}"
        columns = simulate(name, header, netlist, schedule, folder, start)
        readings = sm.read_points(schedule.samples, columns, LATENCY_PS)
        _, outside = sm.ladder_flips(readings)
        if not outside:
            return sm.instants(readings), {key[1:]: at for key, at in centres.items()}
        centres = rerun_ladders(name, centres, outside)
    raise SkewError(f"a residual ladder missed its flip in {LADDER_RUNS} runs")


def residual_skew(header, netlist, folder, found, trim, code, solution=None):
    """Skew with the swap off at the code found, on the raw ladder centred on the raw flips moved by the trim table."""
    if code == RESET_CODE:
        # That deck would be the raw deck's first ladder once more, from the same start.
        print("skew: the residual at the reset code is the raw skew with the swap off", file=sys.stderr)
        return sm.skew_ps(found, "raw", 0)
    centres = sm.moved_flips(found, "raw", TRIM_INSTANT_GAIN * (trim[code] - trim[RESET_CODE]))
    held = nominal_start(header, netlist, folder, code, folder / f"skew_nominal_{RESET_CODE}.op")
    start = held if solution is None else with_node_sets(held, solution)
    print("skew: residual ladder centred on " + ", ".join(
        f"{phase} {'rising' if polarity > 0 else 'falling'} {at:.2f} ps"
        for (phase, polarity), at in sorted(centres.items(), key=lambda item: (item[0][0], -item[0][1]))),
        file=sys.stderr)
    measured, centres = measure_residual(header, netlist, folder, start, code, centres)
    farthest = max(abs(measured[("residual", 0, phase)]["rising" if polarity > 0 else "falling"] - at)
                   for (phase, polarity), at in centres.items())
    print(f"skew: residual flips within {farthest:.2f} ps of their centres", file=sys.stderr)
    return sm.skew_ps(measured, "residual", 0)


def measure_raw(columns, schedule):
    """Instants, both raw skews, the trim table and half A's summing-node edge."""
    readings = sm.read_points(schedule.samples, columns, LATENCY_PS)
    found = sm.instants(readings)
    trim = sm.trim_delays(columns["time"], columns["cka"], columns["ckb"], schedule.trim_windows)
    first = min(point.edge for point in schedule.samples) - PERIOD_PS
    last = max(point.edge for point in schedule.samples if point.swap == 0) + PERIOD_PS
    edge = sm.summing_edge(columns["time"], columns["sum_a"], first, last)
    return found, trim, edge


# model settings of the calibration run
CALIBRATION_PPM = 200.0
CALIBRATION_RJ_PS = 0.3
PULSE_STEP_PS = 2.0


def calibration_params(found, trim, edge, seed):
    """Params file of the model for the calibrate case, from this run's transistor figures.

    The model sees ideal 1100 edges with the slope and swing measured at half A's summing node.
    The taps stay at zero during calibration, so their tables are zero here.
    """
    direct = sm.skew_ps(found, "raw", 0)
    swapped = sm.skew_ps(found, "raw", 1)
    half_bound = (direct - swapped) / 2
    amplitude, slope = edge
    rise = 2 * amplitude / slope
    span = np.arange(0.0, sm.HALF_PS + rise + 2 * PULSE_STEP_PS, PULSE_STEP_PS)
    pulse = amplitude * (np.clip(span / rise, 0, 1) - np.clip((span - sm.HALF_PS) / rise, 0, 1))

    def offset_mv(latch):
        """A latch's offset over both swap states, in which its hysteresis shows with opposite signs."""
        keys = [(swap, phase) for swap in (0, 1) for phase in (0, 180) if sm.sampler(swap, phase) == latch]
        flips = [found[("raw",) + key] for key in keys]
        return slope * sum(flip["rising"] - flip["falling"] for flip in flips) / (2 * len(flips))

    lines = ["# skew bench: the model's calibrate case on this run's raw skews and trim table"]
    lines += ["pulse_step_ps %g" % PULSE_STEP_PS, "pulse_start_ps 0", "cursor_ps %.3f" % ((rise + sm.HALF_PS) / 2)]
    lines += ["pulse_ctle%d_mv %s" % (code, " ".join("%.4f" % v for v in pulse)) for code in range(8)]
    lines += ["tap1_mv " + " ".join(["0"] * 64), "tap1_previous_mv " + " ".join(["0"] * 64),
              "tap2_mv " + " ".join(["0"] * 32), "tap2_previous_mv " + " ".join(["0"] * 32)]
    lines += ["dlev_mv " + " ".join("%.3f" % (1.2 * amplitude * code / 63) for code in range(64))]
    lines += ["trim_ps " + " ".join("%.4f" % value for value in trim)]
    lines += ["ppm_1100 %g" % CALIBRATION_PPM, "ppm_prbs 0", "far_end_phase_ps 0",
              "rj_ps %g" % CALIBRATION_RJ_PS, "noise_mv 0"]
    lines += ["offset_a_mv %.4f" % offset_mv("a"), "offset_b_mv %.4f" % offset_mv("b"), "offset_err_mv 0"]
    # By clock phase, the swap moves only what belongs to one half.
    lines += ["aperture_a_ps %.4f" % (-half_bound / 2), "aperture_b_ps %.4f" % (half_bound / 2),
              "clock_skew_ps %.4f" % ((direct + swapped) / 2 - trim[RESET_CODE])]
    lines += ["divider_start_ps 1000", "training_deadline_us 0", "seed %d" % seed]
    return "\n".join(lines) + "\n"


MODEL = ROOT / "build" / "model" / "Vtb_top"
MODEL_SOURCES = ["tb/*.sv", "rtl/*.sv", "model/*.sv"]


def calibration_result(text):
    """Trim code and first estimate from the calibrate case's output; a failed calibration raises."""
    values = {}
    for name in ("trim", "cal_done", "failed", "estimate_ps"):
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(found) != 1:
            raise SkewError(f"the calibrate case printed {name} {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise SkewError(f"the calibrate case printed {name} = {found[0]}") from None
    if values["failed"] != 0 or values["cal_done"] != 1:
        raise SkewError("the logic's calibration did not finish on the model")
    code = int(values["trim"])
    if code != values["trim"] or not 0 <= code <= 15:
        raise SkewError(f"the calibrate case ended on trim {values['trim']:g}")
    return code, values["estimate_ps"]


def calibrate(params_path, log_path, model=MODEL, sources=None):
    """Run the logic on the model from reset through calibration, with this run's params file."""
    if not model.exists():
        raise SkewError(f"{model} is missing; build it with make model")
    sources = [path for pattern in MODEL_SOURCES for path in ROOT.glob(pattern)] if sources is None else sources
    for source in sources:
        if source.stat().st_mtime > model.stat().st_mtime:
            raise SkewError(f"{model} is older than {source}; run make model")
    with open(log_path, "w") as log:
        done = subprocess.run([str(model), f"+params={params_path}", "+case=calibrate"], stdout=log,
                              stderr=subprocess.STDOUT, cwd=params_path.parent)
    text = Path(log_path).read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^%(Error|Fatal)", text):
        raise SkewError(f"the model's calibrate case failed; see {log_path}")
    try:
        return calibration_result(text)
    except SkewError as error:
        raise SkewError(f"{error}; see {log_path}") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trim", type=int, choices=range(16), metavar="CODE",
                        help="measure the residual at this code instead of the model's, for design work")
    parser.add_argument("--write-nodesets", action="store_true",
                        help=f"write {NODESETS.relative_to(ROOT)} from this corner's operating point and stop")
    args = parser.parse_args()
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    except (KeyError, ValueError) as error:
        print(f"skew: {error} in the environment", file=sys.stderr)
        return 2

    try:
        try:
            print(f"skew: {spicefiles.instance_count(netlist, DRAWN_SCHEMATIC, DRAWN_CELL)}", file=sys.stderr)
        except spicefiles.SpiceError as error:
            raise SkewError(str(error)) from None
        if args.write_nodesets:
            print(f"skew: {write_nodesets(header, netlist, folder)} node sets written to {NODESETS}", file=sys.stderr)
            return 0

        held = nominal_start(header, netlist, folder)
        centres = ladder_centres(header, netlist, folder, held)
        solution = initial_solution(folder / "skew_centre.log")
        start = with_node_sets(held, solution)
        print("skew: raw ladders centred on " + ", ".join(
            f"swap {'on' if swap else 'off'} {phase} {'rising' if polarity > 0 else 'falling'} {at:.2f} ps"
            for (swap, phase, polarity), at in centres.items()), file=sys.stderr)
        (found, trim, edge), centres = raw_flips(header, netlist, folder, start, centres)
        farthest = max(abs(found[("raw", swap, phase)]["rising" if polarity > 0 else "falling"] - at)
                       for (swap, phase, polarity), at in centres.items())
        print(f"skew: raw flips within {farthest:.2f} ps of their centres", file=sys.stderr)
        direct, swapped = sm.skew_ps(found, "raw", 0), sm.skew_ps(found, "raw", 1)
        print(f"raw_skew_direct_ps = {direct:.3f}")
        print(f"raw_skew_swapped_ps = {swapped:.3f}")
        print(f"trim_span_ps = {trim[15] - trim[0]:.3f}")
        print(f"summing_slope_mv_per_ps = {edge[1]:.2f}")

        if args.trim is None:
            params = folder / "skew_calibrate.params"
            params.write_text(calibration_params(found, trim, edge, seed))
            code, estimate = calibrate(params, folder / "skew_calibrate.log")
            print(f"estimate_ps = {estimate:.3f}")
        else:
            code = args.trim
            print(f"skew: residual at trim code {code} as asked, not from the model", file=sys.stderr)
        print(f"trim_code = {code}")

        residual = residual_skew(header, netlist, folder, found, trim, code, solution)
    except (SkewError, sm.MeasureError, blocksim.BlockError) as error:
        print(f"skew: {error}", file=sys.stderr)
        return 1

    print(f"residual_signed_ps = {residual:.3f}")
    print(f"residual_ps = {abs(residual):.3f}")
    return 0


if __name__ == "__main__":
    # every exit prints the CPU figure, a failed run too
    try:
        status = main()
    finally:
        print(f"cpu_s = {own_cpu_s():.1f}", flush=True)
    sys.exit(status)
