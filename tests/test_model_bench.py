import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def tables_with(pulse_by_ui, taps=(0.0, 0.0), start=0.0, step=5.0):
    """Tables whose pulse holds the given cursor values at whole UIs from age 500 ps, linear between."""
    ages = start + step * np.arange(int(3000 / step) + 1)
    knots = 500.0 + 100.0 * np.arange(-1, len(pulse_by_ui) - 1)
    pulse = np.interp(ages, knots, pulse_by_ui, left=0.0, right=0.0)
    tables = {"pulse_step_ps": step, "pulse_start_ps": start, "cursor_ps": 500.0}
    for code in range(8):
        tables[f"pulse_ctle{code}_mv"] = pulse
    tables["tap1_mv"] = np.full(64, taps[0])
    tables["tap1_previous_mv"] = np.zeros(64)
    tables["tap2_mv"] = np.full(32, taps[1])
    tables["tap2_previous_mv"] = np.zeros(32)
    tables["dlev_mv"] = 2.0 * np.arange(64)
    tables["trim_ps"] = 0.5 * (np.arange(16) - 8)
    return tables


CODES = {"ctle": 0, "tap1": 5, "tap2": 3, "dlev": 20, "trim": 8}
BITS = model.prbs7(300)


def test_eye_of_a_clean_pulse_is_twice_the_cursor():
    tables = tables_with([0.0, 100.0, 0.0])
    assert model.eye_height_mv(tables, CODES, BITS, 500.0) == pytest.approx(200.0, abs=1e-6)


def test_post_cursor_closes_the_eye_and_tap_one_opens_it():
    open_eye = model.eye_height_mv(tables_with([0.0, 100.0, 30.0]), CODES, BITS, 500.0)
    assert open_eye == pytest.approx(140.0, abs=1e-6)
    cancelled = model.eye_height_mv(tables_with([0.0, 100.0, 30.0], taps=(30.0, 0.0)), CODES, BITS, 500.0)
    assert cancelled == pytest.approx(200.0, abs=1e-6)


def test_second_post_cursor_and_precursor_count_once_each():
    assert model.eye_height_mv(tables_with([10.0, 100.0, 0.0, 20.0]), CODES, BITS, 500.0) == pytest.approx(140.0)
    tapped = tables_with([10.0, 100.0, 0.0, 20.0], taps=(0.0, 20.0))
    assert model.eye_height_mv(tapped, CODES, BITS, 500.0) == pytest.approx(180.0)


def test_tap_one_previous_value_adds_isi():
    tables = tables_with([0.0, 100.0, 30.0], taps=(28.5, 0.0))
    tables["tap1_previous_mv"] = np.full(64, 1.5)
    assert model.eye_height_mv(tables, CODES, BITS, 500.0) == pytest.approx(200.0 - 2 * 1.5 - 2 * 1.5)


def test_eye_of_one_level_fails():
    with pytest.raises(model.ModelError):
        model.eye_height_mv(tables_with([0.0, 100.0, 0.0]), CODES, [1] * 100, 500.0)


def test_best_cursor_finds_the_peak_whichever_side_is_larger():
    for values, expected in (([0.0, 100.0, 40.0, 0.0], 500.0), ([0.0, 40.0, 100.0, 0.0], 600.0)):
        tables = tables_with(values)
        assert model.best_cursor(tables, 0) == pytest.approx(expected, abs=5.0)


def test_horizontal_margin_of_a_triangle():
    # At x ps from the peak of a 100 ps triangle the cursor is 100 - x and the neighbour x, so the
    # eye 2 (100 - 2 x) stays above 2 Q sigma of noise for |x| < (100 - Q) / 2.
    tables = tables_with([0.0, 100.0, 0.0])
    margin = model.horizontal_margin_ui(tables, CODES, BITS, 500.0, rj_ps=1.0, noise_mv=1.0)
    half_width = (100.0 - model.Q_1E12) / 2
    expected = (2 * np.floor(half_width) - 2 * model.Q_1E12) / 100.0
    assert margin == pytest.approx(expected, abs=0.021)
    wider = model.horizontal_margin_ui(tables, CODES, BITS, 500.0, rj_ps=0.0, noise_mv=1.0)
    assert wider - margin == pytest.approx(2 * model.Q_1E12 / 100.0, abs=1e-9)


def test_clock_phase_moves_with_the_cursor_and_wraps():
    figures = {"clock_delay_ps": 95.0, "sample_ps": 35.0}
    assert model.clock_phase_deg(figures, 930.0, 200.0) == pytest.approx((360 * (130 - 1130) / 200) % 360)
    later = model.clock_phase_deg(figures, 940.0, 200.0)
    earlier = model.clock_phase_deg(figures, 930.0, 200.0)
    assert (earlier - later) % 360 == pytest.approx(18.0)


def test_params_round_trip(tmp_path):
    tables = tables_with([0.0, 100.0, 30.0])
    path = tmp_path / "run.params"
    model.write_params(path, tables, model.SETTINGS)
    back = model.read_params(path)
    assert np.allclose(back["pulse_ctle3_mv"], tables["pulse_ctle3_mv"], atol=1e-3)
    assert back["seed"] == model.SETTINGS["seed"]
    assert back["trim_ps"].size == 16


def test_params_missing_or_wrong_size_fail(tmp_path):
    tables = tables_with([0.0, 100.0, 30.0])
    del tables["dlev_mv"]
    with pytest.raises(model.ModelError, match="dlev_mv"):
        model.write_params(tmp_path / "a.params", tables, model.SETTINGS)
    tables = tables_with([0.0, 100.0, 30.0])
    tables["trim_ps"] = np.zeros(15)
    with pytest.raises(model.ModelError, match="trim_ps"):
        model.write_params(tmp_path / "b.params", tables, model.SETTINGS)
    settings = dict(model.SETTINGS)
    del settings["rj_ps"]
    with pytest.raises(model.ModelError, match="rj_ps"):
        model.write_params(tmp_path / "c.params", tables_with([0.0, 100.0]), settings)


def test_garbled_params_file_fails():
    with pytest.raises(model.ModelError, match="not a number"):
        model.read_params(CASES / "model_params_garbled.txt")


def test_figures_parse_and_garbled_figure_fails():
    figures = model.parse_figures("ctle = 5\nsettle_us = 120.5\ncase x = pass\n")
    assert figures == {"ctle": 5.0, "settle_us": 120.5}
    with pytest.raises(model.ModelError):
        model.parse_figures("settle_us = soon\n")
    with pytest.raises(model.ModelError, match="settle_us"):
        model.need({"ctle": 1.0}, ["ctle", "settle_us"], "train")


def test_missing_or_stale_binary_fails(tmp_path):
    binary = tmp_path / "build" / "Vtb_top"
    for folder in model.SOURCES:
        (tmp_path / folder).mkdir()
    with pytest.raises(model.ModelError, match="missing"):
        model.check_binary(binary, tmp_path)
    binary.parent.mkdir()
    binary.write_text("")
    source = tmp_path / "rtl" / "rx_logic.sv"
    source.write_text("")
    os.utime(binary, (1000, 1000))
    os.utime(source, (2000, 2000))
    with pytest.raises(model.ModelError, match="older"):
        model.check_binary(binary, tmp_path)
    os.utime(binary, (3000, 3000))
    model.check_binary(binary, tmp_path)


def test_prbs7_has_period_127_and_the_lane_polynomial():
    bits = model.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, 254))
