#!/usr/bin/env python3
"""Block simulations at one corner that give the real-number model its tables."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "channel" / "channel.sp"
FAR_END = ROOT / "channel" / "far_end.sp"
LANE_LEVEL = ROOT / "lane" / "rx_lane.sp"

UI_PS = 100.0
CLOCK_PS = 200.0
IREF_A = 100e-6
# far end as in the lane bench: 0.4 V a side into the channel, linear 50 ps ramps (30 ps 20 to 80%)
DATA_SWING_V = 0.4
EDGE_PS = 50.0
PAD_CM_OF_VCC = 0.725
CLOCK_AMPLITUDE_V = 0.3
CLOCK_CM_BELOW_VCC = 0.65
# static clock with the masters transparent, at clkswap's output levels
CLOCK_HIGH_BELOW_VCC = 0.05
CLOCK_LOW_BELOW_VCC = 0.35

CTLE_CODES = 8
DLEV_CODES = 64
PULSE_STEP_PS = 5.0
# Ages of the pulse tables from the far-end launch. The channel's own delay comes first, so each
# code's step is launched while the previous code is still on the summing node.
PULSE_START_PS = 600.0
PULSE_END_PS = 3600.0
PULSE_WINDOW_PS = 1000.0
FIRST_LAUNCH_PS = 100.0
# a code takes over this long after its own step's launch, before the step arrives
CODE_CHANGE_PS = 500.0
# Codes 0 to 6 are seen only to this age, and beyond it they share code 7's slow tail, which no
# longer depends on the code once the emitter capacitors (about 150 ps) have settled.
SHORT_END_PS = CODE_CHANGE_PS + PULSE_WINDOW_PS
TAIL_BLEND_PS = 150.0
TAIL_PASSES = 10
CHANNEL_DELAY_PS = 700.0
THRESHOLD_CTLE = 4
RAMP_PS = 700.0
# The DAC leaves code 0 early and then only turns bits on, because from code 0, or with a bit
# turning off, it takes more than 300 ps to settle. A bit turning on takes about 100 ps at tt
# and over 300 ps at ss_hot. Code 0 is read in the operating point, before the first step arrives.
DLEV_SETTINGS = [16, 48, 63]
DLEV_DWELL_PS = 500.0
DLEV_ZERO_READ_PS = 600.0
DLEV_FIRST_PS = 1000.0
DLEV_SETTLED_MV = 2.0
# With 10 ps the ff_cold pulse deck stopped 87 ps in, with a timestep too small in the CTLE input
# pair, after the dfe_half headroom change, and 8 ps ran through at all four corners.
PULSE_MAX_STEP_PS = 8.0
# With the cascoded CTLE tails the operating point turned NaN in the HBT self-heating at every
# corner, so both decks start from the node sets of tb_ctle. An 80 ns transient operating point,
# as in the lane, left the pulse deck at 9 mA of vcc against 21 mA. The pulse deck also damps the
# trapezoidal rule as the lane does, against ringing in the channel's LC ladders.
TRAPEZOIDAL_XMU = 0.49

CLOCK_SETTLE_PS = 1200.0
# the tap DACs are binary-weighted current steering, linear within 1% between these settings at tt
TAP_SETTINGS = [(0, 0), (48, 24)]
TAP_WINDOW_PS = 1600.0
TAP_PATTERN = [1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 1, 0, 0, 1, 0, 1]
TRIM_CODES = 16
TRIM_DWELL_PERIODS = 2
TRIM_MSB_EXTRA_PERIODS = 3
# summing-node crossings of the ladder, from cka's rising crossing
LADDER_FIRST_PS = -30.0
LADDER_STEP_PS = 2.5
LADDER_COUNT = 24
# Data and clock path delays from the bench sources and half A's instant after cka, as measured
# at tt. The ladder and the tap pattern are placed with them, and the ladder spans +-30 ps.
DATA_DELAY_GUESS_PS = 29.0
CLOCK_DELAY_GUESS_PS = 29.0
SAMPLE_GUESS_PS = 0.0
CLOCK_PHASE_DEG = 0.0
CLOCK_MAX_STEP_PS = 4.0

ERROR_PATTERN = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|"
                           r"Timestep too small|no such command|Unable to open|Undefined parameter|"
                           r"Too (few|many) parameters for subcircuit|unknown subckt", re.M)

BIAS_PORTS = ("ib_ctle ib_dfea ib_dfeb ib_erra ib_errb ib_clkbuf ib_clkswap ib_diva ib_divb ib_dmxa ib_dmxb "
              "ib_dmxe ib_cvt0 ib_cvt1 ib_cvt2 ib_cvt3 ib_cvt4 ib_cvt5 ib_cvt6 ib_cvt7 ib_cvt8 ib_cvt9 ib_cvt10")


class BlockError(Exception):
    pass


def bits_of(code, width):
    return [(code >> bit) & 1 for bit in reversed(range(width))]


def code_pwl(name, width, schedule, edge_ps=20.0):
    """One PWL source a pin, MSB first, from [(time_ps, code)] with the first entry at 0."""
    lines = []
    for position, bit in enumerate(reversed(range(width))):
        level = None
        points = []
        for time, code in schedule:
            value = (code >> bit) & 1
            if level is None:
                points.append((0.0, value))
            elif value != level:
                points += [(time, level), (time + edge_ps, value)]
            level = value
        text = " ".join(f"{t:g}p {{vdd*{v}}}" for t, v in points)
        lines.append(f"v{name}{bit} {name}{bit} 0 pwl({text})")
    return lines


def static_codes(name, width, code):
    return [f"v{name}{bit} {name}{bit} 0 {{vdd*{value}}}"
            for bit, value in zip(reversed(range(width)), bits_of(code, width))]


def data_pwl(edges, first_level):
    """PWL points of the positive side from [(launch_ps, level)], levels in units of DATA_SWING_V."""
    points = [(0.0, first_level * DATA_SWING_V)]
    level = first_level
    for launch, target in edges:
        if target != level:
            points += [(launch, level * DATA_SWING_V), (launch + EDGE_PS, target * DATA_SWING_V)]
            level = target
    return points


def pwl_text(points, sign=1.0):
    return " ".join(f"{t:g}p {sign * v:g}" for t, v in points)


def supplies_and_bias():
    return ["* supplies and bias", "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "viref irefsupply 0 {vdd}",
            f"iiref irefsupply iref {IREF_A:g}", f"xbias iref {BIAS_PORTS} vdd 0 rx_bias", ""]


def far_end_lines(points):
    return ["* far end", f"vdatacm datacm 0 {{{PAD_CM_OF_VCC:g}*vcc}}",
            f"vsrcp srcp datacm pwl({pwl_text(points)})",
            f"vsrcn srcn datacm pwl({pwl_text(points, -1.0)})"]


def summers(clock_a, clock_b):
    """The CTLE into rx_halves, the lane's two halves with their latches, dummies and wires, and the HBT 1:4 inputs."""
    tap1 = " ".join(f"tap1_{bit}" for bit in reversed(range(6)))
    tap2 = " ".join(f"tap2_{bit}" for bit in reversed(range(5)))
    dlev = " ".join(f"dlev{bit}" for bit in reversed(range(6)))
    return [
        "* ctle and both halves as in rx_lane",
        "xctle padp padn ctle_p ctle_n ctle2 ctle1 ctle0 ib_ctle vcc vdd 0 ctle",
        f"xhalves ctle_p ctle_n {clock_a} {clock_b} qa_p qa_n qb_p qb_n sum_ap sum_an err_p err_n {tap1} {tap2}",
        f"+ {dlev} ib_dfea ib_dfeb ib_erra ib_errb ib_divb vcc vdd 0 rx_halves",
        "xdmxa qa_p qa_n ib_dmxa vcc 0 hbt_demux14_load",
        "xdmxb qb_p qb_n ib_dmxb vcc 0 hbt_demux14_load",
        "xdmxe err_p err_n ib_dmxe vcc 0 hbt_demux14_load", ""]


