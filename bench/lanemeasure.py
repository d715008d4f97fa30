"""Measurements of the whole-lane PRBS7 run: bit comparison, histories, eye height and energy."""

import math

import numpy as np

UI_PS = 100.0
OCTET_PS = 8 * UI_PS
WORD_PS = 32 * UI_PS
HISTORY_BITS = 7
ERROR_GUARD_MV = 20.0
# The error latch's slave holds its decision from about 40 ps after cka's rising crossing until
# the next one, so its output is read late in that window, 150 ps after the crossing.
ERROR_READ_PS = 150.0
# A regenerated decision swings about 240 mV a side, so a smaller output is not yet a decision.
ERROR_DECIDED_MV = 100.0
# Judged error samples needed of each expected value. A stuck e0 of either value then shows at
# least four mismatches, and a run with fewer cannot tell a working error path from a stuck one.
ERROR_JUDGED_MIN = 4

# Lane map, as measured on the transistor lane. The converter output of octet j holds
# bit 8 j + slot + D, where j counts d_a0's bit centres and D is the one alignment of the run.
# A CMOS 1:4 output holds bit 8 j + slot + D, where j counts the d_a0 transition nearest its
# own bit centre. The order inside an octet follows the demultiplexer's own wiring, so the
# table must be measured again whenever hbt_demux14, cml_div or cmos_demux14 change.
LANE_MAP = {
    "d_a0": -6,
    "d_a1": -4,
    "d_a2": -2,
    "d_a3": 0,
    "d_b0": -7,
    "d_b1": -5,
    "d_b2": -3,
    "d_b3": -1,
}
WORD_MAP = {
    "w0": -46,
    "w1": -38,
    "w2": -30,
    "w3": -22,
}
# e0 holds the error bit of the even data bit 8 j + slot + D
ERROR_SLOT = -6
HALF_A = ("d_a0", "d_a1", "d_a2", "d_a3")


class MeasureError(Exception):
    pass


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1), first bit the output of the first shift."""
    if not 0 < seed < 128:
        raise MeasureError(f"PRBS7 seed {seed} is not a nonzero 7-bit value")
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def read_columns(path, names):
    """Columns of an ngspice wrdata file (single scale, vector names on the first line), in ps for time."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(header) != len(names) + 1 or rows.shape[1] != len(names) + 1:
        raise MeasureError(f"{path} has columns {header}, expected time and {len(names)} vectors")
    if rows.shape[0] < 10 or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path} holds too few or non-finite samples")
    time = rows[:, 0] * 1e12
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError(f"{path} has a time axis that goes back")
    # ngspice's tiny steps at a breakpoint can print as one time; keep the last sample of each
    keep = np.append(step > 0, True)
    rows, time = rows[keep], time[keep]
    columns = {"time": time}
    for index, name in enumerate(names):
        columns[name] = rows[:, index + 1]
    return columns


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, by linear interpolation."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def bit_centres(time, value, level, period, start, stop, min_edges=4):
    """Bit centres of a stream from its own transitions, and their phase in [0, period).

    The transitions are folded onto one period and averaged on the circle, so one stray
    edge moves the phase little. A stream whose edges spread over more than a quarter
    period is not a clean stream of that rate, and the measurement fails.
    """
    window = (time >= start) & (time <= stop)
    edges = np.concatenate([crossings(time[window], value[window], level, True),
                            crossings(time[window], value[window], level, False)])
    if len(edges) < min_edges:
        raise MeasureError(f"only {len(edges)} transitions between {start:.0f} and {stop:.0f} ps")
    angle = 2 * math.pi * edges / period
    mean = np.mean(np.exp(1j * angle))
    edge_phase = (np.angle(mean) / (2 * math.pi) * period) % period
    spread = (edges - edge_phase + period / 2) % period - period / 2
    if np.max(np.abs(spread)) > period / 4:
        raise MeasureError(f"transitions spread by {np.max(np.abs(spread)):.0f} ps on a {period:.0f} ps grid")
    phase = (edge_phase + period / 2) % period
    first = math.ceil((start + period / 2 - phase) / period)
    last = math.floor((stop - period / 2 - phase) / period)
    if last < first:
        raise MeasureError("no whole bit between start and stop")
    return phase + period * np.arange(first, last + 1), phase


def sample_bits(time, value, level, instants):
    return (np.interp(instants, time, value) > level).astype(int)


def _octets(centres, anchor_phase):
    return np.rint((centres - anchor_phase) / OCTET_PS).astype(int)


