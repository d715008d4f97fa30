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


def threshold_waveform(unit_mv=1.7, offset_mv=3.0, gain=0.9, settle_ps=0.0):
    timing = blocksim.pulse_schedule()
    time = np.arange(0.0, timing["stop"] + 10.0, 1.0)
    start, stop = timing["ramp"]
    summing = np.interp(time, [start, stop], [-150.0, 120.0])
    summing[time < start - 2000.0] = 4.0
    code = np.zeros_like(time)
    for switch, value in timing["dlev"]:
        if settle_ps:
            code = np.where(time >= switch, code + (value - code) * (1 - np.exp(-(time - switch) / settle_ps)), code)
        else:
            code[time >= switch] = value
    pre = gain * summing + offset_mv - unit_mv * code
    return timing, {"time": time, "sum_a": summing / 1e3, "pre": pre / 1e3}


def test_threshold_table_of_a_linear_dac():
    timing, columns = threshold_waveform()
    table = blocksim.threshold_table(columns, timing)
    codes = np.arange(64)
    expected = (1.7 * codes - 3.0) / 0.9
    assert table[[0, 16, 48, 63]] == pytest.approx(expected[[0, 16, 48, 63]], abs=0.05)
    assert table == pytest.approx(expected, abs=0.05)


def test_threshold_table_follows_the_gain():
    timing, columns = threshold_waveform(gain=0.45)
    table = blocksim.threshold_table(columns, timing)
    assert table[48] == pytest.approx((1.7 * 48 - 3.0) / 0.45, abs=0.1)
    assert table[0] == pytest.approx(-3.0 / 0.45, abs=0.1)


def test_threshold_that_has_not_settled_fails():
    timing, columns = threshold_waveform(settle_ps=200.0)
    with pytest.raises(blocksim.BlockError, match="not settled"):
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


def clock_columns(rising_ps=12.0, falling_ps=6.0, trim_of=lambda code: 0.45 * (code - 8)):
    """Ladder and trim part of the clock deck with known instants and trim delays."""
    taps, tap_periods, ladder_start, trims, stop_period = blocksim.clock_schedule()
    time = np.arange(0.0, blocksim.clock_source_zero_ps(stop_period + 1), 0.25)
    cka_rise = np.array([blocksim.clock_source_zero_ps(p) + blocksim.CLOCK_DELAY_GUESS_PS
                         for p in range(stop_period + 1)])
    phase = 2 * np.pi * (time - cka_rise[0]) / blocksim.CLOCK_PS
    cka = 0.3 * np.sin(phase)
    trim_at = np.zeros_like(time)
    for period, code, _ in trims:
        trim_at[time >= blocksim.clock_source_zero_ps(period) - 50.0] = trim_of(code)
    ckb = 0.3 * np.sin(phase - 2 * np.pi * (blocksim.UI_PS + trim_at) / blocksim.CLOCK_PS)

    summing = np.full_like(time, -0.2)
    qa = np.full_like(time, -0.25)
    level = -1.0
    for k, offset in enumerate(blocksim.ladder_offsets()):
        edge = cka_rise[ladder_start + k] + offset
        new = -level
        summing = np.where(time >= edge - 100.0, 0.2 * np.tanh((time - edge) / 8.0) * new, summing) \
            if k == 0 else np.where(time >= edge - 100.0, 0.2 * np.tanh((time - edge) / 8.0) * new, summing)
        instant = rising_ps if new > 0 else falling_ps
        decided = new if offset < instant else level
        start = cka_rise[ladder_start + k] + 40.0
        qa = np.where(time >= start, 0.25 * decided, qa)
        level = new
    columns = {"time": time, "cka": cka, "ckb": ckb, "sum_a": summing, "qa": qa, "qb": np.zeros_like(time)}
    timing = {"taps": taps, "tap_periods": tap_periods, "ladder_start": ladder_start, "trims": trims}
    return columns, timing


def test_sampling_instant_of_each_edge_and_their_order():
    for rising, falling in ((12.0, 6.0), (6.0, 12.0)):
        columns, timing = clock_columns(rising, falling)
        found = blocksim.sampling_instant(columns, timing)
        assert found[True] == pytest.approx(rising, abs=2.5)
        assert found[False] == pytest.approx(falling, abs=2.5)
        assert (found[True] > found[False]) == (rising > falling)


def test_sampling_instant_outside_the_ladder_fails():
    columns, timing = clock_columns(80.0, 80.0)
    with pytest.raises(blocksim.BlockError, match="bracket"):
        blocksim.sampling_instant(columns, timing)


def test_trim_table_and_clock_delay():
    def trim_of(code):
        return 0.45 * (code - 8) + 0.1 * np.sin(code)

    columns, timing = clock_columns(trim_of=trim_of)
    trim, delay, slope = blocksim.clock_figures(columns, timing)
    assert trim == pytest.approx([trim_of(code) for code in range(16)], abs=0.02)
    assert delay == pytest.approx(blocksim.CLOCK_DELAY_GUESS_PS, abs=0.02)
    assert slope == pytest.approx(0.3e3 * 2 * np.pi / blocksim.CLOCK_PS, rel=0.01)