def start_cards(deck=ROOT / "bench" / "tb_ctle.sp"):
    """Node sets of tb_ctle on the thermal nodes and bias lines, renamed to this bench's instances."""
    try:
        cards = [line.strip() for line in deck.read_text().splitlines() if line.startswith(".nodeset")]
    except OSError as error:
        raise BlockError(f"cannot read the node sets: {error}") from None
    renamed = []
    for card in cards:
        node = card[card.index("v(") + 2:card.index(")")]
        if node == "ib_spare":
            continue
        node = {"ib": "ib_ctle"}.get(node, node).replace("xdfe_a.", "xhalves.xdfea.").replace("xdfe_b.", "xhalves.xdfeb.")
        renamed.append(f".nodeset v({node}){card[card.index(')') + 1:]}")
    if not any(".t)" in card for card in renamed):
        raise BlockError(f"{deck} holds no node set on a thermal node")
    return ["* start for the operating point"] + renamed + [""]


def control(stop_ps, max_step_ps, saves, lets, vectors, data_name, options="option klu"):
    # KLU runs the pulse deck, with the channel's long ladder, in a fifth of the time of the
    # default solver, and both decks give the same tables within 0.1 mV and 0.01 ps at tt.
    return start_cards() + [".control", "set num_threads=1", options, "save " + " ".join(saves),
            f"tran 1p {stop_ps:g}p 0 {max_step_ps:g}p"] + [f"let {text}" for text in lets] + [
            "set wr_singlescale", "set wr_vecnames", f"wrdata {data_name} " + " ".join(vectors), ".endc", ".end"]


