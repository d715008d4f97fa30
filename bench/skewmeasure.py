"""Effective sampling instants, skew and trim table from the skew bench's waveforms."""

from dataclasses import dataclass

import numpy as np

PERIOD_PS = 200.0
HALF_PS = PERIOD_PS / 2
# slave output read well after it has followed the master, and before the next edge
DECISION_DELAY_PS = 100.0
# Master read after the clock pin's rising crossing, latest first. The extracted dfe_half
# regenerates slowly, and near its flip the master's sign agrees with the decision only 35 ps
# after the crossing at tt and 70 ps at ss_hot. It holds until the falling crossing 100 ps on.
READ_DELAYS_PS = (80.0, 70.0, 60.0, 50.0, 45.0, 40.0, 35.0, 30.0, 25.0, 20.0, 15.0, 10.0)
# a master reading above this share of its largest value is taken as saturated
LINEAR_SHARE = 0.45


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class LadderPoint:
    label: str       # which ladder: raw or residual
    swap: int
    phase: int       # 0 or 180, the clock phase whose sampler takes this edge
    polarity: int    # +1 for a rising data edge, -1 for a falling one
    offset: float    # from the predicted instant, ps
    edge: float      # source edge time (middle of the ramp), ps


def sampler(swap, phase):
    """Latch that samples a clock phase: half A has phase 0 with the swap off."""
    return "a" if (phase == 0) == (swap == 0) else "b"


def clock_edges(time, clock):
    edges = []
    above = clock > 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    for i in index:
        edges.append(time[i] - clock[i] * (time[i + 1] - time[i]) / (clock[i + 1] - clock[i]))
    return np.array(edges)


def value_at(time, value, at):
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"no waveform at {at:.1f} ps")
    return float(np.interp(at, time, value))


def read_points(points, columns, latency_ps):
    """Decision and master readings for each ladder point.

    latency_ps is about how far the sampling latch's clock crossing lies after the source edge
    that it just catches. Any value within 90 ps of that finds the right crossing.
    """
    time = columns["time"]
    edges = {"a": clock_edges(time, columns["cka"]), "b": clock_edges(time, columns["ckb"])}
    readings = []
    for point in points:
        latch = sampler(point.swap, point.phase)
        crossings = edges[latch]
        if len(crossings) == 0:
            raise MeasureError(f"clock of half {latch.upper()} never rises")
        aim = point.edge + latency_ps
        nearest = crossings[np.argmin(np.abs(crossings - aim))]
        if abs(nearest - aim) > 0.9 * HALF_PS:
            raise MeasureError(f"no rising clock of half {latch.upper()} near {aim:.1f} ps")
        decision = value_at(time, columns[f"q_{latch}"], nearest + DECISION_DELAY_PS)
        masters = [value_at(time, columns[f"master_{latch}"], nearest + delay) for delay in READ_DELAYS_PS]
        # both normalised so that positive means the latch took the level after the edge
        readings.append((point, nearest, decision * point.polarity, np.array(masters) * point.polarity))
    return readings


def flip_offset(offsets, decisions, masters):
    """Edge offset at which the decision flips, for one latch and one edge direction.

    decisions[i] > 0 where the latch took the new level (edge ahead of the instant), and the
    offsets ascend, so the decisions must run from positive to negative with exactly one change.
    masters[i] holds the normalised master readings at READ_DELAYS_PS. The flip lies where the
    master reading crosses zero between the two points that bracket the change, read at the
    latest delay at which neither point is near saturation, or else the least saturated one.
    It never leaves the bracket.
    """
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    masters = np.asarray(masters, dtype=float)
    if len(offsets) < 2 or masters.shape != (len(offsets), len(READ_DELAYS_PS)):
        raise MeasureError("a ladder needs at least two points with every master reading")
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("ladder offsets must ascend")
    if not np.all(np.isfinite(masters)) or not np.all(np.isfinite(decisions)):
        raise MeasureError("non-finite reading on the ladder")
    took = decisions > 0
    changes = np.nonzero(took[:-1] != took[1:])[0]
    if len(changes) == 0:
        side = "ahead of" if took[0] else "behind"
        raise MeasureError(f"every edge of the ladder fell {side} the instant, so the flip lies outside it")
    if len(changes) > 1 or not took[0]:
        raise MeasureError(f"decisions along the ladder are not monotonic: {took.astype(int).tolist()}")
    i = changes[0]
    early, late = masters[i], masters[i + 1]
    signed = (early > 0) & (late < 0)
    share = np.maximum(early, -late) / np.max(np.abs(masters))
    usable = np.nonzero(signed & (share <= LINEAR_SHARE))[0]
    if len(usable) == 0:
        usable = np.nonzero(signed)[0]
        usable = usable[np.argsort(share[usable])]
    if len(usable) == 0:
        # no reading agrees with the decisions: the middle of the bracket is the best we know
        return (offsets[i] + offsets[i + 1]) / 2
    column = usable[0]
    return offsets[i] + early[column] / (early[column] - late[column]) * (offsets[i + 1] - offsets[i])


