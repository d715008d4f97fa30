"""Tests of the lane measurements on signals with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import lanemeasure as lm  # noqa: E402
import lane  # noqa: E402

CASES = ROOT / "tests" / "cases"
T0 = 200.0
SENT = np.array(lm.prbs7(340))


def square(time, edges, first):
    """A 0/1.2 V stream with ideal steps at the given times, starting at first."""
    value = np.full(len(time), 1.2 * first)
    level = first
    for edge in edges:
        level = 1 - level
        value[time >= edge] = 1.2 * level
    return value


def stream_from_bits(bits, first_edge, period, stop):
    """Fine time grid and a stream holding bits[k] from first_edge + k period, with 10 ps ramps."""
    time = np.arange(0.0, stop, 1.0)
    value = np.zeros_like(time)
    for k, bit in enumerate(bits):
        start = first_edge + k * period
        value[(time >= start) & (time < start + period)] = 1.2 * bit
    ramp = np.ones(11) / 11
    return time, np.convolve(value, ramp, mode="same")


# PRBS7

def test_prbs7_known_start_and_period():
    assert "".join(map(str, SENT[:28])) == "0000001000001100001010001111"
    assert list(SENT[127:254]) == list(SENT[:127])
    assert int(np.sum(SENT[:127])) == 64


# crossings and bit centres

def test_crossings_direction_and_time():
    time = np.array([0.0, 10.0, 20.0, 30.0, 40.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 1.0])
    assert np.allclose(lm.crossings(time, value, 0.25, True), [2.5, 22.5])
    assert np.allclose(lm.crossings(time, value, 0.25, False), [17.5])


def test_bit_centres_half_a_period_after_the_edges():
    bits = [0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 1, 0, 0, 1]
    time, value = stream_from_bits(bits, 123.0, 800.0, 123.0 + 800.0 * len(bits))
    centres, phase = lm.bit_centres(time, value, 0.6, 800.0, 1000.0, time[-1])
    assert phase == pytest.approx(523.0, abs=2.0)
    assert np.allclose(np.diff(centres), 800.0)
    assert centres[0] == pytest.approx(2123.0, abs=2.0)
    assert list(lm.sample_bits(time, value, 0.6, centres)) == bits[2:len(centres) + 2]


def test_bit_centres_refuse_a_stuck_stream():
    time = np.arange(0.0, 10000.0, 1.0)
    with pytest.raises(lm.MeasureError):
        lm.bit_centres(time, np.full(len(time), 1.2), 0.6, 800.0, 0.0, time[-1])


def test_bit_centres_refuse_edges_off_the_grid():
    time = np.arange(0.0, 10000.0, 1.0)
    value = square(time, [500.0, 1300.0, 2100.0, 2500.0, 3700.0, 4500.0], 0)
    with pytest.raises(lm.MeasureError):
        lm.bit_centres(time, value, 0.6, 800.0, 0.0, time[-1])


# lane alignment

def lane_streams(offset, anchor, exchange=()):
    """Centres and bits of every stream as a perfect lane would give them under alignment offset."""
    octets = np.arange(10, 40)
    streams = {}
    for name in lm.LANE_MAP:
        source = dict(exchange).get(name, name)
        n = 8 * octets + lm.LANE_MAP[source] + offset
        streams[name] = (anchor + lm.OCTET_PS * octets + 30.0 * (name[2] == "b"), SENT[n])
    words = {}
    blocks = np.arange(3, 10)
    for name, slot in lm.WORD_MAP.items():
        j = 4 * blocks
        centres = anchor + lm.OCTET_PS / 2 + lm.OCTET_PS * j + 15.0
        words[name] = (centres, SENT[8 * j + slot + offset])
    return streams, words


def test_align_lane_finds_the_offset_with_no_errors():
    anchor = 345.0
    latency = 17
    offset = int(np.floor((anchor - T0) / lm.UI_PS - latency))
    streams, words = lane_streams(offset, anchor)
    found, aligned = lm.align_lane(streams, words, SENT, T0, anchor)
    assert found == offset
    errors, distinct = lm.count_errors(aligned, SENT)
    assert errors == 0
    assert distinct == 8 * 30


def test_align_lane_counts_a_single_flipped_bit():
    anchor = 345.0
    offset = int(np.floor((anchor - T0) / lm.UI_PS - 17))
    streams, words = lane_streams(offset, anchor)
    centres, bits = streams["d_b2"]
    bits = bits.copy()
    bits[5] ^= 1
    streams["d_b2"] = (centres, bits)
    _, aligned = lm.align_lane(streams, words, SENT, T0, anchor)
    assert lm.count_errors(aligned, SENT)[0] == 1


def test_align_lane_leaves_out_word_bits_older_than_the_streams():
    anchor = 345.0
    offset = int(np.floor((anchor - T0) / lm.UI_PS - 17))
    streams, words = lane_streams(offset, anchor)
    first = min(int(np.min(8 * lm._octets(c, anchor) + lm.LANE_MAP[name])) for name, (c, _) in streams.items())
    centres, bits = words["w0"]
    index = 8 * lm._octets(centres, anchor + lm.OCTET_PS / 2) + lm.WORD_MAP["w0"]
    early = int(np.nonzero(index < first)[0][-1])
    late = int(np.nonzero(index >= first)[0][0])

    start_up = bits.copy()
    start_up[early] ^= 1
    _, aligned = lm.align_lane(streams, dict(words, w0=(centres, start_up)), SENT, T0, anchor)
    assert lm.count_errors(aligned, SENT)[0] == 0
    assert np.min(aligned["w0"][0]) >= first + offset

    inside = bits.copy()
    inside[late] ^= 1
    _, aligned = lm.align_lane(streams, dict(words, w0=(centres, inside)), SENT, T0, anchor)
    assert lm.count_errors(aligned, SENT)[0] == 1


def test_align_lane_catches_exchanged_halves():
    anchor = 345.0
    offset = int(np.floor((anchor - T0) / lm.UI_PS - 17))
    exchange = [("d_a1", "d_b1"), ("d_b1", "d_a1")]
    streams, words = lane_streams(offset, anchor, exchange)
    _, aligned = lm.align_lane(streams, words, SENT, T0, anchor)
    assert lm.count_errors(aligned, SENT)[0] > 10


def test_align_lane_refuses_a_missing_stream():
    streams, words = lane_streams(0, 345.0)
    del streams["d_a3"]
    with pytest.raises(lm.MeasureError):
        lm.align_lane(streams, words, SENT, T0, 345.0)


# histories and eye

def test_histories_need_two_periods_on_one_parity():
    one_period = [n for n in range(6, 6 + 127) if n % 2 == 0]
    two_periods = [n for n in range(6, 6 + 254) if n % 2 == 0]
    assert lm.histories(one_period, SENT) == 64
    assert lm.histories(two_periods, SENT) == 127


def eye_signal(levels, first_bit):
    """Summing node that holds levels[k] from 20 ps before to 20 ps after instant k, zero elsewhere."""
    instants = 10000.0 + 200.0 * np.arange(len(levels))
    time = np.sort(np.concatenate([instants - 20.0, instants + 20.0, [0.0, instants[-1] + 200.0]]))
    summing = np.zeros_like(time)
    for instant, level in zip(instants, levels):
        summing[(time >= instant - 20.0) & (time <= instant + 20.0)] = level
    return instants, first_bit + 2 * np.arange(len(levels)), time, summing


def test_eye_height_known_levels_in_mv():
    index = 40 + 2 * np.arange(60)
    levels = np.where(SENT[index] == 1, 0.25, -0.15)
    instants, index, time, summing = eye_signal(levels, 40)
    assert lm.eye_height_mv(instants, index, time, summing, SENT, index) == pytest.approx(400.0)
    assert lm.eye_height_mv(instants, index, time, -summing, SENT, index) == pytest.approx(-400.0)


@pytest.mark.parametrize("worst_first", [True, False])
def test_eye_height_takes_the_worst_in_either_order(worst_first):
    index = 40 + 2 * np.arange(60)
    levels = np.where(SENT[index] == 1, 0.25, -0.15)
    ones = np.nonzero(SENT[index] == 1)[0]
    zeros = np.nonzero(SENT[index] == 0)[0]
    levels[ones[0] if worst_first else ones[-1]] = 0.10
    levels[zeros[-1] if worst_first else zeros[0]] = -0.02
    instants, index, time, summing = eye_signal(levels, 40)
    assert lm.eye_height_mv(instants, index, time, summing, SENT, index) == pytest.approx(120.0)


def test_eye_worst_pattern_on_odd_parity_in_the_first_period():
    # The weak history ends at an odd bit of the first period, so half A only meets it in the second
    weak = 61
    pattern = tuple(SENT[weak - 6:weak + 1])
    assert SENT[weak] == 1
    index = 8 + 2 * np.arange(127)
    levels = np.where(SENT[index] == 1, 0.3, -0.3)
    for k, n in enumerate(index):
        if tuple(SENT[n - 6:n + 1]) == pattern:
            levels[k] = 0.05
    assert weak + 127 in set(index)
    instants, index, time, summing = eye_signal(levels, 8)
    first_period = index[index < 8 + 127]
    assert lm.eye_height_mv(instants, index, time, summing, SENT, first_period) == pytest.approx(600.0)
    assert lm.eye_height_mv(instants, index, time, summing, SENT, index) == pytest.approx(350.0)
    assert lm.histories(index, SENT) == 127


def test_assign_instants_recovers_the_bits():
    index = 40 + 2 * np.arange(60)
    levels = np.where(SENT[index] == 1, 0.25, -0.15)
    instants, index, time, summing = eye_signal(levels, 40)
    found = lm.assign_instants(instants, time, summing, SENT, 0, T0)
    assert list(found) == list(index)


def test_assign_instants_refuse_a_wrong_clock_rate():
    instants = 1000.0 + 100.0 * np.arange(20)
    time = np.arange(0.0, 4000.0, 1.0)
    with pytest.raises(lm.MeasureError):
        lm.assign_instants(instants, time, np.zeros_like(time), SENT, 0, T0)


# error path

def latch_signal(instants, levels, threshold_mv, swing=0.25):
    """Error latch output: the decision at each instant, held from 40 ps after it for one period."""
    time = np.arange(0.0, instants[-1] + 400.0, 1.0)
    output = np.full(len(time), -swing)
    for instant, level in zip(instants, levels):
        window = (time >= instant + 40.0) & (time < instant + 240.0)
        output[window] = swing if level * 1e3 > threshold_mv else -swing
    return time, output


def error_case(levels, threshold_mv, swing=0.25):
    instants, index, time, summing = eye_signal(levels, 40)
    latch_time, output = latch_signal(instants, levels, threshold_mv, swing)
    anchor = 400.0
    offset = 44 - lm.ERROR_SLOT - 8 * 2
    octets = np.arange(2, 9)
    centres = anchor + lm.OCTET_PS * octets
    n = 8 * octets + lm.ERROR_SLOT + offset
    summing_fine = np.interp(latch_time, time, summing)
    decided = np.array([int(levels[index == k][0] * 1e3 > threshold_mv) for k in n])
    return dict(e_centres=centres, anchor_phase=anchor, offset=offset, crossings=instants, instants=instants,
                bit_index=index, time=latch_time, latch_output=output, summing=summing_fine), n, decided


def test_error_path_judges_against_the_latch_decision():
    index = 40 + 2 * np.arange(60)
    levels = np.where(SENT[index] == 1, 0.25, -0.15)
    levels[index == 52] = 0.205
    # The latch decides at 215 mV, above the 205 mV sample, so n = 52 must read 0.
    case, n, decided = error_case(levels, 215.0)
    assert list(n[:2]) == [44, 52]
    assert list(decided) == [1, 0, 1, 0, 1, 1, 0]
    case_args = dict(case)
    assert lm.error_path_mismatches(e_bits=decided, **case_args) == (0, 3, 4)

    flipped = decided.copy()
    flipped[:3] ^= 1
    assert lm.error_path_mismatches(e_bits=flipped, **case_args) == (3, 3, 4)


@pytest.mark.parametrize("stuck", [0, 1])
def test_error_path_stuck_bit_mismatches_every_other_value(stuck):
    index = 40 + 2 * np.arange(60)
    levels = np.where(SENT[index] == 1, 0.25, -0.15)
    case, n, decided = error_case(levels, 200.0)
    result = lm.error_path_mismatches(e_bits=np.full(len(n), stuck), **case)
    assert result[0] == result[2 - stuck] == int(np.sum(decided != stuck))


def test_error_path_small_latch_output_is_not_judged():
    index = 40 + 2 * np.arange(60)
    levels = np.where(SENT[index] == 1, 0.25, -0.15)
    case, n, decided = error_case(levels, 200.0, swing=0.05)
    assert lm.error_path_mismatches(e_bits=decided, **case) == (0, 0, 0)


def test_error_path_one_below_zero_is_a_mismatch():
    # A latch that reads 1 on every sample, as with its inputs exchanged, agrees with e0 but not
    # with the summing node where it lies far below every threshold.
    index = 40 + 2 * np.arange(60)
    levels = np.where(SENT[index] == 1, 0.25, -0.15)
    case, n, decided = error_case(levels, -300.0)
    zeros = int(np.sum(SENT[n] == 0))
    assert zeros > 0
    assert lm.error_path_mismatches(e_bits=decided, **case) == (zeros, 0, len(n))


def test_error_path_needs_a_crossing_for_every_bit():
    index = 40 + 2 * np.arange(60)
    levels = np.where(SENT[index] == 1, 0.25, -0.15)
    case, n, decided = error_case(levels, 200.0)
    case["crossings"] = case["crossings"][:-1]
    with pytest.raises(lm.MeasureError):
        lm.error_path_mismatches(e_bits=decided, **case)


# energy

def test_supply_energy_known_value():
    time = np.array([0.0, 1000.0, 5000.0, 9000.0])
    vcc_current = np.full(4, -0.04)
    vdd_current = np.array([-0.01, -0.01, -0.03, -0.03])
    energy = lm.supply_energy_j(time, [(2.5, vcc_current), (1.2, vdd_current)], 1000.0, 4200.0)
    # 100 mW from vcc, and vdd ramping from 10 mA at 1 ns to 30 mA at 5 ns, so 18 mA on average
    expected = 0.1 * 3.2e-9 + 1.2 * 0.018 * 3.2e-9
    assert energy == pytest.approx(expected, rel=1e-4)


def test_supply_energy_refuses_a_supply_that_absorbs():
    time = np.array([0.0, 5000.0])
    with pytest.raises(lm.MeasureError):
        lm.supply_energy_j(time, [(2.5, np.array([0.04, 0.04]))], 0.0, 3200.0)


def test_energy_per_bit_adds_eight_branches():
    # 150 mW for 3.2 ns carries 32 bits: 15 pJ a bit, and 8 x 1.5 mW adds 1.2 pJ
    lane_energy = 0.15 * 3.2e-9
    assert lm.energy_pj_per_bit(lane_energy, 3200.0, 1500.0) == pytest.approx(16.2)
    with pytest.raises(lm.MeasureError):
        lm.energy_pj_per_bit(lane_energy, 3200.0, float("nan"))


def test_word_window_whole_periods_only():
    edges = 1000.0 + 3200.0 * np.arange(6)
    assert lm.word_window(edges, 2000.0, 30000.0) == (4200.0, 17000.0)
    with pytest.raises(lm.MeasureError):
        lm.word_window(np.array([1000.0, 2600.0, 4200.0]), 0.0, 30000.0)


# files and decks

def test_read_columns_case():
    columns = lm.read_columns(CASES / "lane_columns.data", ["a", "b"])
    assert columns["time"][3] == pytest.approx(30.0)
    assert columns["b"][4] == pytest.approx(-0.2)


def test_read_columns_garbled_and_missing():
    with pytest.raises(lm.MeasureError):
        lm.read_columns(CASES / "lane_garbled.data", ["a", "b"])
    with pytest.raises(lm.MeasureError):
        lm.read_columns(CASES / "lane_columns.data", ["a", "b", "c"])
    with pytest.raises(lm.MeasureError):
        lm.read_columns(CASES / "lane_absent.data", ["a", "b"])


def test_missing_side_deck_fails(tmp_path):
    with pytest.raises(lane.LaneError):
        lane.side_deck(tmp_path / "absent.sp", tmp_path / "h.spice", tmp_path / "c.spice", tmp_path,
                       "cmos_branch", {})


def test_printed_value_must_be_a_number():
    assert lane.printed_value("x\nbranch_power_uw = 1.25e+02\n", "branch_power_uw") == 125.0
    with pytest.raises(lane.LaneError):
        lane.printed_value("branch_power_uw = nan\n", "branch_power_uw")
    with pytest.raises(lane.LaneError):
        lane.printed_value("nothing here\n", "branch_power_uw")


CODES = {"ctle": 5, "tap1": 32, "tap2": 0, "dlev": 33, "trim": 8}


def test_code_pins_msb_first():
    pins = dict(lane.all_code_pins(CODES))
    names = [pin for pin, _ in lane.all_code_pins(CODES)]
    assert names[:3] == ["ctle2", "ctle1", "ctle0"]
    assert "tap1_5" in pins and "trim3" in pins and "dlev0" in pins
    value = sum(pins[f"tap1_{bit}"] << bit for bit in range(6))
    assert value == CODES["tap1"]
    codes = dict(CODES, tap2=19)
    pins = dict(lane.all_code_pins(codes))
    assert [pins[f"tap2_{bit}"] for bit in range(4, -1, -1)] == [1, 0, 0, 1, 1]
    with pytest.raises(lane.LaneError):
        lane.all_code_pins(dict(codes, dlev=64))


def test_prbs_source_edges_and_sign():
    assert lane.prbs_pwl([1, 1, 0], 0.4) == "0p 0 200p 0 250p 0.4 400p 0.4 450p -0.4"
    assert lane.prbs_pwl([1, 1, 0], -0.4) == "0p 0 200p 0 250p -0.4 400p -0.4 450p 0.4"



def test_read_columns_repeated_time_keeps_last(tmp_path):
    path = tmp_path / "repeat.data"
    rows = ["time a", "0 0", "1e-11 1", "2e-11 2", "2e-11 3", "3e-11 4"] + [f"{n}e-11 {n + 1}" for n in range(4, 12)]
    path.write_text("\n".join(rows) + "\n")
    columns = lm.read_columns(path, ["a"])
    assert list(columns["time"][:4]) == pytest.approx([0.0, 10.0, 20.0, 30.0])
    assert columns["a"][2] == pytest.approx(3.0)


def test_read_columns_time_going_back_fails(tmp_path):
    path = tmp_path / "back.data"
    rows = ["time a"] + [f"{n}e-11 {n}" for n in range(12)] + ["5e-11 0"]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(lm.MeasureError):
        lm.read_columns(path, ["a"])


# whole lane on synthetic waveforms

LANE_BITS = np.array(lm.prbs7(lane.BIT_COUNT))
ANCHOR = 345.0
OFFSET = -16
FIRST_CROSSING = 4017.0
DELAY = 35.0
# Half A decides the even bits from bit 18 on, one every cka period
FIRST_DECIDED = 18
THRESHOLD_MV = 200.0
WEAK_ONE, WEAK_ZERO, OUTSIDE_ONE = 0.11, -0.03, 0.01


def held(time, starts, values, width):
    """A 0/1.2 V signal holding values[k] from starts[k] for width ps, with 10 ps ramps."""
    signal = np.zeros_like(time)
    for start, value in zip(starts, values):
        signal[(time >= start) & (time < start + width)] = 1.2 * value
    return np.convolve(signal, np.ones(11) / 11, mode="same")


def bit(n):
    return int(LANE_BITS[n]) if 0 <= n < len(LANE_BITS) else 0


def summing_levels(first_decided):
    """Level at each decision of half A: 0.25 V for a 1, -0.15 V for a 0, and three odd ones."""
    decided = first_decided + 2 * np.arange(170)
    levels = np.array([0.25 if bit(n) else -0.15 for n in decided])
    ones = [k for k, n in enumerate(decided) if bit(n) and 100 < n < 300]
    zeros = [k for k, n in enumerate(decided) if not bit(n) and 100 < n < 300]
    levels[ones[3]] = WEAK_ONE
    levels[zeros[5]] = WEAK_ZERO
    # before any compared bit, so it must stay out of the eye
    early_one = [k for k, n in enumerate(decided) if bit(n) and n < 60][0]
    levels[early_one] = OUTSIDE_ONE
    return decided, levels


def synthetic_lane(stuck_e0=None, word_launch="falling", error_slot=lm.ERROR_SLOT, latch_threshold_mv=THRESHOLD_MV):
    stop = lane.DATA_START_PS + lane.BIT_COUNT * lm.UI_PS
    time = np.arange(0.0, stop, 1.0)
    columns = {"time": time}

    octets = np.arange(0, 45)
    for name, slot in lm.LANE_MAP.items():
        shift = 30.0 if name.startswith("d_b") else 0.0
        values = [bit(8 * j + slot + OFFSET) for j in octets]
        columns[name] = held(time, ANCHOR + lm.OCTET_PS * octets - 400.0 + shift, values, lm.OCTET_PS)

    captures = ANCHOR + 400.0 + 15.0 + lm.OCTET_PS * 4 * np.arange(0, 11)
    columns["clk312"] = held(time, captures, np.ones(len(captures)), lm.WORD_PS / 2)
    launch = captures - lm.WORD_PS / 2 if word_launch == "falling" else captures + 50.0
    for name, slot in lm.WORD_MAP.items():
        values = [bit(8 * int(np.rint((c - ANCHOR - 400.0) / lm.OCTET_PS)) + slot + OFFSET) for c in captures]
        columns[name] = held(time, launch, values, lm.WORD_PS)

    crossings = FIRST_CROSSING + 2 * lm.UI_PS * np.arange(170)
    columns["cka"] = 0.3 * np.sin(2 * np.pi * (time - FIRST_CROSSING) / (2 * lm.UI_PS))
    decided, levels = summing_levels(FIRST_DECIDED)
    summing = np.zeros_like(time)
    for instant, level in zip(crossings + DELAY, levels):
        summing[np.abs(time - instant) <= 10.0] = level
    columns["sum_a"] = summing

    latch = np.full(len(time), -0.25)
    for instant, level in zip(crossings + DELAY, levels):
        latch[(time >= instant + 40.0) & (time < instant + 240.0)] = 0.25 if level * 1e3 > latch_threshold_mv else -0.25
    columns["err_q"] = latch
    level_of = dict(zip(decided, levels))
    errors = [int(level_of.get(8 * j + error_slot + OFFSET, -1.0) * 1e3 > latch_threshold_mv) for j in octets]
    if stuck_e0 is not None:
        errors = [stuck_e0] * len(octets)
    columns["e0"] = held(time, ANCHOR + lm.OCTET_PS * octets - 400.0, errors, lm.OCTET_PS)

    columns["i_vcc"] = np.full(len(time), -0.02)
    columns["i_vdd"] = np.full(len(time), -0.01)
    columns["i_iref"] = np.full(len(time), -0.001)
    return columns


@pytest.fixture
def supplies(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VCC", "2.5")


def test_synthetic_lane_known_figures(supplies):
    figures = lane.measure(synthetic_lane(), LANE_BITS, DELAY)
    assert figures["offset"] == OFFSET
    assert figures["stream_errors"] == 0
    assert figures["bits_checked"] == 8 * 33
    assert figures["eye_height_mv"] == pytest.approx(1e3 * (WEAK_ONE - WEAK_ZERO), abs=0.01)
    assert figures["even_histories"] == 127
    assert figures["error_mismatches"] == 0
    assert figures["error_judged_0"] >= lm.ERROR_JUDGED_MIN
    assert figures["error_judged_1"] >= lm.ERROR_JUDGED_MIN
    assert lane.failures_of(figures, 0) == []
    # 50 mW from vcc, 12 mW from vdd and 1.2 mW through the reference, over the seven whole word
    # periods between the captures at 7160 and 29560 ps
    assert figures["energy_window_ps"] == pytest.approx(7 * lm.WORD_PS, abs=0.5)
    assert figures["lane_energy_j"] == pytest.approx(0.0632 * 7 * lm.WORD_PS * 1e-12, rel=1e-4)


def test_synthetic_lane_latch_threshold_below_the_static_figure(supplies):
    # The latch decides at 100 mV, so the weak 1 at 110 mV reads 1, and e0 follows the latch.
    figures = lane.measure(synthetic_lane(latch_threshold_mv=100.0), LANE_BITS, DELAY)
    assert figures["error_mismatches"] == 0
    assert lane.failures_of(figures, 0) == []


def test_synthetic_lane_eye_at_the_crossing_differs(supplies):
    figures = lane.measure(synthetic_lane(), LANE_BITS, 0.0)
    assert figures["eye_height_mv"] == pytest.approx(0.0, abs=0.01)


def test_synthetic_lane_with_the_other_parity(supplies, monkeypatch):
    # Half A on the odd bits: the lane map and the alignment both move by one bit.
    offset = OFFSET + 1
    monkeypatch.setattr(sys.modules[__name__], "OFFSET", offset)
    monkeypatch.setattr(sys.modules[__name__], "FIRST_DECIDED", FIRST_DECIDED + 1)
    figures = lane.measure(synthetic_lane(), LANE_BITS, DELAY)
    assert figures["offset"] == offset
    assert figures["stream_errors"] == 0
    assert figures["eye_height_mv"] == pytest.approx(1e3 * (WEAK_ONE - WEAK_ZERO), abs=0.01)
    assert figures["error_mismatches"] == 0


@pytest.mark.parametrize("stuck", [0, 1])
def test_synthetic_lane_stuck_e0_fails(supplies, stuck):
    figures = lane.measure(synthetic_lane(stuck_e0=stuck), LANE_BITS, DELAY)
    judged = figures[f"error_judged_{1 - stuck}"]
    assert judged >= lm.ERROR_JUDGED_MIN
    assert figures["error_mismatches"] == judged


def test_stuck_e0_with_no_judged_ones_fails(supplies):
    # With the latch's threshold above every 1, a stuck-low e0 meets no sample it could get wrong.
    figures = lane.measure(synthetic_lane(stuck_e0=0, latch_threshold_mv=300.0), LANE_BITS, DELAY)
    assert figures["error_mismatches"] == 0
    assert figures["error_judged_1"] == 0
    assert any("should read 1" in reason for reason in lane.failures_of(figures, 0))


def test_synthetic_lane_wrong_error_slot_mismatches(supplies):
    figures = lane.measure(synthetic_lane(error_slot=lm.ERROR_SLOT + 2), LANE_BITS, DELAY)
    assert figures["error_mismatches"] > 3


def test_word_launched_on_the_capture_edge_fails(supplies):
    figures = lane.measure(synthetic_lane(word_launch="rising"), LANE_BITS, DELAY)
    assert figures["stream_errors"] > 10


def test_demux_errors_fail_the_lane(supplies):
    figures = lane.measure(synthetic_lane(), LANE_BITS, DELAY)
    assert lane.failures_of(figures, 0) == []
    assert lane.failures_of(figures, 2)


# repeated subcircuits in the cells file

def test_identical_repeats_pass():
    text = (CASES / "lane_repeat_same.sp").read_text()
    assert len(lane.subcircuit_bodies(text)["cml_latch"]) == 2
    lane.check_repeated_subcircuits(text)


def test_differing_repeats_fail():
    with pytest.raises(lane.LaneError, match="cml_latch"):
        lane.check_repeated_subcircuits((CASES / "lane_repeat_differs.sp").read_text())


def test_unclosed_subcircuit_fails():
    with pytest.raises(lane.LaneError):
        lane.subcircuit_bodies(".subckt a x y\nr1 x y 1k\n")


# codes from the model

class FakeModel:
    def __init__(self, found=None, error=None):
        self.found, self.error = found, error

    def train(self, header, netlist, folder, bits=None, data_start_ps=None):
        if self.error:
            raise self.error
        return dict(self.found)


GOOD_TRAINING = {"ctle": 4, "tap1": 30, "tap2": 2, "dlev": 35, "trim": 9, "clock_phase_deg": 412.0,
                 "sampling_delay_ps": 33.5, "model_eye_mv": 150.0}


def test_setup_from_the_model(monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, "model", FakeModel(GOOD_TRAINING))
    setup = lane.lane_setup(tmp_path / "h", tmp_path / "n", tmp_path, [0, 1])
    assert setup.codes == {"ctle": 4, "tap1": 30, "tap2": 2, "dlev": 35, "trim": 9}
    assert setup.clock_phase_deg == pytest.approx(52.0)
    assert setup.sampling_delay_ps == pytest.approx(33.5)
    assert setup.model_eye_mv == pytest.approx(150.0)
    assert setup.found_by == "model"
    deck = lane.lane_deck(tmp_path / "h", tmp_path / "n", tmp_path / "c", False, False, [0, 1, 1], setup,
                          tmp_path / "start.ic")
    assert "sin(0 0.3 5g 171.111p 0 0)" in deck and "sin(0 0.3 5g 171.111p 0 180)" in deck
    assert "vtap2_1 tap2_1 0 {vdd*1}" in deck


@pytest.mark.parametrize("change", [{"tap1": 64}, {"dlev": 3.5}, {"sampling_delay_ps": float("nan")},
                                    {"sampling_delay_ps": -60.0}, {"clock_phase_deg": "late"}])
def test_unusable_training_fails(monkeypatch, tmp_path, change):
    monkeypatch.setitem(sys.modules, "model", FakeModel(dict(GOOD_TRAINING, **change)))
    with pytest.raises(lane.LaneError):
        lane.lane_setup(tmp_path / "h", tmp_path / "n", tmp_path, [0, 1])


def test_sampling_instant_just_before_the_crossing(monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, "model", FakeModel(dict(GOOD_TRAINING, sampling_delay_ps=-0.8)))
    assert lane.lane_setup(tmp_path / "h", tmp_path / "n", tmp_path, [0, 1]).sampling_delay_ps == pytest.approx(-0.8)


def test_missing_model_fails(monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, "model", None)
    with pytest.raises(lane.LaneError, match="codes from the model"):
        lane.lane_setup(tmp_path / "h", tmp_path / "n", tmp_path, [0, 1])


def test_missing_figure_or_failed_training_fails(monkeypatch, tmp_path):
    found = dict(GOOD_TRAINING)
    del found["sampling_delay_ps"]
    monkeypatch.setitem(sys.modules, "model", FakeModel(found))
    with pytest.raises(lane.LaneError):
        lane.lane_setup(tmp_path / "h", tmp_path / "n", tmp_path, [0, 1])
    monkeypatch.setitem(sys.modules, "model", FakeModel(error=RuntimeError("no binary")))
    with pytest.raises(lane.LaneError, match="no binary"):
        lane.lane_setup(tmp_path / "h", tmp_path / "n", tmp_path, [0, 1])


# start of the operating point

def test_pinned_nets_touch_a_transistor_or_are_thermal():
    deck = (CASES / "lane_start_deck.sp").read_text()
    assert lane.pinned_nets(deck) == ["a", "b", "xcell.tail", "xcell.xq1.t"]


def test_pinned_nets_need_a_thermal_node():
    deck = "* no HBT\nxm1 d g 0 0 sg13_lv_nmos\nvdd d 0 1.2\n"
    with pytest.raises(lane.LaneError, match="thermal"):
        lane.pinned_nets(deck)


def test_settle_deck_starts_like_the_transient_operating_point():
    static = "* lane\nvvcc vcc 0 2.5\n.end\n"
    deck = lane.settle_deck(static, ["a", "xcell.xq1.t"], 200.0, "lane_settle.raw")
    assert deck.startswith("* lane\nvvcc vcc 0 2.5\n") and deck.count(".end\n") == 1
    assert "tran 50p 300n 280n 200p uic" in deck
    assert "save a xcell.xq1.t vvcc#branch" in deck
    assert "write lane_settle.raw" in deck and "optran" not in deck


def settle_vectors(start_ma, end_ma, nets=("a", "xcell.xq1.t")):
    time = np.linspace(280e-9, 300e-9, 11)
    vectors = {"time": time, "vvcc#branch": -np.linspace(start_ma, end_ma, 11) * 1e-3}
    for number, net in enumerate(nets):
        vectors[net] = np.linspace(0.0, 1.0 + number, 11)
    return vectors


def test_settled_values_at_the_last_point():
    values, change = lane.settled_values(settle_vectors(63.6, 63.7), ["a", "xcell.xq1.t"])
    assert values == {"a": pytest.approx(1.0), "xcell.xq1.t": pytest.approx(2.0)}
    assert change == pytest.approx(100 * 0.1 / 63.7, rel=1e-6)
    _, falling = lane.settled_values(settle_vectors(63.7, 63.6), ["a"])
    assert falling == pytest.approx(-100 * 0.1 / 63.6, rel=1e-6)


@pytest.mark.parametrize("start, end", [(63.0, 63.7), (63.7, 63.0)])
def test_unsettled_supply_fails_the_settle(start, end):
    with pytest.raises(lane.LaneError, match="still moved"):
        lane.settled_values(settle_vectors(start, end), ["a"])


def test_settle_without_a_net_or_current_fails():
    with pytest.raises(lane.LaneError, match="xcell.gone"):
        lane.settled_values(settle_vectors(63.7, 63.7), ["a", "xcell.gone"])
    vectors = settle_vectors(63.7, 63.7)
    del vectors["vvcc#branch"]
    with pytest.raises(lane.LaneError, match="vcc current"):
        lane.settled_values(vectors, ["a"])
    stopped = settle_vectors(63.7, 63.7)
    stopped["time"] = np.linspace(280e-9, 281e-9, 11)
    with pytest.raises(lane.LaneError, match="ended"):
        lane.settled_values(stopped, ["a"])


def write_settle_raw(path, nets):
    vectors = settle_vectors(63.69, 63.7, nets)
    names = ["time"] + [f"v({net})" for net in nets] + ["i(vvcc)"]
    columns = [vectors["time"]] + [vectors[net] for net in nets] + [vectors["vvcc#branch"]]
    header = (f"Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: {len(names)}\n"
              f"No. Points: {len(columns[0])}\nVariables:\n"
              + "".join(f"\t{n}\t{name}\tvoltage\n" for n, name in enumerate(names)) + "Binary:\n")
    path.write_bytes(header.encode() + np.column_stack(columns).astype("<f8").tobytes())


def test_settle_repeated_at_the_smaller_step(monkeypatch, tmp_path):
    static = (CASES / "lane_start_deck.sp").read_text() + ".end\n"
    steps = []

    def run(path, log):
        text = path.read_text()
        steps.append(text.split(" uic")[0].split()[-1])
        if steps[-1] == "200p":
            raise lane.LaneError("ngspice failed on lane_settle.sp: Timestep too small")
        write_settle_raw(tmp_path / "lane_settle.raw", lane.pinned_nets(static))

    monkeypatch.setattr(lane, "run_ngspice", run)
    start, how = lane.settled_from_zero(static, tmp_path)
    assert steps == ["200p", "50p"] and how.startswith("settled from zero in 300 ns at 50 ps steps from 50 ps")
    cards = start.read_text().splitlines()
    assert cards[0].startswith("* lane settled from zero in 300 ns at 50 ps steps from 50 ps")
    assert cards[1:] == [".ic v(a)=1", ".ic v(b)=2", ".ic v(xcell.tail)=3", ".ic v(xcell.xq1.t)=4"]


def test_settle_tried_last_from_a_smaller_first_step(monkeypatch, tmp_path):
    static = (CASES / "lane_start_deck.sp").read_text() + ".end\n"
    tried = []

    def run(path, log):
        tran = next(line for line in path.read_text().splitlines() if line.startswith("tran "))
        tried.append((tran.split()[1], tran.split()[4]))
        if tried[-1][0] == "50p":
            raise lane.LaneError("ngspice failed on lane_settle.sp: Timestep too small")
        write_settle_raw(tmp_path / "lane_settle.raw", lane.pinned_nets(static))

    monkeypatch.setattr(lane, "run_ngspice", run)
    start, how = lane.settled_from_zero(static, tmp_path)
    assert tried == [("50p", "200p"), ("50p", "50p"), ("20p", "200p")]
    assert how.startswith("settled from zero in 300 ns at 200 ps steps from 20 ps")
    assert start.read_text().startswith("* lane settled from zero in 300 ns at 200 ps steps from 20 ps")


def test_settle_that_stops_at_every_step_fails(monkeypatch, tmp_path):
    static = (CASES / "lane_start_deck.sp").read_text() + ".end\n"

    def run(path, log):
        raise lane.LaneError("ngspice failed on lane_settle.sp: Timestep too small")

    monkeypatch.setattr(lane, "run_ngspice", run)
    with pytest.raises(lane.LaneError, match="every step size"):
        lane.settled_from_zero(static, tmp_path)


# committed settled states

@pytest.fixture
def stored_starts(monkeypatch, tmp_path):
    """A start folder of its own, the tt corner, and a settle from zero that counts its runs."""
    folder = tmp_path / "lane_start"
    monkeypatch.setattr(lane, "START_FOLDER", folder)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv(lane.WRITE_START, raising=False)
    runs = []

    def run(path, log):
        runs.append(path.name)
        write_settle_raw(path.parent / "lane_settle.raw", lane.pinned_nets(path.read_text()))

    monkeypatch.setattr(lane, "run_ngspice", run)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    return folder, run_folder, runs


def start_deck(tmp_path, vcc="2.5"):
    """The start case's circuit behind an include, as the lane deck holds its cells."""
    cells = tmp_path / "cells.sp"
    cells.write_text((CASES / "lane_start_deck.sp").read_text().replace("vcc 0 2.5", f"vcc 0 {vcc}"))
    return f"* lane\n.include {cells}\nrload b 0 1k\n.end\n"