# pulse responses and threshold table

def pulse_schedule():
    """Far-end points, CTLE and dlev schedules and the measurement times of the pulse deck.

    The operating point sees the far end at its middle level, so the channel's coupling
    capacitors hold no charge and the summing node starts settled. One step follows a CTLE code,
    then a ramp from the low to the high level gives the error latch's preamplifier transfer, and
    the binary dlev settings are read at the high level, near the thresholds that matter.
    """
    points = [(0.0, 0.0)]
    codes = [(0.0, 0)]
    steps = []
    level = 0
    for code in range(CTLE_CODES):
        launch = FIRST_LAUNCH_PS + code * PULSE_WINDOW_PS
        if code:
            codes.append((launch + CODE_CHANGE_PS, code))
        target = 1 if level <= 0 else -1
        points += [(launch, level * DATA_SWING_V), (launch + EDGE_PS, target * DATA_SWING_V)]
        steps.append((code, launch, target - level))
        level = target
    last = steps[-1][1]

    ramp_launch = last + PULSE_END_PS - CHANNEL_DELAY_PS + 100.0
    codes.append((ramp_launch, THRESHOLD_CTLE))
    points += [(ramp_launch, level * DATA_SWING_V), (ramp_launch + RAMP_PS, -level * DATA_SWING_V)]
    dlev_start = ramp_launch + RAMP_PS + CHANNEL_DELAY_PS + 300.0
    ramp = (ramp_launch + CHANNEL_DELAY_PS + 200.0, dlev_start)
    dlev = [(0.0, 0), (DLEV_FIRST_PS, DLEV_SETTINGS[0])]
    dlev += [(dlev_start + k * DLEV_DWELL_PS, code) for k, code in enumerate(DLEV_SETTINGS) if k]
    dlev_reads = [dlev_start + k * DLEV_DWELL_PS - 5.0 for k in range(1, len(DLEV_SETTINGS) + 1)]
    stop = dlev_start + len(DLEV_SETTINGS) * DLEV_DWELL_PS
    return {"points": points, "ramp": ramp, "rising": level < 0, "dlev": dlev, "dlev_reads": dlev_reads,
            "codes": codes, "steps": steps, "stop": stop}


def pulse_deck(header, netlist):
    timing = pulse_schedule()
    lines = ["* khuskewrx block simulation: pulse response of every CTLE code and the error threshold",
             f".include {header}", f".include {netlist}", f".include {LANE_LEVEL}", f".include {CHANNEL}", ""]
    lines += supplies_and_bias()
    lines += far_end_lines(timing["points"])
    lines += ["xchannel srcp srcn padp padn 0 channel", "xterm padp padn vcc 0 rx_term", ""]
    lines += ["* static clocks, masters transparent",
              f"vckl ckl 0 {{vcc-{CLOCK_LOW_BELOW_VCC:g}}}", f"vckh ckh 0 {{vcc-{CLOCK_HIGH_BELOW_VCC:g}}}",
              "rcka_p ckl cka_p 150", "rcka_n ckh cka_n 150", "rckb_p ckl ckb_p 150", "rckb_n ckh ckb_n 150",
              "xdiv cka_p cka_n ib_diva vcc vdd 0 cml_div_load", ""]
    lines += ["* codes"] + code_pwl("ctle", 3, timing["codes"]) + static_codes("tap1_", 6, 0)
    lines += static_codes("tap2_", 5, 0) + code_pwl("dlev", 6, timing["dlev"]) + [""]
    lines += summers("cka_p cka_n", "ckb_p ckb_n")
    saves = ["sum_ap", "sum_an", "xhalves.xerr.pre_p", "xhalves.xerr.pre_n"]
    lets = ["sum_a = v(sum_ap) - v(sum_an)", "pre = v(xhalves.xerr.pre_p) - v(xhalves.xerr.pre_n)"]
    lines += control(timing["stop"], PULSE_MAX_STEP_PS, saves, lets, ["sum_a", "pre"], "pulse.data",
                     f"option klu xmu={TRAPEZOIDAL_XMU:g}")
    return "\n".join(lines) + "\n", timing