def align_lane(streams, words, sent, t0, anchor_phase, max_latency_ui=127):
    """One alignment D for every stream of the lane.

    streams: {name: (centres_ps, bits)} of the converter outputs, words the same for the
    CMOS 1:4 outputs. Bit n left the source at t0 + n UI. D is searched over every latency
    from 0 to max_latency_ui of d_a0, and the D with the fewest errors is taken.
    Returns D and, for each stream, the bit indices and the sampled bits that were compared.
    """
    missing = [name for name in LANE_MAP if name not in streams] + [name for name in WORD_MAP if name not in words]
    if missing:
        raise MeasureError(f"streams missing: {missing}")
    indexed = {}
    for name, (centres, bits) in streams.items():
        indexed[name] = (8 * _octets(centres, anchor_phase) + LANE_MAP[name], np.asarray(bits))
    for name, (centres, bits) in words.items():
        indexed[name] = (8 * _octets(centres, anchor_phase + OCTET_PS / 2) + WORD_MAP[name], np.asarray(bits))
    sent = np.asarray(sent)

    # A word holds bits shifted in up to 4.4 ns before its capture, so the first word of a run can
    # carry bits from before the streams' window, while the CMOS 1:4 was still starting. Word bits
    # older than the oldest bit the streams compare are left out.
    first_stream_bit = min(int(np.min(indexed[name][0])) for name in LANE_MAP if len(indexed[name][0]))

    def kept(name, index, n):
        keep = (n >= 0) & (n < len(sent))
        if name in WORD_MAP:
            keep &= index >= first_stream_bit
        return keep

    # latency of d_a0 in UI is (anchor_phase - t0) / UI - D
    base = (anchor_phase - t0) / UI_PS
    best = None
    for latency in range(0, max_latency_ui):
        offset = int(math.floor(base - latency))
        errors = compared = 0
        for name, (index, bits) in indexed.items():
            n = index + offset
            keep = kept(name, index, n)
            errors += int(np.sum(sent[n[keep]] != bits[keep]))
            compared += int(np.sum(keep))
        if compared == 0:
            continue
        rate = errors / compared
        if best is None or rate < best[0]:
            best = (rate, offset)
    if best is None:
        raise MeasureError("no alignment leaves any bit to compare")
    offset = best[1]
    result = {}
    for name, (index, bits) in indexed.items():
        n = index + offset
        keep = kept(name, index, n)
        result[name] = (n[keep], bits[keep])
    return offset, result


def count_errors(aligned, sent):
    sent = np.asarray(sent)
    errors = sum(int(np.sum(sent[n] != bits)) for n, bits in aligned.values())
    distinct = set()
    for name, (n, _) in aligned.items():
        if name in LANE_MAP:
            distinct.update(int(k) for k in n)
    return errors, len(distinct)


def slot_report(streams, words, sent, offset, anchor_phase):
    """For each stream, the slot that would fit it best under the same D: a guide when the map is wrong."""
    sent = np.asarray(sent)
    found = {}
    for table, data, shift in ((LANE_MAP, streams, 0.0), (WORD_MAP, words, OCTET_PS / 2)):
        for name, (centres, bits) in data.items():
            base = 8 * _octets(centres, anchor_phase + shift) + offset
            scores = []
            for slot in range(-40, 16):
                n = base + slot
                keep = (n >= 0) & (n < len(sent))
                if np.any(keep):
                    scores.append((float(np.mean(sent[n[keep]] != np.asarray(bits)[keep])), slot))
            found[name] = min(scores)[1] if scores else None
    return found


def histories(bits_index, sent):
    """Distinct seven-bit histories ending at the given bits."""
    seen = set()
    for n in bits_index:
        if n >= HISTORY_BITS - 1:
            seen.add(tuple(sent[n - HISTORY_BITS + 1:n + 1]))
    return len(seen)


def sampling_instants(time, clock, start, stop):
    """Rising differential crossings of a clock pair, given as clock = v(p) - v(n)."""
    edges = crossings(time, clock, 0.0, True)
    return edges[(edges >= start) & (edges <= stop)]


def assign_instants(instants, time, summing, sent, parity, t0, max_latency_ui=127):
    """Bit index decided at each sampling instant of one half.

    Successive instants of a half decide every second bit. The first bit is taken as the
    one of the half's own parity, within the latency range, whose bits best agree with the
    sign of the summing node at the instants.
    """
    if len(instants) < 2:
        raise MeasureError("fewer than two sampling instants")
    gaps = np.diff(instants)
    if np.max(np.abs(gaps - 2 * UI_PS)) > 0.25 * UI_PS:
        raise MeasureError(f"sampling instants {np.min(gaps):.0f} to {np.max(gaps):.0f} ps apart, not 2 UI")
    sign = np.interp(instants, time, summing) > 0
    sent = np.asarray(sent)
    best = None
    for latency in range(0, max_latency_ui):
        first = int(math.floor((instants[0] - t0) / UI_PS)) - latency
        if (first - parity) % 2:
            continue
        n = first + 2 * np.arange(len(instants))
        keep = (n >= 0) & (n < len(sent))
        if np.sum(keep) < len(instants) // 2:
            continue
        agree = float(np.mean(sent[n[keep]] == sign[keep]))
        if best is None or agree > best[0]:
            best = (agree, first)
    if best is None:
        raise MeasureError("no bit assignment fits the sampling instants")
    return best[1] + 2 * np.arange(len(instants))


