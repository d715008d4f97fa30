import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import blocksim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def unit_step(code, ages):
    """A code's step response: the same DC gain for every code, a peak that grows with the code and
    dies away in 60 ps, and a slow tail shared by all."""
    after = np.clip(ages - 700.0, 0.0, None)
    fast = 50.0 * (1.0 - np.exp(-after / 25.0))
    peak = 12.0 * code * (after / 60.0) * np.exp(1.0 - after / 60.0)
    slow = 30.0 * (1.0 - np.exp(-after / 900.0))
    return fast + peak + slow


def pulse_waveform(sign=1.0):
    timing = blocksim.pulse_schedule()
    time = np.arange(0.0, timing["steps"][-1][1] + blocksim.PULSE_END_PS + 50.0, 2.0)
    summing = np.full_like(time, 7.0)
    for code, launch, size in timing["steps"]:
        summing += sign * size * unit_step(code, time - launch)
    return timing, {"time": time, "sum_a": summing / 1e3}


def expected_pulse(code):
    ages = np.arange(blocksim.PULSE_START_PS, blocksim.PULSE_END_PS + 1.0, blocksim.PULSE_STEP_PS)
    return unit_step(code, ages) - unit_step(code, ages - blocksim.UI_PS)


def test_pulse_responses_undo_the_overlapping_steps():
    timing, columns = pulse_waveform()
    pulses = blocksim.pulse_responses(columns, timing["steps"])
    for code in range(blocksim.CTLE_CODES):
        expected = expected_pulse(code)
        assert pulses[code].shape == expected.shape
        assert np.max(np.abs(pulses[code] - expected)) < 0.01 * expected.max() + 0.2
        assert pulses[code].max() == pytest.approx(expected.max(), rel=0.02)


def test_pulse_of_an_inverting_path_is_negative():
    timing, columns = pulse_waveform(sign=-1.0)
    pulses = blocksim.pulse_responses(columns, timing["steps"])
    assert pulses[3].min() == pytest.approx(-expected_pulse(3).max(), rel=0.02)


def test_pulse_deck_that_stops_early_fails():
    timing, columns = pulse_waveform()
    keep = columns["time"] < timing["steps"][-1][1] + 1000.0
    short = {name: values[keep] for name, values in columns.items()}
    with pytest.raises(blocksim.BlockError):
        blocksim.pulse_responses(short, timing["steps"])


def threshold_waveform(unit_mv=1.7, offset_mv=3.0, gain=0.9, bend=0.0):
    timing = blocksim.pulse_schedule()
    time = np.arange(0.0, timing["stop"] + 10.0, 1.0)
    start, stop = timing["ramp"]
    summing = np.interp(time, [start, stop], [-150.0, 150.0])
    code = np.zeros_like(time)
    for switch, value in timing["dlev"]:
        code[time >= switch] = value
    drop = unit_mv * code + bend * code ** 2
    pre = gain * summing + offset_mv - drop
    return timing, {"time": time, "sum_a": summing / 1e3, "pre": pre / 1e3}


def test_threshold_table_of_a_linear_dac():
    timing, columns = threshold_waveform()
    table = blocksim.threshold_table(columns, timing)
    codes = np.arange(64)
    assert table == pytest.approx((1.7 * codes - 3.0) / 0.9, abs=0.05)


def test_threshold_table_follows_the_gain():
    timing, columns = threshold_waveform(gain=0.45)
    table = blocksim.threshold_table(columns, timing)
    assert table[40] == pytest.approx((1.7 * 40 - 3.0) / 0.45, abs=0.1)


def test_threshold_units_that_do_not_add_fail():
    timing, columns = threshold_waveform(bend=0.03)
    with pytest.raises(blocksim.BlockError, match="do not add"):
        blocksim.threshold_table(columns, timing)


def test_code_pwl_steps_each_bit():
    lines = blocksim.code_pwl("trim", 4, [(0.0, 8), (100.0, 9), (300.0, 6)])
    assert len(lines) == 4
    assert lines[0].startswith("vtrim3 trim3 0 pwl(0p {vdd*1} 300p {vdd*1} 320p {vdd*0}")
    assert lines[3] == "vtrim0 trim0 0 pwl(0p {vdd*0} 100p {vdd*0} 120p {vdd*1} 300p {vdd*1} 320p {vdd*0})"


def test_garbled_or_missing_data_fails(tmp_path):
    with pytest.raises(blocksim.BlockError):
        blocksim.read_columns(CASES / "blocksim_garbled.data", ["sum_a", "pre"])
    with pytest.raises(blocksim.BlockError):
        blocksim.read_columns(tmp_path / "missing.data", ["sum_a", "pre"])