def pulse_responses(columns, steps):
    """Pulse response of each code in mV for a bit of +1 against -1, ages PULSE_START_PS to PULSE_END_PS.

    The summing node holds every earlier step as well, so each code's window is cleared of them
    by superposition: an earlier step counts with its own measured response up to SHORT_END_PS
    and with the last code's tail beyond. The tail comes from the last window, which is cleared
    the same way, so a few passes settle it.
    """
    time, summing = columns["time"], columns["sum_a"] * 1e3
    first_launch = steps[0][1]
    before = (time < first_launch + CHANNEL_DELAY_PS - 100.0) & (time > first_launch)
    if np.count_nonzero(before) < 2:
        raise BlockError("no settled summing node before the first step arrives")
    baseline = np.mean(summing[before])
    ages = np.arange(0.0, PULSE_END_PS + PULSE_STEP_PS / 2, PULSE_STEP_PS)
    if time[-1] < steps[-1][1] + PULSE_END_PS:
        raise BlockError("the pulse deck stopped before the last code's tail")
    seen = {code: np.interp(launch + ages, time, summing) - baseline for code, launch, _ in steps}
    late = ages > SHORT_END_PS
    tail = np.zeros_like(ages)
    for _ in range(TAIL_PASSES):
        responses = {}
        for code, launch, size in steps:
            residual = seen[code].copy()
            for earlier, earlier_launch, earlier_size in steps[:code]:
                shifted = ages + launch - earlier_launch
                residual -= earlier_size * np.interp(shifted, ages, responses[earlier])
            step = residual / size
            step[ages < CODE_CHANGE_PS] = 0.0
            if code < CTLE_CODES - 1:
                join = np.searchsorted(ages, SHORT_END_PS)
                gap = step[join] - tail[join]
                step[late] = tail[late] + gap * np.exp(-(ages[late] - ages[join]) / TAIL_BLEND_PS)
            responses[code] = step
        tail = responses[CTLE_CODES - 1]

    shift = int(round(UI_PS / PULSE_STEP_PS))
    keep = ages >= PULSE_START_PS
    pulses = {}
    for code, step in responses.items():
        pulse = step - np.concatenate([np.zeros(shift), step[:-shift]])
        pulses[code] = pulse[keep]
    return pulses


def threshold_table(columns, timing):
    """Summing-node level at which the error latch flips, for every dlev code, in mV.

    The ramp runs at the first setting, so the preamplifier output crosses zero at that setting's
    threshold. Every other setting's threshold current is the drop it causes against the ramp's
    transfer at a held level (code 0's in the operating point), and the latch flips where the
    preamplifier output crosses zero. The codes between the settings are linear.
    """
    time, summing, pre = columns["time"], columns["sum_a"] * 1e3, columns["pre"] * 1e3
    start, stop = timing["ramp"]
    ramp = (time >= start) & (time <= stop)
    if np.count_nonzero(ramp) < 10:
        raise BlockError("too few points on the threshold ramp")
    order = np.argsort(summing[ramp])
    ramp_sum, ramp_pre = summing[ramp][order], pre[ramp][order]
    if np.any(np.diff(ramp_pre) < -1.0) or ramp_pre[0] > 0.0 or ramp_pre[-1] < 0.0:
        raise BlockError("the error latch preamplifier is not monotonic on the ramp, or the ramp misses its zero")
    top = ramp_sum > ramp_sum[-1] - 40.0
    slope = np.polyfit(ramp_sum[top], ramp_pre[top], 1)[0]

    def transfer(level):
        if level <= ramp_sum[-1]:
            return float(np.interp(level, ramp_sum, ramp_pre))
        return float(ramp_pre[-1] + (level - ramp_sum[-1]) * slope)

    def level_at(value):
        if value < ramp_pre[0]:
            raise BlockError(f"a threshold lies below the ramp ({value:.1f} mV against {ramp_pre[0]:.1f} mV)")
        if value <= ramp_pre[-1]:
            return float(np.interp(value, ramp_pre, ramp_sum))
        return float(ramp_sum[-1] + (value - ramp_pre[-1]) / slope)

    def drop_at(read):
        return transfer(np.interp(read, time, summing)) - np.interp(read, time, pre)

    codes = [0]
    thresholds = [level_at(drop_at(DLEV_ZERO_READ_PS))]
    for code, read in zip(DLEV_SETTINGS, timing["dlev_reads"]):
        drop, earlier = drop_at(read), drop_at(read - 150.0)
        if abs(drop - earlier) > DLEV_SETTLED_MV:
            raise BlockError(f"the threshold at dlev code {code} has not settled ({earlier:.1f} to {drop:.1f} mV)")
        codes.append(code)
        thresholds.append(level_at(drop))
    return np.interp(np.arange(DLEV_CODES), codes, thresholds)