def instants(readings):
    """Effective sampling instant of each (label, swap, phase), in ps within the source period.

    Rising and falling edges are averaged, which takes the latch's offset out.
    """
    groups = {}
    for point, _, decision, masters in readings:
        key = (point.label, point.swap, point.phase)
        base = (point.edge - point.offset) % PERIOD_PS
        groups.setdefault(key, {}).setdefault(point.polarity, []).append((point.offset, decision, masters, base))
    result = {}
    for key, by_polarity in groups.items():
        if set(by_polarity) != {1, -1}:
            raise MeasureError(f"ladder {key} lacks a rising or a falling edge")
        flips = []
        for polarity in (1, -1):
            rows = sorted(by_polarity[polarity], key=lambda row: row[0])
            bases = {round(row[3], 6) for row in rows}
            if len(bases) != 1:
                raise MeasureError(f"ladder {key} is not centred on one instant")
            try:
                flip = flip_offset([r[0] for r in rows], [r[1] for r in rows], [r[2] for r in rows])
            except MeasureError as error:
                edge = "rising" if polarity > 0 else "falling"
                raise MeasureError(f"ladder {key}, {edge} edges: {error}") from None
            flips.append(rows[0][3] + flip)
        result[key] = {"instant": (flips[0] + flips[1]) / 2, "rising": flips[0], "falling": flips[1]}
    return result


def skew_ps(found, label, swap):
    """Phase 180 instant less the phase 0 instant less half a period, by clock phase."""
    try:
        early = found[(label, swap, 0)]["instant"]
        late = found[(label, swap, 180)]["instant"]
    except KeyError:
        raise MeasureError(f"no instants for ladder {label} with swap {swap}") from None
    skew = (late - early - HALF_PS) % PERIOD_PS
    return skew - PERIOD_PS if skew > HALF_PS else skew


def trim_delays(time, cka, ckb, windows):
    """Odd-path delay at each trim code: ckb's rising crossing after cka's, less half a period."""
    rising_a, rising_b = clock_edges(time, cka), clock_edges(time, ckb)
    table = {}
    for code, start, stop in windows:
        inside = rising_a[(rising_a >= start) & (rising_a < stop)]
        if len(inside) == 0:
            raise MeasureError(f"no rising clock of half A while trim code {code} is measured")
        delays = []
        for edge in inside:
            later = rising_b[rising_b > edge]
            if len(later) == 0:
                raise MeasureError(f"no rising clock of half B after {edge:.1f} ps")
            delays.append(later[0] - edge - HALF_PS)
        if code in table:
            raise MeasureError(f"trim code {code} measured twice")
        table[code] = float(np.mean(delays))
    if sorted(table) != list(range(16)):
        raise MeasureError(f"trim table holds codes {sorted(table)}, not 0 to 15")
    return [table[code] for code in range(16)]