def test_written_state_starts_the_next_run(stored_starts, monkeypatch, tmp_path):
    folder, run_folder, runs = stored_starts
    static = start_deck(tmp_path)
    monkeypatch.setenv(lane.WRITE_START, "1")
    start, how = lane.settled_start(static, run_folder, "lane")
    assert runs == ["lane_settle.sp"] and "written to" in how
    stored = (folder / "lane_tt.ic").read_text().splitlines()
    assert stored[0] == "* Settled state of bench lane at tt, written by make lane-start"
    assert stored[1] == f"* static deck sha256 {lane.deck_fingerprint(static)}"
    assert [line for line in stored if line.startswith(".ic")] == start.read_text().splitlines()[1:]

    monkeypatch.delenv(lane.WRITE_START)
    (run_folder / "lane_start.ic").unlink()
    start, how = lane.settled_start(static, run_folder, "lane")
    assert runs == ["lane_settle.sp"] and how.startswith("started from the settled state in ")
    assert start == run_folder / "lane_start.ic" and start.read_text() == (folder / "lane_tt.ic").read_text()
    lane.check_start(static, start)


@pytest.mark.parametrize("name, corner", [("lane_swapped", "tt"), ("lane", "ss_hot")])
def test_state_of_another_bench_or_corner_is_not_taken(stored_starts, monkeypatch, tmp_path, name, corner):
    folder, run_folder, runs = stored_starts
    static = start_deck(tmp_path)
    monkeypatch.setenv(lane.WRITE_START, "1")
    lane.settled_start(static, run_folder, "lane")
    monkeypatch.delenv(lane.WRITE_START)
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    _, how = lane.settled_start(static, run_folder, name)
    assert runs == ["lane_settle.sp"] * 2
    assert f"lane_start/{name}_{corner}.ic is missing, so the deck settles from zero" in how