# clocks, sampling instant, trim and taps

def clock_source_zero_ps(period_index):
    """Rising zero crossings of the bench clock source."""
    return (period_index - CLOCK_PHASE_DEG / 360.0) * CLOCK_PS


def clock_schedule():
    first_period = int(np.ceil(CLOCK_SETTLE_PS / CLOCK_PS))
    taps = []
    tap_periods = int(TAP_WINDOW_PS / CLOCK_PS)
    period = first_period
    for tap1, tap2 in TAP_SETTINGS:
        taps.append((period, tap1, tap2))
        period += tap_periods
    ladder_start = period
    # Gray order, so that each change switches one DAC bit. A carry from 7 to 8 in binary order
    # left code 8 reading 0.9 ps short after two periods, and the MSB turning on alone still
    # left code 12 a picosecond short, so that code is held longer.
    order = [index ^ (index >> 1) for index in range(TRIM_CODES)]
    trims = []
    period = ladder_start
    for index, code in enumerate(order):
        dwell = TRIM_DWELL_PERIODS + (TRIM_MSB_EXTRA_PERIODS if index and (code ^ order[index - 1]) == 8 else 0)
        trims.append((period, code, dwell))
        period += dwell
    stop_period = max(ladder_start + LADDER_COUNT, period)
    return taps, tap_periods, ladder_start, trims, stop_period


def ladder_offsets():
    return [LADDER_FIRST_PS + LADDER_STEP_PS * k for k in range(LADDER_COUNT)]


