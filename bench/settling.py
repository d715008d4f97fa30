#!/usr/bin/env python3
"""Clock edge to tap 1 settled to 90%, read from an exponential fitted to each settling tail."""

import argparse
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np


DEFAULT_DATA = "tap1_settling.data"
FIT_LOW, FIT_HIGH = 0.3, 0.98
TAU_MIN_PS, TAU_MAX_PS = 0.2, 2000.0
FIT_RMS_MAX = 0.05
# a fit cut short by --fit-until must still cover most of the step, and settle near the level
# that the tap reaches at the end of the window
FIT_UNTIL_LEAST = 0.8
FINAL_STRAY = 0.1


class SettlingError(Exception):
    pass


def read_waveforms(path):
    """time in ps, clock, q and tap columns of an ngspice wrdata file with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SettlingError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(lines) < 3:
        raise SettlingError(f"{path}: fewer than two data rows")
    names, rows = lines[0], lines[1:]
    if len(names) != 4:
        raise SettlingError(f"{path}: {len(names)} columns named, expected time, clock, q and tap")
    for number, row in enumerate(rows, start=2):
        if len(row) != 4:
            raise SettlingError(f"{path}: row {number} has {len(row)} values, expected 4")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise SettlingError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise SettlingError(f"{path}: a value is not finite")
    time = table[:, 0] * 1e12
    if np.any(np.diff(time) <= 0):
        raise SettlingError(f"{path}: time does not increase")
    return time, table[:, 1], table[:, 2], table[:, 3]


def crossings(time, signal, rising=True, falling=True):
    """Times where the signal passes through zero, linearly interpolated."""
    below = signal < 0
    found = []
    for index in np.nonzero(below[:-1] != below[1:])[0]:
        going_up = below[index]
        if (going_up and rising) or (not going_up and falling):
            fraction = signal[index] / (signal[index] - signal[index + 1])
            found.append(time[index] + fraction * (time[index + 1] - time[index]))
    return found


def fit_residual(t, y, tau):
    basis = np.column_stack([np.ones_like(t), np.exp(-t / tau)])
    coefficients, _, _, _ = np.linalg.lstsq(basis, y, rcond=None)
    residual = y - basis @ coefficients
    return float(residual @ residual), coefficients


def fit_exponential(t, y):
    """(final, amplitude, tau) of y = final + amplitude * exp(-t / tau), tau found by golden section."""
    grid = np.geomspace(TAU_MIN_PS, TAU_MAX_PS, 241)
    errors = [fit_residual(t, y, tau)[0] for tau in grid]
    best = int(np.argmin(errors))
    if best == 0 or best == len(grid) - 1:
        raise SettlingError(f"the fit does not converge: its time constant runs to the bound of {grid[best]:g} ps")

    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(200):
        if high - low < 1e-9:
            break
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if fit_residual(t, y, math.exp(left))[0] < fit_residual(t, y, math.exp(right))[0]:
            high = right
        else:
            low = left
    else:
        raise SettlingError("the fit does not converge in 200 golden-section steps")
    tau = math.exp((low + high) / 2)
    error, (final, amplitude) = fit_residual(t, y, tau)
    return final, amplitude, tau, math.sqrt(error / len(t))


def settle_edge(time, clock_edge, q, tap, window_ps, min_step_mv, fit_until_ps=None):
    """Timing of one clock edge: q crossing, fitted 90% point, time constant and step, all in ps and mV."""
    inside = (time >= clock_edge) & (time <= clock_edge + window_ps)
    t, y, q_inside = time[inside], tap[inside], q[inside]
    last_allowed = len(t) - 1
    if fit_until_ps is not None:
        last_allowed = int(np.searchsorted(t, clock_edge + fit_until_ps, side="right")) - 1

    q_times = crossings(t, q_inside)
    if not q_times:
        raise SettlingError(f"q does not switch within {window_ps:g} ps of the clock edge at {clock_edge:.1f} ps")

    start = np.interp(clock_edge, time, tap)
    end = np.interp(clock_edge + window_ps, time, tap)
    step = end - start
    if abs(step) * 1e3 < min_step_mv:
        raise SettlingError(f"tap-1 step of {step * 1e3:.2f} mV after the clock edge at {clock_edge:.1f} ps "
                            f"is below {min_step_mv:g} mV, too small to fit")

    # The window is set on the fitted final level, not on the level at the end, because the other
    # half's own clock edge moves the summing node again late in the window. Where the window
    # alternates between two fits, the wider one is taken.
    final = end
    windows = []
    for _ in range(10):
        swing = final - start
        if swing * step <= 0:
            raise SettlingError(f"the fit after the clock edge at {clock_edge:.1f} ps settles away from the step")
        progress = (y - start) / swing
        reached = progress[:last_allowed + 1] >= FIT_HIGH
        if np.any(reached):
            window_end = int(np.argmax(reached))
        elif fit_until_ps is not None and progress[last_allowed] >= FIT_UNTIL_LEAST:
            window_end = last_allowed
        elif fit_until_ps is not None:
            raise SettlingError(f"tap 1 reaches only {progress[last_allowed]:.0%} of its fitted step by "
                                f"{fit_until_ps:g} ps after the clock edge at {clock_edge:.1f} ps, "
                                f"less than the {FIT_UNTIL_LEAST:.0%} a fit needs")
        else:
            raise SettlingError(f"tap 1 does not reach {FIT_HIGH:.0%} of its fitted step within {window_ps:g} ps "
                                f"of the clock edge at {clock_edge:.1f} ps")
        window = (int(np.argmax(progress >= FIT_LOW)), window_end)
        if window[1] - window[0] < 4:
            raise SettlingError(f"only {window[1] - window[0] + 1} samples between {FIT_LOW:.0%} and {FIT_HIGH:.0%} "
                                f"of the step after the clock edge at {clock_edge:.1f} ps")
        if window in windows:
            cycle = windows[windows.index(window):]
            first, last = max(cycle, key=lambda pair: pair[1] - pair[0])
            fit_start = t[first]
            final, amplitude, tau, rms = fit_exponential(t[first:last + 1] - fit_start, y[first:last + 1])
            break
        windows.append(window)
        first, last = window
        fit_start = t[first]
        final, amplitude, tau, rms = fit_exponential(t[first:last + 1] - fit_start, y[first:last + 1])
    else:
        raise SettlingError(f"the fit window after the clock edge at {clock_edge:.1f} ps does not settle in 10 fits")

    swing = final - start
    if abs(final - end) > FINAL_STRAY * abs(step):
        raise SettlingError(f"the fit after the clock edge at {clock_edge:.1f} ps settles at {final * 1e3:.1f} mV, "
                            f"more than {FINAL_STRAY:.0%} of the step from the {end * 1e3:.1f} mV "
                            f"at the end of the window")
    if swing * step <= 0 or amplitude * swing >= 0:
        raise SettlingError(f"the fit after the clock edge at {clock_edge:.1f} ps settles away from the step")
    if rms > FIT_RMS_MAX * abs(swing):
        raise SettlingError(f"the fit after the clock edge at {clock_edge:.1f} ps leaves {rms / abs(swing):.1%} "
                            f"of the step, more than {FIT_RMS_MAX:.0%}")
    settled = fit_start - tau * math.log(-0.1 * swing / amplitude)
    if not clock_edge < settled < clock_edge + window_ps:
        raise SettlingError(f"the fitted 90% point lies outside {window_ps:g} ps after the clock edge at {clock_edge:.1f} ps")
    return {
        "edge": clock_edge,
        "ck_to_q": q_times[0] - clock_edge,
        "delay": settled - clock_edge,
        "tau": tau,
        "step_mv": 1e3 * swing,
        "fit_rms_pct": 100 * rms / abs(swing),
    }


def measure(path, after_ps=0.0, window_ps=195.0, min_step_mv=5.0, fit_until_ps=None):
    time, clock, q, tap = read_waveforms(path)
    edges = [edge for edge in crossings(time, clock, falling=False)
             if edge >= max(after_ps, time[0]) and edge + window_ps <= time[-1]]
    if not edges:
        raise SettlingError(f"{path}: no rising clock crossing after {after_ps:g} ps with {window_ps:g} ps of data behind it")
    results = [settle_edge(time, edge, q, tap, window_ps, min_step_mv, fit_until_ps) for edge in edges]
    if not any(result["step_mv"] > 0 for result in results):
        raise SettlingError(f"{path}: no rising tap-1 step, so one edge direction is not measured")
    if not any(result["step_mv"] < 0 for result in results):
        raise SettlingError(f"{path}: no falling tap-1 step, so one edge direction is not measured")
    return results


def figures(results):
    ck_to_q = [result["ck_to_q"] for result in results]
    delay = [result["delay"] for result in results]
    return {
        "ck_to_q_ps": float(np.mean(ck_to_q)),
        "tap1_settle_ps": float(np.mean(delay) - np.mean(ck_to_q)),
        "ck_to_q_plus_settle_ps": float(np.mean(delay)),
        "delay_ps": max(delay),
        "settle_rising_step_ps": max(result["delay"] for result in results if result["step_mv"] > 0),
        "settle_falling_step_ps": max(result["delay"] for result in results if result["step_mv"] < 0),
        "tap1_tau_ps": max(result["tau"] for result in results),
    }


def own_cpu_s():
    """CPU seconds of this process, from getrusage, for bench/cputime.py's sum."""
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", help=f"wrdata file (default: {DEFAULT_DATA} in $SIGNOFF_DIR)")
    parser.add_argument("--after", type=float, default=0.0, help="first clock edge to read, ps")
    parser.add_argument("--window", type=float, default=195.0, help="settling window after each edge, ps")
    parser.add_argument("--min-step", type=float, default=5.0, help="smallest tap-1 step to fit, mV")
    parser.add_argument("--fit-until", type=float, default=None,
                        help="last time after each edge that the fit may use, ps (before the receiving half's own clock kick)")
    args = parser.parse_args(argv)

    path = args.data
    if path is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print("settling: no data file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        path = Path(os.environ["SIGNOFF_DIR"]) / DEFAULT_DATA
    try:
        results = measure(path, args.after, args.window, args.min_step, args.fit_until)
    except SettlingError as error:
        print(f"settling: {error}", file=sys.stderr)
        print(f"settling failed: {error}")
        return 1
    finally:
        print(f"cpu_s = {own_cpu_s():.2f}")

    for result in results:
        direction = "rising" if result["step_mv"] > 0 else "falling"
        print(f"# edge at {result['edge']:.1f} ps: {direction} step of {abs(result['step_mv']):.1f} mV, "
              f"q after {result['ck_to_q']:.2f} ps, 90% after {result['delay']:.2f} ps, "
              f"tau {result['tau']:.2f} ps, fit rms {result['fit_rms_pct']:.2f}% of the step")
    for name, value in figures(results).items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