def eye_height_mv(instants, bit_index, time, summing, sent, wanted):
    """Inner eye height: lowest level sampled for a sent 1 less the highest for a sent 0, in mV."""
    sent = np.asarray(sent)
    wanted = set(int(n) for n in wanted)
    chosen = np.array([int(n) in wanted for n in bit_index], dtype=bool)
    if not np.any(chosen):
        raise MeasureError("no sampling instant falls on a compared bit")
    level = np.interp(instants[chosen], time, summing) * 1e3
    value = sent[bit_index[chosen]]
    if not np.any(value == 1) or not np.any(value == 0):
        raise MeasureError("the compared bits do not hold both a 1 and a 0")
    return float(np.min(level[value == 1]) - np.max(level[value == 0]))


def error_path_mismatches(e_centres, e_bits, anchor_phase, offset, crossings, instants, bit_index, time,
                          latch_output, summing):
    """Error bits against the error latch's own decision for their even bit.

    The decision is the latch output read ERROR_READ_PS after the cka crossing that took it, and
    an output under ERROR_DECIDED_MV is not judged. A decision of 1 where the summing node lies
    more than ERROR_GUARD_MV below zero, under every threshold code, also counts as a mismatch.
    Returns the mismatches and how many samples were judged that should read 0 and 1.
    """
    if len(crossings) < len(bit_index) or len(instants) != len(bit_index):
        raise MeasureError("fewer cka crossings than decided bits")
    n = 8 * _octets(e_centres, anchor_phase) + ERROR_SLOT + offset
    where = {int(k): i for i, k in enumerate(bit_index)}
    mismatches = 0
    judged = [0, 0]
    for k, bit in zip(n, e_bits):
        if int(k) not in where:
            continue
        i = where[int(k)]
        decision = float(np.interp(crossings[i] + ERROR_READ_PS, time, latch_output)) * 1e3
        if abs(decision) < ERROR_DECIDED_MV:
            continue
        expected = int(decision > 0)
        judged[expected] += 1
        mismatches += int(bit != expected)
        level = float(np.interp(instants[i], time, summing)) * 1e3
        mismatches += int(expected == 1 and level < -ERROR_GUARD_MV)
    return mismatches, judged[0], judged[1]


def supply_energy_j(time, supplies, start, stop):
    """Energy drawn from ideal supplies between start and stop (ps).

    supplies: list of (volts, branch current) as ngspice gives it, negative when the source
    delivers power.
    """
    if stop <= start:
        raise MeasureError("empty energy window")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    power = np.zeros_like(grid)
    for volts, current in supplies:
        power += -volts * np.interp(grid, time, current)
    energy = float(np.trapezoid(power, grid * 1e-12))
    if not energy > 0:
        raise MeasureError(f"supply energy {energy:.3g} J is not positive")
    return energy


def energy_pj_per_bit(lane_energy_j, window_ps, branch_power_uw, branches=8):
    if not branch_power_uw > 0:
        raise MeasureError(f"branch power {branch_power_uw} uW is not positive")
    bits = window_ps / UI_PS
    total = lane_energy_j + branches * branch_power_uw * 1e-6 * window_ps * 1e-12
    return total / bits * 1e12


def word_window(edges, start, stop):
    """First and last word clock edge that bound whole word periods inside [start, stop]."""
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        raise MeasureError("fewer than two word clock edges after start-up")
    periods = np.diff(edges)
    if np.max(np.abs(periods - WORD_PS)) > 0.05 * WORD_PS:
        raise MeasureError(f"word clock periods {np.min(periods):.0f} to {np.max(periods):.0f} ps")
    return float(edges[0]), float(edges[-1])


def supply_drift_pct(time, current, edges):
    """Change of the mean supply current per word period across the edges, in % of its mean.

    A straight line is fitted to the means of the whole periods between consecutive edges, and
    its rise from the first period to the last is returned, negative when the current falls.
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 4:
        raise MeasureError(f"{len(edges)} word clock edges, need at least four for the supply drift")
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < stop)
        grid = np.concatenate([[start], time[inside], [stop]])
        means.append(np.trapezoid(np.interp(grid, time, current), grid) / (stop - start))
    means = np.abs(np.array(means))
    centres = (edges[:-1] + edges[1:]) / 2
    level = float(np.mean(means))
    if not level > 0:
        raise MeasureError("no supply current over the word periods")
    slope = np.polyfit(centres, means, 1)[0]
    return float(100 * slope * (centres[-1] - centres[0]) / level)