def clock_deck(header, netlist):
    taps, tap_periods, ladder_start, trims, stop_period = clock_schedule()

    # taps: the pattern repeats every 16 bits, launched half a bit ahead of half A's instants
    edges = []
    first_bit_ps = (clock_source_zero_ps(taps[0][0]) + CLOCK_DELAY_GUESS_PS + SAMPLE_GUESS_PS
                    - DATA_DELAY_GUESS_PS - UI_PS / 2)
    bit_count = int(len(TAP_SETTINGS) * TAP_WINDOW_PS / UI_PS)
    for n in range(bit_count):
        edges.append((first_bit_ps + n * UI_PS, 1 if TAP_PATTERN[n % len(TAP_PATTERN)] else -1))
    level = edges[-1][1]

    # ladder: one data edge a period at a stepped offset from cka's rising crossing
    for k, offset in enumerate(ladder_offsets()):
        cka = clock_source_zero_ps(ladder_start + k) + CLOCK_DELAY_GUESS_PS
        level = -level
        edges.append((cka + offset - DATA_DELAY_GUESS_PS, level))
    stop = clock_source_zero_ps(stop_period) + CLOCK_DELAY_GUESS_PS + CLOCK_PS

    tap_schedule1 = [(0.0, 0)] + [(clock_source_zero_ps(p) - 100.0, t1) for p, t1, _ in taps[1:]]
    tap_schedule1.append((clock_source_zero_ps(ladder_start) - 100.0, 0))
    tap_schedule2 = [(0.0, 0)] + [(clock_source_zero_ps(p) - 100.0, t2) for p, _, t2 in taps[1:]]
    tap_schedule2.append((clock_source_zero_ps(ladder_start) - 100.0, 0))
    trim_schedule = [(0.0, 8)] + [(clock_source_zero_ps(p) - 50.0, code) for p, code, _ in trims]

    lines = ["* khuskewrx block simulation: clocks, sampling instant, trim and tap weights",
             f".include {header}", f".include {netlist}", f".include {LANE_LEVEL}", f".include {FAR_END}", ""]
    lines += supplies_and_bias()
    lines += far_end_lines(data_pwl(edges, 0))
    lines += ["xfar srcp srcn padp padn 0 far_end", "xterm padp padn vcc 0 rx_term", ""]
    lines += ["* 5 GHz clock, 50 ohm a side, AC-coupled", f"vclockcm clockcm 0 {{vcc-{CLOCK_CM_BELOW_VCC:g}}}"]
    for side, phase in (("p", CLOCK_PHASE_DEG), ("n", CLOCK_PHASE_DEG + 180.0)):
        lines += [f"vck{side} cksrc{side} clockcm sin(0 {CLOCK_AMPLITUDE_V:g} 5g 0 0 {phase:g})",
                  f"rck{side} cksrc{side} ckr{side} 50", f"cck{side} ckr{side} ckin{side} 10p"]
    lines += ["xclkbuf ckinp ckinn cke_p cke_n cko_p cko_n trim3 trim2 trim1 trim0 ib_clkbuf vcc vdd 0 clkbuf",
              "xclkswap cke_p cke_n cko_p cko_n swap cka_p cka_n ckb_p ckb_n ib_clkswap vcc vdd 0 clkswap",
              "cw_ckinp ckinp 0 20f", "cw_ckinn ckinn 0 20f", "cw_cke_p cke_p 0 10f", "cw_cke_n cke_n 0 10f",
              "cw_cko_p cko_p 0 10f", "cw_cko_n cko_n 0 10f", ""]
    # The divider on cka is its clock input stage too, the copy that loads ckb in the lane, because
    # the 60 transistors behind it load cka no further and would double the run time.
    lines += ["* divider clock input", "xdiv cka_p cka_n ib_diva vcc vdd 0 cml_div_load", ""]
    lines += ["* codes", "vswap swap 0 0"] + static_codes("ctle", 3, THRESHOLD_CTLE)
    lines += code_pwl("tap1_", 6, tap_schedule1) + code_pwl("tap2_", 5, tap_schedule2)
    lines += static_codes("dlev", 6, 32) + code_pwl("trim", 4, trim_schedule) + [""]
    lines += summers("cka_p cka_n", "ckb_p ckb_n")
    saves = ["sum_ap", "sum_an", "cka_p", "cka_n", "ckb_p", "ckb_n", "qa_p", "qa_n", "qb_p", "qb_n"]
    lets = ["sum_a = v(sum_ap) - v(sum_an)", "cka = v(cka_p) - v(cka_n)", "ckb = v(ckb_p) - v(ckb_n)",
            "qa = v(qa_p) - v(qa_n)", "qb = v(qb_p) - v(qb_n)"]
    lines += control(stop, CLOCK_MAX_STEP_PS, saves, lets, ["sum_a", "cka", "ckb", "qa", "qb"], "clock.data")
    timing = {"taps": taps, "tap_periods": tap_periods, "ladder_start": ladder_start, "trims": trims,
              "stop": stop}
    return "\n".join(lines) + "\n", timing


def crossings(time, value, rising):
    above = value > 0.0
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def nearest_after(times, start):
    later = times[times >= start]
    if later.size == 0:
        raise BlockError(f"no crossing after {start:.0f} ps")
    return later[0]