def summing_edge(time, summing, start, stop):
    """Half the peak-to-peak swing (mV) and the steepest slope (mV/ps) of a summing node."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"too few summing-node samples between {start:.0f} and {stop:.0f} ps")
    t, v = time[inside], summing[inside] * 1e3
    amplitude = (np.max(v) - np.min(v)) / 2
    slope = np.max(np.abs(np.diff(v) / np.diff(t)))
    if not amplitude > 0 or not slope > 0:
        raise MeasureError("the summing node does not move")
    return float(amplitude), float(slope)


def ladder_flips(readings):
    """Flip time within the period of each (swap, phase, polarity) of a ladder, and the ones it missed.

    A ladder whose edges all fell on one side of the instant is returned in the second dict, as +1
    when the flip lies after its last edge and -1 when it lies before its first.
    """
    groups = {}
    for point, _, decision, masters in readings:
        key = (point.swap, point.phase, point.polarity)
        groups.setdefault(key, []).append((point.offset, decision, masters, (point.edge - point.offset) % PERIOD_PS))
    flips, outside = {}, {}
    for key, rows in groups.items():
        rows.sort(key=lambda row: row[0])
        if len({round(row[3], 6) for row in rows}) != 1:
            raise MeasureError(f"ladder {key} is not centred on one instant")
        decisions = np.array([row[1] for row in rows], dtype=float)
        if not np.all(np.isfinite(decisions)):
            raise MeasureError(f"non-finite decision on ladder {key}")
        if len(rows) > 1 and np.all(decisions > 0):
            outside[key] = 1
        elif len(rows) > 1 and np.all(decisions <= 0):
            outside[key] = -1
        else:
            try:
                flips[key] = rows[0][3] + flip_offset([r[0] for r in rows], decisions, [r[2] for r in rows])
            except MeasureError as error:
                raise MeasureError(f"ladder {key}: {error}") from None
    return flips, outside


def clock_phase_ps(time, clock, start, stop):
    """Mean time within the period of a clock's rising crossings between start and stop."""
    edges = clock_edges(time, clock)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) == 0 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"no rising clock crossing between {start:.0f} and {stop:.0f} ps")
    angle = 2 * np.pi * edges / PERIOD_PS
    mean = np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) * PERIOD_PS / (2 * np.pi) % PERIOD_PS
    spread = np.abs((edges - mean + HALF_PS) % PERIOD_PS - HALF_PS)
    if np.max(spread) > 0.05 * PERIOD_PS:
        raise MeasureError(f"the clock's rising crossings spread by {np.max(spread):.1f} ps")
    return float(mean)


def swapped_flips(flips, clock_delay_ps, memory_ps):
    """Flips with the swap on, predicted from those with it off at the same trim code.

    flips maps (phase, polarity) to the flip time with the swap off, and clock_delay_ps is the
    delay from the phase 0 clock pin's rising crossing to the phase 180 one. Each latch keeps
    its instant relative to the clock pin it is on, and its offset, which moves its rising and
    falling flips apart. Its memory moves each flip by memory_ps towards the decision before
    it, so with the ladder order of the other phase it adds to the spread where it took from
    it, and the other way round.
    """
    instant = {phase: (flips[(phase, 1)] + flips[(phase, -1)]) / 2 for phase in (0, 180)}
    half = {phase: (flips[(phase, 1)] - flips[(phase, -1)]) / 2 for phase in (0, 180)}
    move = instant[180] - instant[0] - clock_delay_ps
    return {(0, polarity): instant[0] + move + polarity * (half[180] + 2 * memory_ps) for polarity in (1, -1)} | {
        (180, polarity): instant[180] - move + polarity * (half[0] - 2 * memory_ps) for polarity in (1, -1)}


def moved_flips(found, label, odd_shift_ps):
    """Flips of a ladder with the swap off, the phase 180 ones moved by odd_shift_ps.

    found is what instants() returns. Only the odd clock follows the trim code, so a step of
    the trim table moves the phase 180 flips alone.
    """
    flips = {}
    for phase, shift in ((0, 0.0), (180, odd_shift_ps)):
        try:
            rising, falling = found[(label, 0, phase)]["rising"], found[(label, 0, phase)]["falling"]
        except (KeyError, TypeError):
            raise MeasureError(f"no flips for ladder {label} with the swap off at phase {phase}") from None
        if not np.all(np.isfinite([rising, falling, shift])):
            raise MeasureError(f"non-finite flip on ladder {label} at phase {phase}")
        flips[(phase, 1)] = rising + shift
        flips[(phase, -1)] = falling + shift
    return flips
