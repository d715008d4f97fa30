#!/usr/bin/env python3
"""Writes the settling_*.data inputs of tests/test_settling.py (python3 tests/cases/settling_cases.py [FOLDER])."""

import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
EDGES_PS = (115.0, 315.0)
STEP_V = 0.06


def waveforms(steps, tau_ps=12.0, step_v=STEP_V, clock_sign=1.0, tap_sign=1.0, shape="exponential", kick=0.0):
    """steps: (direction, delay in ps) for each clock edge, where the tap step starts; q toggles 15 ps after each edge."""
    rows = []
    level = -0.5 * step_v * steps[0][0]
    for t in range(100, 521):
        clock = clock_sign * 0.3 * math.sin(2 * math.pi * (t - EDGES_PS[0]) / 200)
        q = -0.25
        tap = level
        for number, (edge, (direction, delay)) in enumerate(zip(EDGES_PS, steps)):
            q += 0.25 * (-1) ** number * (1 + math.tanh((t - edge - 15) / 4))
            since = t - edge - delay
            if since > 0:
                if shape == "exponential":
                    tap += direction * step_v * (1 - math.exp(-since / tau_ps))
                else:
                    tap += direction * step_v * min(since / 170, 1.0)
            if t > edge + 95:
                tap += direction * kick * step_v * (1 - math.exp(-(t - edge - 95) / 5))
        rows.append((t * 1e-12, clock, q, tap_sign * tap))
    return rows


def write(folder, name, rows, damage=None):
    lines = [" ".join(f"{value:.9e}" for value in row) for row in rows]
    if damage:
        lines[200] = damage(lines[200])
    with open(Path(folder) / name, "w") as handle:
        handle.write("# written by tests/cases/settling_cases.py\n")
        handle.write("time clock q tap\n")
        handle.write("\n".join(lines) + "\n")


def main(folder=HERE):
    write(folder, "settling_known.data", waveforms([(1, 20), (-1, 20)]))
    write(folder, "settling_tau_double.data", waveforms([(1, 20), (-1, 20)], tau_ps=24))
    write(folder, "settling_slow_second.data", waveforms([(1, 20), (-1, 30)]))
    write(folder, "settling_slow_first.data", waveforms([(1, 30), (-1, 20)]))
    write(folder, "settling_falling_first.data", waveforms([(-1, 30), (1, 20)]))
    write(folder, "settling_tap_swapped.data", waveforms([(1, 20), (-1, 30)], tap_sign=-1))
    write(folder, "settling_clock_swapped.data", waveforms([(1, 20), (-1, 20)], clock_sign=-1))
    write(folder, "settling_small_step.data", waveforms([(1, 20), (-1, 20)], step_v=0.002))
    write(folder, "settling_one_direction.data", waveforms([(1, 20), (1, 20)]))
    write(folder, "settling_late_kick.data", waveforms([(1, 20), (-1, 20)], kick=0.08))
    write(folder, "settling_slow_kick.data", waveforms([(1, 20), (-1, 20)], tau_ps=25, kick=0.08))
    write(folder, "settling_ramp.data", waveforms([(1, 5), (-1, 5)], shape="ramp"))
    write(folder, "settling_garbled.data", waveforms([(1, 20), (-1, 20)]), lambda line: line.replace("e-", "x-", 2))
    write(folder, "settling_short_row.data", waveforms([(1, 20), (-1, 20)]), lambda line: line.rsplit(" ", 1)[0])


if __name__ == "__main__":
    main(*sys.argv[1:])