def tap_columns(weights):
    """Tap part of the clock deck: the summing node at half A's instants from known weights."""
    taps, tap_periods, ladder_start, trims, stop_period = blocksim.clock_schedule()
    time = np.arange(0.0, blocksim.clock_source_zero_ps(ladder_start), 1.0)
    summing = np.zeros_like(time)
    qa = np.zeros_like(time)
    qb = np.zeros_like(time)
    pattern = [1.0 if bit else -1.0 for bit in blocksim.TAP_PATTERN]
    cka_rise = lambda p: blocksim.clock_source_zero_ps(p) + blocksim.CLOCK_DELAY_GUESS_PS  # noqa: E731
    cka = 0.3 * np.sin(2 * np.pi * (time - cka_rise(0)) / blocksim.CLOCK_PS)
    for period, tap1, tap2 in taps:
        w1, w1p, w2, w2p = weights[(tap1, tap2)]
        for k in range(tap_periods):
            bit = lambda i: pattern[i % len(pattern)]  # noqa: E731
            a = 2 * k + 2
            edge = cka_rise(period + k)
            value = 150.0 * bit(a) + 20.0 * bit(a - 1) + 8.0 * bit(a + 1)
            value -= w1 * bit(a - 1) + w1p * bit(a - 3) + w2 * bit(a - 2) + w2p * bit(a - 4)
            summing[(time >= edge - 60.0) & (time < edge + 140.0)] = value / 1e3
            qa[(time >= edge + 40.0) & (time < edge + 240.0)] = 0.25 * bit(a)
            qb[(time >= edge - 60.0) & (time < edge + 140.0)] = 0.25 * bit(a - 1)
    columns = {"time": time, "cka": cka, "sum_a": summing, "qa": qa, "qb": qb}
    return columns, {"taps": taps, "tap_periods": tap_periods}


def test_tap_weights_from_the_differences():
    weights = {(0, 0): (0.0, 0.0, 0.0, 0.0), (48, 24): (56.0, 2.8, 26.0, 1.0)}
    columns, timing = tap_columns(weights)
    found = blocksim.tap_weights(columns, timing, 1.5)
    for setting in ((48, 24),):
        expected = dict(zip(("tap1_mv", "tap1_previous_mv", "tap2_mv", "tap2_previous_mv"), weights[setting]))
        for name, value in expected.items():
            assert found[setting][name] == pytest.approx(value, abs=0.01)
    tables = blocksim.tap_tables(found)
    assert tables["tap1_mv"][48] == pytest.approx(56.0, abs=0.01)
    assert tables["tap1_mv"][63] == pytest.approx(56.0 * 63 / 48, abs=0.05)
    assert tables["tap2_previous_mv"][12] == pytest.approx(0.5, abs=0.01)
    assert tables["tap1_previous_mv"][24] == pytest.approx(1.4, abs=0.01)
    assert tables["tap2_mv"][31] == pytest.approx(26.0 * 31 / 24, abs=0.05)


def test_start_cards_renamed_to_the_bench():
    cards = blocksim.start_cards(CASES / "blocksim_nodesets.sp")
    assert cards[1:-1] == [".nodeset v(ib_ctle)=0.79", ".nodeset v(xctle.xq1.t)=14.5",
                           ".nodeset v(xhalves.xdfea.vbias)=1.34", ".nodeset v(xhalves.xdfeb.xqmain_n.t)=6.76"]


def test_start_cards_of_the_front_end_bench():
    cards = blocksim.start_cards()
    assert any(card.startswith(".nodeset v(xhalves.xdfea.") for card in cards)
    assert not any("xdfe_a." in card or "ib_spare" in card for card in cards)


def test_start_cards_missing_or_without_thermal_node(tmp_path):
    with pytest.raises(blocksim.BlockError):
        blocksim.start_cards(tmp_path / "missing.sp")
    deck = tmp_path / "bias_only.sp"
    deck.write_text(".nodeset v(ib)=0.79\n")
    with pytest.raises(blocksim.BlockError):
        blocksim.start_cards(deck)


@pytest.mark.parametrize("make_deck", [blocksim.clock_deck, blocksim.pulse_deck])
def test_decks_take_the_halves_from_the_lane(make_deck):
    deck, _ = make_deck(Path("header.spice"), Path("cells.spice"))
    assert f".include {blocksim.LANE_LEVEL}" in deck
    cells = [line.split()[-1] for line in deck.replace("\n+", " ").splitlines() if line[:1] == "x"]
    assert cells.count("rx_halves") == 1
    assert not {"dfe_half", "err_latch", "err_latch_load"} & set(cells)
    assert sorted(cell for cell in cells if cell.endswith("_load")) == ["cml_div_load"] + ["hbt_demux14_load"] * 3