def sampling_instant(columns, timing):
    """Half A's effective sampling instant after cka's rising crossing, for rising and falling edges."""
    time = columns["time"]
    cka_edges = crossings(time, columns["cka"], True)
    sum_rising = crossings(time, columns["sum_a"], True)
    sum_falling = crossings(time, columns["sum_a"], False)
    trials = {True: [], False: []}
    for k in range(LADDER_COUNT):
        period = timing["ladder_start"] + k
        cka = nearest_after(cka_edges, clock_source_zero_ps(period) + CLOCK_DELAY_GUESS_PS - CLOCK_PS / 2)
        window = [cka - CLOCK_PS / 2, cka + CLOCK_PS / 2]
        found = None
        for rising, edges in ((True, sum_rising), (False, sum_falling)):
            inside = edges[(edges > window[0]) & (edges < window[1])]
            if inside.size == 1:
                found = (rising, inside[0])
        if found is None:
            raise BlockError(f"ladder period {k}: no single summing-node crossing near cka")
        rising, crossing = found
        decided = np.interp(cka + CLOCK_PS - 5.0, time, columns["qa"]) > 0.0
        trials[rising].append((crossing - cka, decided == rising))
    instants = {}
    for rising, rows in trials.items():
        rows.sort()
        offsets = np.array([offset for offset, _ in rows])
        early = np.array([new for _, new in rows])
        if early.all() or not early.any():
            raise BlockError("the ladder does not bracket half A's sampling instant "
                             f"({'rising' if rising else 'falling'} edges from {offsets[0]:.1f} to {offsets[-1]:.1f} ps)")
        # the cut that best separates the edges that came in time from those that came late
        best = None
        for cut in range(1, len(rows)):
            misses = np.count_nonzero(~early[:cut]) + np.count_nonzero(early[cut:])
            if best is None or misses < best[0]:
                best = (misses, (offsets[cut - 1] + offsets[cut]) / 2)
        instants[rising] = best[1]
    return instants


def clock_figures(columns, timing):
    """Trim table from the last period of each code, rising and falling crossings averaged, the
    delay of cka's rising crossing after the sine's, and cka's slope there in mV/ps."""
    time = columns["time"]
    edges = {(name, rising): crossings(time, columns[name], rising)
             for name in ("cka", "ckb") for rising in (True, False)}
    trim = np.full(TRIM_CODES, np.nan)
    for period, code, dwell in timing["trims"]:
        last = period + dwell - 1
        delays = []
        for rising in (True, False):
            start = clock_source_zero_ps(last) + CLOCK_DELAY_GUESS_PS - CLOCK_PS / 2 - (0.0 if rising else UI_PS)
            cka = nearest_after(edges[("cka", rising)], start)
            ckb = nearest_after(edges[("ckb", rising)], cka + 10.0)
            delays.append(ckb - cka - UI_PS)
        trim[code] = np.mean(delays)
    if np.any(np.isnan(trim)):
        raise BlockError("the trim sweep missed a code")
    cka_edges = edges[("cka", True)]
    reference = clock_source_zero_ps(timing["ladder_start"])
    cka = nearest_after(cka_edges, reference + CLOCK_DELAY_GUESS_PS - CLOCK_PS / 2)
    slope = np.gradient(columns["cka"], time)
    edge_rate = float(np.interp(cka, time, slope)) * 1e3
    return trim, cka - reference, edge_rate


def tap_weights(columns, timing, instant_ps):
    """Weights on d(n-1), d(n-3), d(n-2) and d(n-4) at half A's sampling instant, in mV, a setting each.

    Every setting sees the same repeating data, so the difference from the setting with both taps
    off holds only the taps. Decisions come from the flip-flop outputs themselves.
    """
    time = columns["time"]
    cka_edges = crossings(time, columns["cka"], True)
    samples = {}
    for period, tap1, tap2 in timing["taps"]:
        rows = []
        for k in range(2, timing["tap_periods"]):
            cka = nearest_after(cka_edges, clock_source_zero_ps(period + k) + CLOCK_DELAY_GUESS_PS - CLOCK_PS / 2)
            value = np.interp(cka + instant_ps, time, columns["sum_a"]) * 1e3

            def decision(name, at):
                return 1.0 if np.interp(at, time, columns[name]) > 0.0 else -1.0

            history = [decision("qb", cka - 5.0), decision("qa", cka - 5.0),
                       decision("qb", cka - CLOCK_PS - 5.0), decision("qa", cka - CLOCK_PS - 5.0)]
            rows.append((value, history))
        samples[(tap1, tap2)] = rows
    base = samples[TAP_SETTINGS[0]]
    weights = {}
    for setting in TAP_SETTINGS[1:]:
        difference = np.array([base[i][0] - row[0] for i, row in enumerate(samples[setting])])
        regressors = np.array([row[1] for row in samples[setting]])
        base_regressors = np.array([row[1] for row in base])
        if not np.array_equal(regressors, base_regressors):
            raise BlockError(f"decisions changed with taps {setting}, so the difference holds more than the taps")
        design = np.column_stack([regressors, np.ones(len(regressors))])
        if np.linalg.matrix_rank(design) < design.shape[1]:
            raise BlockError("the tap pattern does not separate the four decisions")
        solution = np.linalg.lstsq(design, difference, rcond=None)[0]
        weights[setting] = dict(zip(("tap1_mv", "tap2_mv", "tap1_previous_mv", "tap2_previous_mv"), solution[:4]))
    return weights