def test_state_of_a_changed_deck_is_not_taken(stored_starts, monkeypatch, tmp_path):
    folder, run_folder, runs = stored_starts
    monkeypatch.setenv(lane.WRITE_START, "1")
    lane.settled_start(start_deck(tmp_path), run_folder, "lane")
    monkeypatch.delenv(lane.WRITE_START)
    _, how = lane.settled_start(start_deck(tmp_path, vcc="2.375"), run_folder, "lane")
    assert runs == ["lane_settle.sp"] * 2 and "was written from another deck" in how


def test_fingerprint_follows_the_circuit_not_its_comments(tmp_path):
    first = lane.deck_fingerprint(start_deck(tmp_path))
    assert lane.deck_fingerprint(start_deck(tmp_path).replace("* lane", "* the lane\n\n* at tt")) == first
    assert lane.deck_fingerprint(start_deck(tmp_path).replace("1k", "1.1k")) != first
    assert lane.deck_fingerprint(start_deck(tmp_path, vcc="2.375")) != first
    with pytest.raises(lane.LaneError, match="cannot read"):
        lane.deck_fingerprint(f"* lane\n.include {tmp_path / 'absent.sp'}\n")


def test_start_needs_a_corner(stored_starts, monkeypatch, tmp_path):
    _, run_folder, runs = stored_starts
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(lane.LaneError, match="SIGNOFF_CORNER"):
        lane.settled_start(start_deck(tmp_path), run_folder, "lane")
    assert runs == []


def test_committed_states_name_the_deck_they_were_written_from():
    stored = sorted(lane.START_FOLDER.glob("*.ic"))
    assert {path.stem for path in stored} >= {f"{name}_{corner}" for name in ("lane", "soa")
                                             for corner in ("tt", "ss_hot", "ss_cold", "ff_cold")} | {"lane_swapped_tt"}
    for path in stored:
        assert lane.stored_fingerprint(path) is not None, path.name


SETUP = lane.Setup(CODES, 46.0, 0.0, "test")


def test_lane_deck_pins_the_settled_state(tmp_path):
    deck = lane.lane_deck(tmp_path / "h", tmp_path / "n", tmp_path / "c", False, False, [0, 1, 1], SETUP,
                          start=tmp_path / "lane_start.ic")
    assert f".include {tmp_path / 'lane_start.ic'}" in deck
    assert "optran" not in deck and "uic" not in deck
    with pytest.raises(lane.LaneError, match="start file"):
        lane.lane_deck(tmp_path / "h", tmp_path / "n", tmp_path / "c", False, False, [0, 1, 1], SETUP)
    static = lane.lane_deck(tmp_path / "h", tmp_path / "n", tmp_path / "c", True, True, [0, 1, 1], SETUP)
    assert ".include" in static and "lane_start.ic" not in static and ".control" not in static
    assert "vswap swap 0 {vdd*1}" in static and "vrst rst_n 0 0" in static