def tap_tables(weights):
    """Weights against every code, linear between the measured settings and through zero."""
    table = {}
    for name, size in (("tap1_mv", 64), ("tap1_previous_mv", 64), ("tap2_mv", 32), ("tap2_previous_mv", 32)):
        position = 0 if name.startswith("tap1") else 1
        codes = [0] + [setting[position] for setting in TAP_SETTINGS[1:]]
        values = [0.0] + [weights[setting][name] for setting in TAP_SETTINGS[1:]]
        slope = (values[-1] - values[-2]) / (codes[-1] - codes[-2]) if len(codes) > 1 else 0.0
        grid = np.arange(size)
        entries = np.interp(grid, codes, values)
        beyond = grid > codes[-1]
        entries[beyond] = values[-1] + slope * (grid[beyond] - codes[-1])
        table[name] = entries
    return table


# running

def run_ngspice(deck_text, folder, name):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = ERROR_PATTERN.search(text)
    if done.returncode != 0 or found:
        reason = text[found.start():].lstrip().split("\n", 1)[0].strip() if found else f"exit code {done.returncode}"
        raise BlockError(f"ngspice failed on {deck.name}: {reason}; see {log}")


def read_columns(path, names):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"cannot read {path}: {error}") from None
    if header != ["time"] + list(names) or rows.shape[1] != len(names) + 1:
        raise BlockError(f"{path} has columns {header}, expected time and {', '.join(names)}")
    if rows.shape[0] < 10 or not np.all(np.isfinite(rows)):
        raise BlockError(f"{path} holds too few or non-finite samples")
    time = rows[:, 0] * 1e12
    keep = np.append(np.diff(time) > 0, True)
    columns = {"time": time[keep]}
    for index, name in enumerate(names):
        columns[name] = rows[keep, index + 1]
    return columns


def simulate(header, netlist, folder):
    """Both decks at this corner; returns the tables and figures of the params file."""
    folder.mkdir(parents=True, exist_ok=True)
    deck, pulse_timing = pulse_deck(header, netlist)
    run_ngspice(deck, folder, "blocksim_pulse")
    columns = read_columns(folder / "pulse.data", ["sum_a", "pre"])
    pulses = pulse_responses(columns, pulse_timing["steps"])
    thresholds = threshold_table(columns, pulse_timing)

    deck, clock_timing = clock_deck(header, netlist)
    run_ngspice(deck, folder, "blocksim_clock")
    columns = read_columns(folder / "clock.data", ["sum_a", "cka", "ckb", "qa", "qb"])
    instants = sampling_instant(columns, clock_timing)
    sample_ps = (instants[True] + instants[False]) / 2
    trim, clock_delay, edge_rate = clock_figures(columns, clock_timing)
    weights = tap_weights(columns, clock_timing, sample_ps)

    tables = {"pulse_step_ps": PULSE_STEP_PS, "pulse_start_ps": PULSE_START_PS}
    for code in range(CTLE_CODES):
        tables[f"pulse_ctle{code}_mv"] = pulses[code]
    tables.update(tap_tables(weights))
    tables["dlev_mv"] = thresholds
    tables["trim_ps"] = trim
    figures = {"sample_ps": sample_ps, "sample_rising_ps": instants[True], "sample_falling_ps": instants[False],
               "clock_delay_ps": clock_delay, "clock_edge_mv_per_ps": edge_rate}
    return tables, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="params file to write (default: blocks.params in $SIGNOFF_DIR)")
    args = parser.parse_args()
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    except KeyError as error:
        print(f"blocksim: {error.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        tables, figures = simulate(header, netlist, folder)
    except BlockError as error:
        print(f"blocksim: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    for code in range(CTLE_CODES):
        pulse = tables[f"pulse_ctle{code}_mv"]
        print(f"ctle{code}_peak_mv = {pulse.max():.1f}")
        print(f"ctle{code}_peak_age_ps = {PULSE_START_PS + PULSE_STEP_PS * pulse.argmax():.0f}")
    print("cpu_s = %.1f" % resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)
    return 0


if __name__ == "__main__":
    sys.exit(main())