# settling of the supply

EDGES = np.arange(8) * lm.WORD_PS


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_supply_drift_of_a_ramp(sign):
    time = np.arange(0.0, EDGES[-1] + 1.0, 5.0)
    # 40 mA rising to 47 mA, delivered by the source as ngspice gives it
    current = -(40.0 + 7.0 * time / EDGES[-1]) * 1e-3
    centres = (EDGES[:-1] + EDGES[1:]) / 2
    expected = 100 * 7.0 * (centres[-1] - centres[0]) / EDGES[-1] / 43.5
    assert lm.supply_drift_pct(time, sign * current, EDGES) == pytest.approx(expected, rel=1e-3)
    assert lm.supply_drift_pct(time, sign * current[::-1], EDGES) == pytest.approx(-expected, rel=1e-3)


def test_supply_drift_ignores_ripple_inside_a_word():
    time = np.arange(0.0, EDGES[-1] + 1.0, 5.0)
    current = -(45.0 + 3.0 * np.sin(2 * np.pi * time / lm.WORD_PS)) * 1e-3
    assert abs(lm.supply_drift_pct(time, current, EDGES)) < 0.01


def test_supply_drift_needs_edges_and_current():
    time = np.arange(0.0, EDGES[-1] + 1.0, 5.0)
    with pytest.raises(lm.MeasureError):
        lm.supply_drift_pct(time, np.full_like(time, -0.04), EDGES[:3])
    with pytest.raises(lm.MeasureError):
        lm.supply_drift_pct(time, np.zeros_like(time), EDGES)


def test_unsettled_supply_fails_the_lane():
    figures = {"error_judged_0": 10, "error_judged_1": 10, "supply_drift_pct": 14.9}
    assert any("settled" in reason for reason in lane.failures_of(figures, 0))
    assert lane.failures_of(dict(figures, supply_drift_pct=-0.4), 0) == []


def test_drawn_cell_missing_from_the_netlist_fails():
    with pytest.raises(lane.LaneError, match="no subcircuit dfe_half"):
        lane.drawn_instances(CASES / "drawn_no_cell.sp")
