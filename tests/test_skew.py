"""Tests of the skew bench's measurements on signals with known answers."""

import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import skew  # noqa: E402
import skewmeasure as sm  # noqa: E402

CASES = ROOT / "tests" / "cases"
PREDICTED = {0: 21.6, 180: 121.2}
CLOCK_PS = {0: 28.7, 180: 128.7}
STEP_PS = 0.5


def master_value(offset, flip, since_crossing):
    """A latch that regenerates from an imbalance proportional to how early the edge came."""
    gain = 0.02 * np.exp(since_crossing / 6.0)
    return 0.36 * np.tanh(gain * (flip - offset))


def synthetic(schedule, flips, clock_ps=CLOCK_PS, memory_ps=0.0):
    """Waveforms of a bench run whose latches flip at the given offsets.

    flips maps (swap, phase, polarity) to the flip offset. Each latch's q and master hold the
    response to the ladder point that its clock edge catches until its next clock edge. A latch
    with memory favours its previous decision: its flip comes memory_ps later when that decision
    was the new level and memory_ps earlier when it was the old one.
    """
    stop = schedule.time + sm.PERIOD_PS
    time = np.arange(0.0, stop, STEP_PS)
    columns = {"time": time}
    # the swap hands half A the odd clock and half B the even one
    swapped = np.zeros_like(time, dtype=bool)
    for at, swap in schedule.swap:
        swapped[time >= at] = bool(swap)
    for name, phase in (("cka", 0), ("ckb", 180)):
        own = np.sin(2 * np.pi * (time - clock_ps[phase]) / sm.PERIOD_PS)
        other = np.sin(2 * np.pi * (time - clock_ps[180 - phase]) / sm.PERIOD_PS)
        columns[name] = np.where(swapped, other, own)
    for latch in "ab":
        columns[f"q_{latch}"] = np.full_like(time, -0.25)
        columns[f"master_{latch}"] = np.full_like(time, -0.3)
    previous = {"a": -1, "b": -1}
    for point in sorted(schedule.samples, key=lambda point: point.edge):
        latch = sm.sampler(point.swap, point.phase)
        clock_phase = point.phase
        crossing = clock_ps[clock_phase] + sm.PERIOD_PS * round((point.edge - clock_ps[clock_phase]) / sm.PERIOD_PS)
        flip = flips[(point.swap, point.phase, point.polarity)]
        flip += memory_ps if previous[latch] == point.polarity else -memory_ps
        window = (time >= crossing) & (time < crossing + sm.PERIOD_PS)
        took_new = point.offset < flip
        previous[latch] = point.polarity if took_new else -point.polarity
        columns[f"q_{latch}"][window] = 0.25 * point.polarity * (1 if took_new else -1)
        columns[f"master_{latch}"][window] = point.polarity * master_value(point.offset, flip, time[window] - crossing)
    for name in ("sum_a", "sum_b"):
        columns[name] = 0.2 * np.sin(2 * np.pi * time / 400.0)
    return columns


# off every ladder point, so that no reading sits exactly on a flip
FLIPS = {(0, 0, 1): 0.43, (0, 0, -1): -0.17, (0, 180, 1): 0.92, (0, 180, -1): 0.56,
         (1, 0, 1): -0.62, (1, 0, -1): -1.13, (1, 180, 1): 0.22, (1, 180, -1): -0.38}


def test_known_flips_give_instants_and_skew():
    schedule = skew.residual_schedule(8, skew.by_edge(PREDICTED), offsets=tuple(np.arange(-1.2, 1.25, 0.1)))
    readings = sm.read_points(schedule.samples, synthetic(schedule, FLIPS), skew.LATENCY_PS)
    found = sm.instants(readings)
    phase0, phase180 = found[("residual", 0, 0)], found[("residual", 0, 180)]
    assert phase0["rising"] == pytest.approx(PREDICTED[0] + 0.43, abs=0.02)
    assert phase0["falling"] == pytest.approx(PREDICTED[0] - 0.17, abs=0.02)
    assert phase0["instant"] == pytest.approx(PREDICTED[0] + 0.13, abs=0.02)
    assert phase180["instant"] == pytest.approx(PREDICTED[180] + 0.74, abs=0.02)
    assert sm.skew_ps(found, "residual", 0) == pytest.approx(0.74 - 0.13 - 0.4, abs=0.03)


@pytest.mark.parametrize("memory_ps", [0.8, 0.3])
def test_memory_of_the_last_decision_leaves_the_instants(memory_ps):
    offsets = tuple(np.round(np.arange(-2.5, 2.55, 0.1), 2))
    schedule = skew.residual_schedule(8, skew.by_edge(PREDICTED), offsets=offsets)
    columns = synthetic(schedule, FLIPS, memory_ps=memory_ps)
    found = sm.instants(sm.read_points(schedule.samples, columns, skew.LATENCY_PS))
    phase0, phase180 = found[("residual", 0, 0)], found[("residual", 0, 180)]
    assert phase0["instant"] == pytest.approx(PREDICTED[0] + 0.13, abs=0.03)
    assert phase180["instant"] == pytest.approx(PREDICTED[180] + 0.74, abs=0.03)
    # half A meets its rising edges early to late and half B its falling ones
    assert phase0["rising"] - phase0["falling"] == pytest.approx(0.6 + 2 * memory_ps, abs=0.05)
    assert phase180["rising"] - phase180["falling"] == pytest.approx(0.36 - 2 * memory_ps, abs=0.05)


def test_latch_that_favours_the_other_decision_fails():
    offsets = tuple(np.round(np.arange(-2.5, 2.55, 0.1), 2))
    schedule = skew.residual_schedule(8, skew.by_edge(PREDICTED), offsets=offsets)
    readings = sm.read_points(schedule.samples, synthetic(schedule, FLIPS, memory_ps=-0.8), skew.LATENCY_PS)
    with pytest.raises(sm.MeasureError, match="not monotonic"):
        sm.instants(readings)


def test_coarse_ladder_interpolates_between_decisions():
    schedule = skew.raw_schedule(skew.by_edge(PREDICTED))
    found = sm.instants(sm.read_points(schedule.samples, synthetic(schedule, FLIPS), skew.LATENCY_PS))
    assert sm.skew_ps(found, "raw", 0) == pytest.approx(0.74 - 0.13 - 0.4, abs=0.1)
    assert sm.skew_ps(found, "raw", 1) == pytest.approx(-0.08 + 0.875 - 0.4, abs=0.1)


def test_swap_on_takes_phase_0_from_half_b():
    assert sm.sampler(0, 0) == "a" and sm.sampler(0, 180) == "b"
    assert sm.sampler(1, 0) == "b" and sm.sampler(1, 180) == "a"
    # half B's clock leads half A's by half a period with the swap on
    schedule = skew.raw_schedule(skew.by_edge(PREDICTED))
    columns = synthetic(schedule, FLIPS)
    readings = sm.read_points([p for p in schedule.samples if p.swap == 1], columns, skew.LATENCY_PS)
    for point, crossing, _, _ in readings:
        assert (crossing - CLOCK_PS[point.phase]) % sm.PERIOD_PS == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("late, early, expected", [(121.2, 21.6, -0.4), (122.0, 21.6, 0.4), (121.6, 22.0, -0.4)])
def test_skew_sign_in_both_orders(late, early, expected):
    found = {("x", 0, 0): {"instant": early}, ("x", 0, 180): {"instant": late}}
    assert sm.skew_ps(found, "x", 0) == pytest.approx(expected)


def test_falling_and_rising_edges_are_not_exchanged():
    flips = dict(FLIPS)
    flips[(0, 0, 1)], flips[(0, 0, -1)] = flips[(0, 0, -1)], flips[(0, 0, 1)]
    schedule = skew.residual_schedule(8, skew.by_edge(PREDICTED), offsets=tuple(np.arange(-1.2, 1.25, 0.1)))
    found = sm.instants(sm.read_points(schedule.samples, synthetic(schedule, flips), skew.LATENCY_PS))
    assert found[("residual", 0, 0)]["rising"] == pytest.approx(PREDICTED[0] - 0.17, abs=0.02)
    assert found[("residual", 0, 0)]["falling"] == pytest.approx(PREDICTED[0] + 0.43, abs=0.02)


def test_flip_outside_the_ladder_fails():
    flips = dict(FLIPS)
    flips[(0, 180, 1)] = 5.0
    schedule = skew.residual_schedule(8, skew.by_edge(PREDICTED))
    readings = sm.read_points(schedule.samples, synthetic(schedule, flips), skew.LATENCY_PS)
    with pytest.raises(sm.MeasureError, match="outside"):
        sm.instants(readings)


@pytest.mark.parametrize("decisions", [[1, -1, 1, -1], [-1, -1, 1, 1], [1, 1, 1, 1]])
def test_decisions_that_do_not_flip_once_fail(decisions):
    masters = np.tile(np.array(decisions, dtype=float)[:, None] * 0.05, (1, len(sm.READ_DELAYS_PS)))
    with pytest.raises(sm.MeasureError):
        sm.flip_offset([-1.0, 0.0, 1.0, 2.0], decisions, masters)


def test_garbled_readings_fail():
    masters = np.full((3, len(sm.READ_DELAYS_PS)), 0.05)
    masters[1, 2] = np.nan
    with pytest.raises(sm.MeasureError, match="non-finite"):
        sm.flip_offset([0.0, 1.0, 2.0], [1, 1, -1], masters)
    with pytest.raises(sm.MeasureError, match="ascend"):
        sm.flip_offset([0.0, 2.0, 1.0], [1, 1, -1], np.abs(masters))
    with pytest.raises(sm.MeasureError, match="every master reading"):
        sm.flip_offset([0.0, 1.0], [1, -1], [[0.1], [-0.1]])


def test_missing_clock_fails():
    schedule = skew.residual_schedule(8, skew.by_edge(PREDICTED))
    columns = synthetic(schedule, FLIPS)
    columns["ckb"] = np.full_like(columns["time"], -0.3)
    with pytest.raises(sm.MeasureError, match="never rises"):
        sm.read_points(schedule.samples, columns, skew.LATENCY_PS)


def clocks_with_trim(schedule, delays):
    time = np.arange(0.0, schedule.time + sm.PERIOD_PS, STEP_PS)
    cka = np.sin(2 * np.pi * (time - CLOCK_PS[0]) / sm.PERIOD_PS)
    shift = np.zeros_like(time)
    for at, code in schedule.code:
        shift[time >= at + 20.0] = delays[code]
    ckb = np.sin(2 * np.pi * (time - CLOCK_PS[180] - shift) / sm.PERIOD_PS)
    return time, cka, ckb


def test_trim_table_in_code_order():
    delays = [0.55 * code - 4.4 + (0.2 if code == 11 else 0.0) for code in range(16)]
    schedule = skew.raw_schedule(skew.by_edge(PREDICTED))
    table = sm.trim_delays(*clocks_with_trim(schedule, delays), schedule.trim_windows)
    assert table == pytest.approx(delays, abs=0.01)


def test_trim_table_missing_a_code_fails():
    schedule = skew.raw_schedule(skew.by_edge(PREDICTED))
    time, cka, ckb = clocks_with_trim(schedule, [0.5 * code for code in range(16)])
    with pytest.raises(sm.MeasureError, match="not 0 to 15"):
        sm.trim_delays(time, cka, ckb, schedule.trim_windows[:-1])
    flat = np.full_like(cka, -0.2)
    with pytest.raises(sm.MeasureError, match="no rising clock of half A"):
        sm.trim_delays(time, flat, ckb, schedule.trim_windows)


def test_schedule_gives_each_edge_the_same_history():
    schedule = skew.raw_schedule(skew.by_edge(PREDICTED))
    edges = dict(schedule.edges)
    times = np.array(sorted(edges))
    levels = np.array([edges[t] for t in times])
    assert np.all(levels[1:] != levels[:-1])
    for point in schedule.samples:
        index = np.searchsorted(times, point.edge)
        assert levels[index] == point.polarity
        assert point.edge - times[index - 1] == pytest.approx(sm.HALF_PS, abs=skew.LEAD_PS)
    assert sorted(code for code, _, _ in schedule.trim_windows) == list(range(16))
    assert {(p.swap, p.phase, p.polarity) for p in schedule.samples} == set(FLIPS)


def test_msb_change_gets_the_long_settle():
    schedule = skew.raw_schedule(skew.by_edge(PREDICTED))
    starts = {code: start for code, start, _ in schedule.trim_windows}
    changes = dict((code, at) for at, code in schedule.code)
    assert starts[4] - changes[4] == skew.MSB_SETTLE_PERIODS * sm.PERIOD_PS
    assert starts[5] - changes[5] == skew.TRIM_SETTLE_PERIODS * sm.PERIOD_PS


def raw_found(direct, swapped):
    """Instants whose raw skews are the given ones, with unequal offsets showing on the edges.

    Half A's rising flips lie 0.6 ps after its falling ones with the swap off and 0.2 ps with it
    on, and half B's 0.4 ps before with the swap off and level with it on.
    """
    def flips(instant, apart):
        return {"instant": instant, "rising": instant + apart / 2, "falling": instant - apart / 2}

    return {("raw", 0, 0): flips(21.6, 0.6), ("raw", 0, 180): flips(121.6 + direct, -0.4),
            ("raw", 1, 0): flips(21.6, 0.0), ("raw", 1, 180): flips(121.6 + swapped, 0.2)}


def params(text):
    values = {}
    for line in text.splitlines():
        if line and not line.startswith("#"):
            name, *numbers = line.split()
            values[name] = [float(n) for n in numbers]
    return values


@pytest.mark.parametrize("direct, swapped", [(1.0, -0.2), (-0.2, 1.0)])
def test_calibration_params_split_clock_and_half_skew(direct, swapped):
    trim = [0.5 * code - 4.0 + 0.1 for code in range(16)]
    values = params(skew.calibration_params(raw_found(direct, swapped), trim, (100.0, 15.0), 7))
    assert values["clock_skew_ps"][0] == pytest.approx((direct + swapped) / 2 - 0.1)
    assert values["aperture_b_ps"][0] - values["aperture_a_ps"][0] == pytest.approx((direct - swapped) / 2)
    # half A: (0.6 + 0.2) / 4 ps at 15 mV/ps, half B: (-0.4 + 0) / 4 ps
    assert values["offset_a_mv"][0] == pytest.approx(3.0)
    assert values["offset_b_mv"][0] == pytest.approx(-1.5)
    assert values["trim_ps"] == pytest.approx(trim, abs=1e-4)
    assert values["seed"] == [7.0]
    pulse = np.array(values["pulse_ctle0_mv"])
    assert pulse.max() == pytest.approx(100.0)
    # 1100 edges from -100 to +100 mV at 15 mV/ps
    assert np.max(np.diff(pulse)) / values["pulse_step_ps"][0] * 2 == pytest.approx(15.0, rel=0.02)


def test_calibration_result_reads_the_code():
    text = (CASES / "skew_calibrate_done.txt").read_text()
    assert skew.calibration_result(text) == (9, pytest.approx(-0.415))


@pytest.mark.parametrize("case, message", [("skew_calibrate_failed.txt", "did not finish"),
                                           ("skew_calibrate_garbled.txt", "trim = nine"),
                                           ("skew_calibrate_truncated.txt", "trim 0 times")])
def test_calibration_result_fails_on_bad_output(case, message):
    with pytest.raises(skew.SkewError, match=message):
        skew.calibration_result((CASES / case).read_text())


def test_calibration_needs_a_model_newer_than_its_sources(tmp_path):
    model = tmp_path / "Vtb_top"
    with pytest.raises(skew.SkewError, match="missing"):
        skew.calibrate(tmp_path / "p", tmp_path / "log", model=model, sources=[])
    model.write_text("#!/bin/sh\ncat " + str(CASES / "skew_calibrate_done.txt") + "\n")
    model.chmod(0o755)
    source = tmp_path / "rx_model.sv"
    source.write_text("module rx_model; endmodule\n")
    os.utime(model, (1000, 1000))
    with pytest.raises(skew.SkewError, match="older than"):
        skew.calibrate(tmp_path / "p", tmp_path / "log", model=model, sources=[source])
    os.utime(model, None)
    os.utime(source, (1000, 1000))
    assert skew.calibrate(tmp_path / "p", tmp_path / "log", model=model, sources=[source])[0] == 9


def test_a_model_that_stops_fails(tmp_path):
    model = tmp_path / "Vtb_top"
    model.write_text("#!/bin/sh\necho '%Fatal: rx_model: parameter seed is missing'\nexit 1\n")
    model.chmod(0o755)
    with pytest.raises(skew.SkewError, match="calibrate case failed"):
        skew.calibrate(tmp_path / "p", tmp_path / "log", model=model, sources=[])


def test_residual_ladder_centres_each_edge_on_its_own_flip():
    predicted = {(0, 1): 21.9, (0, -1): 21.3, (180, 1): 122.4, (180, -1): 120.8}
    schedule = skew.residual_schedule(9, predicted)
    for point in schedule.samples:
        assert (point.edge - point.offset) % sm.PERIOD_PS == pytest.approx(predicted[(point.phase, point.polarity)])
    assert schedule.code == [(0.0, 9)]


def test_flip_stays_inside_the_decision_bracket():
    columns = len(sm.READ_DELAYS_PS)
    saturated = np.array([[0.3] * columns, [0.3] * columns, [-0.3] * columns])
    assert sm.flip_offset([0.0, 1.0, 2.0], [1, 1, -1], saturated) == pytest.approx(1.5)
    disagreeing = np.array([[0.3] * columns, [-0.01] * columns, [-0.3] * columns])
    assert sm.flip_offset([0.0, 1.0, 2.0], [1, 1, -1], disagreeing) == pytest.approx(1.5)
    lopsided = np.array([[0.3] * columns, [0.02] * columns, [-0.06] * columns])
    assert sm.flip_offset([0.0, 1.0, 2.0], [1, 1, -1], lopsided) == pytest.approx(1.25)


def expanded_halves(deck):
    """Top-level x and c cards of a deck, with its rx_halves instance replaced by the subcircuit's cards."""
    text = skew.LANE_LEVEL.read_text().replace("\n+", " ")
    body = text[text.index(".subckt rx_halves"):text.index(".ends rx_halves")].splitlines()
    ports = body[0].split()[2:]
    cards = [line.split() for line in deck.replace("\n+", " ").splitlines() if line[:1] in ("x", "c")]
    expanded = []
    for words in cards:
        if words[-1] != "rx_halves":
            expanded.append(words)
            continue
        mapping = dict(zip(ports, words[1:-1]))
        for line in body[1:]:
            if line[:1] in ("x", "c"):
                inner = line.split()
                expanded.append([inner[0]] + [mapping.get(net, net) for net in inner[1:-1]] + [inner[-1]])
    return expanded


def test_deck_loads_both_halves_alike():
    schedule = skew.residual_schedule(8, skew.by_edge(PREDICTED))
    deck = skew.deck(Path("header.spice"), Path("cells.spice"), schedule, schedule.time, "run.data", 1.2)
    instances = expanded_halves(deck)
    assert sum(words[-1] == "dfe_half" for words in instances) == 2

    def loads(*nets):
        return sorted((words[-1] if words[0].startswith("x") else words[-1] + " " + words[0][:3])
                      for words in instances if set(nets) <= set(words[1:-1]))

    assert loads("sum_bp", "sum_bn", "ckb_p", "ckb_n") == ["dfe_half", "err_latch_load"]
    assert loads("sum_ap", "sum_an", "cka_p", "cka_n") == ["dfe_half", "err_latch"]
    assert loads("cka_p", "cka_n") == [name.replace("err_latch_load", "err_latch") for name in loads("ckb_p", "ckb_n")]
    assert loads("qa_p", "qa_n") == loads("qb_p", "qb_n")
    wires = {words[0]: words[-1] for words in instances if words[0].startswith("cw_")}
    for net in ("cka_p", "sum_ap", "qa_p"):
        assert wires[f"cw_{net}"] == wires[f"cw_{net.replace('a', 'b', 1)}"]


def test_deck_takes_the_halves_from_the_lane():
    schedule = skew.residual_schedule(8, skew.by_edge(PREDICTED))
    deck = skew.deck(Path("header.spice"), Path("cells.spice"), schedule, schedule.time, "run.data", 1.2)
    assert f".include {skew.LANE_LEVEL}" in deck
    assert not any(line.split()[-1] in ("dfe_half", "err_latch", "err_latch_load")
                   for line in deck.splitlines() if line[:1] == "x")


def test_node_sets_from_an_operating_point_cover_every_net():
    cards = skew.nodeset_cards(CASES / "skew_op.ic")
    assert ".nodeset v(ib_ctle)=0.7812" in cards
    assert ".nodeset v(xctle.xq1.t)=14.92" in cards
    assert ".nodeset v(xdfea.xqmaster_hold_p2.t)=3.1" in cards
    assert ".nodeset v(vcc)=2.5" in cards and ".nodeset v(sum_ap)=2.21" in cards


@pytest.mark.parametrize("case", ["skew_op_garbled.ic", "skew_op_missing.ic"])
def test_broken_operating_point_fails(case):
    with pytest.raises(skew.SkewError):
        skew.nodeset_cards(CASES / case)


def test_start_sets_every_transistor_net_of_this_deck():
    cards = skew.start_cards((CASES / "skew_nets.sp").read_text(), CASES / "skew_nodesets_fit.sp")
    nets = {card[card.index("v(") + 2:card.index(")")] for card in cards if card.startswith(".nodeset")}
    assert nets == {"inp", "inn", "outp", "outn", "tail", "xpair.xqp.t", "xpair.xqn.t"}


def test_node_set_on_a_net_the_deck_lost_fails():
    # besides xqold, vcc and the net between two poly resistors touch no transistor
    with pytest.raises(skew.SkewError, match=r"names 3 net.*vcc, xpair\.mid, xpair\.xqold\.t.*--write-nodesets"):
        skew.start_cards((CASES / "skew_nets.sp").read_text(), CASES / "skew_nodesets.sp")


def test_net_without_a_node_set_fails():
    with pytest.raises(skew.SkewError, match=r"misses 1 .*xpair\.xqn\.t"):
        skew.start_cards((CASES / "skew_nets.sp").read_text(), CASES / "skew_nodesets_short.sp")


def test_start_without_a_thermal_node_fails(tmp_path):
    nodesets = tmp_path / "nodesets.sp"
    nodesets.write_text(".nodeset v(vcc)=2.5\n.nodeset v(outp)=2.2\n")
    with pytest.raises(skew.SkewError, match="no node set on a thermal node"):
        skew.start_cards((CASES / "skew_nets.sp").read_text(), nodesets)
    with pytest.raises(skew.SkewError, match="cannot read"):
        skew.start_cards((CASES / "skew_nets.sp").read_text(), tmp_path / "missing.sp")


def test_a_transient_that_stops_fails_at_once(tmp_path, monkeypatch):
    calls = tmp_path / "calls"
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho run >> " + str(calls) + "\n"
                    "echo 'doAnalyses: TRAN:  Timestep too small; time = 3.4112e-10, timestep = 5e-24: "
                    "trouble with xctle.xq1:npn13g2_nx_vbic-instance q.xctle.xq1.qnpn13g2'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    schedule = skew.residual_schedule(8, skew.by_edge(PREDICTED))
    with pytest.raises(skew.SkewError, match=r"Timestep too small; time = 3\.4112e-10, timestep = 5e-24: trouble with xctle\.xq1"):
        skew.simulate("skew_residual", Path("header.spice"), Path("cells.spice"), schedule, tmp_path, start=[])
    assert calls.read_text().split() == ["run"]
    deck = (tmp_path / "skew_residual.sp").read_text()
    assert f" 0 {skew.TSTEP_MAX_PS:g}p" in deck
    assert "option klu\n" in deck and "xmu" not in deck


def test_nominal_header_takes_the_mismatch_sections_out():
    text = ("* tt sample 3\n.lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.lib /kit/cornerHBT.lib hbt_typ_mismatch\n"
            ".lib /kit/cornerDIO.lib dio_tt\n.option seed=3 reltol=1e-3\n.temp 25\n")
    nominal = skew.nominal_header(text)
    assert ".lib /kit/cornerMOSlv.lib mos_tt\n" in nominal and ".lib /kit/cornerHBT.lib hbt_typ\n" in nominal
    assert "mismatch" not in nominal
    assert ".lib /kit/cornerDIO.lib dio_tt\n" in nominal and ".option seed=3 reltol=1e-3\n" in nominal
    corner = text.replace("_mismatch", "")
    assert skew.nominal_header(corner) == corner


def test_every_run_starts_from_an_edge_far_from_its_flip():
    for schedule in (skew.raw_schedule(), skew.residual_schedule(8, skew.FIRST_GUESS_PS)):
        measured = {point.edge for point in schedule.samples}
        for at, level in schedule.edges:
            if at in measured:
                continue
            phase = 0 if at % sm.PERIOD_PS < sm.HALF_PS else 180
            offset = (at - skew.FIRST_GUESS_PS[(phase, level)]) % sm.PERIOD_PS
            offset = min(offset, sm.PERIOD_PS - offset)
            assert offset >= skew.LEAD_PS - 1e-6


def test_thermal_nodes_are_held_and_other_nets_set():
    cards = skew.held_start(CASES / "skew_op.ic", {"ib_ctle", "xctle.xq1.t", "sum_ap"})
    assert ".ic v(xctle.xq1.t)=14.92" in cards
    assert ".nodeset v(ib_ctle)=0.7812" in cards and ".nodeset v(sum_ap)=2.21" in cards
    assert not any("xqmaster_hold_p2" in card or "v(vcc)" in card or ".nodeset v(xctle.xq1.t)" in card
                   for card in cards)


def test_held_start_needs_every_net_in_the_operating_point():
    with pytest.raises(skew.SkewError, match=r"misses 1 .*xdfea\.xqgone\.t"):
        skew.held_start(CASES / "skew_op.ic", {"ib_ctle", "xctle.xq1.t", "xdfea.xqgone.t"})


# ladder centres from the deck's own centre run

def centre_columns(schedule, absolute, memory_ps=0.0):
    """Waveforms of a centre run whose latches flip at the given times within the period."""
    bases = {(p.swap, p.phase, p.polarity): (p.edge - p.offset) % sm.PERIOD_PS for p in schedule.samples}
    return synthetic(schedule, {key: absolute[key[1:]] - base for key, base in bases.items()}, memory_ps=memory_ps)


# both phases flip off the first guess, rising and falling apart
FLIPS_AT = {(0, 1): 23.4, (0, -1): 19.9, (180, 1): 118.2, (180, -1): 124.1}


def test_centre_run_finds_both_edge_directions():
    guess = {key: at - 1.7 for key, at in FLIPS_AT.items()}
    schedule = skew.centre_schedule(guess)
    flips, outside = sm.ladder_flips(sm.read_points(schedule.samples, centre_columns(schedule, FLIPS_AT),
                                                    skew.LATENCY_PS))
    assert outside == {}
    for (phase, polarity), at in FLIPS_AT.items():
        assert flips[(0, phase, polarity)] == pytest.approx(at, abs=0.3)


@pytest.mark.parametrize("move, side", [(12.0, 1), (-12.0, -1)])
def test_centre_run_names_the_side_of_a_missed_flip(move, side):
    schedule = skew.centre_schedule(FLIPS_AT)
    shifted = {**FLIPS_AT, (0, -1): FLIPS_AT[(0, -1)] + move}
    flips, outside = sm.ladder_flips(sm.read_points(schedule.samples, centre_columns(schedule, shifted),
                                                    skew.LATENCY_PS))
    assert outside == {(0, 0, -1): side}
    assert flips[(0, 0, 1)] == pytest.approx(FLIPS_AT[(0, 1)], abs=0.3)


def test_centre_run_with_garbled_decisions_fails():
    schedule = skew.centre_schedule(FLIPS_AT)
    readings = sm.read_points(schedule.samples, centre_columns(schedule, FLIPS_AT), skew.LATENCY_PS)
    broken = [(point, crossing, float("nan") if point.offset == skew.CENTRE_OFFSETS_PS[1] else decision, masters)
              for point, crossing, decision, masters in readings]
    with pytest.raises(sm.MeasureError, match="non-finite"):
        sm.ladder_flips(broken)
    flipped = [(point, crossing, -decision if point.offset == skew.CENTRE_OFFSETS_PS[-1] and point.phase == 0 else decision, masters)
               for point, crossing, decision, masters in readings]
    with pytest.raises(sm.MeasureError, match="not monotonic"):
        sm.ladder_flips(flipped)


@pytest.mark.parametrize("crossing", [28.7, 199.6, 0.3])
def test_clock_phase_known_crossing(crossing):
    time = np.arange(0.0, 1400.0, STEP_PS)
    clock = np.sin(2 * np.pi * (time - crossing) / sm.PERIOD_PS)
    assert sm.clock_phase_ps(time, clock, sm.PERIOD_PS, time[-1]) == pytest.approx(crossing, abs=0.01)


def test_clock_phase_of_a_stopped_or_garbled_clock_fails():
    time = np.arange(0.0, 1400.0, STEP_PS)
    with pytest.raises(sm.MeasureError, match="no rising"):
        sm.clock_phase_ps(time, np.full_like(time, -0.3), sm.PERIOD_PS, time[-1])
    wandering = np.sin(2 * np.pi * (time - 28.7 - 0.03 * time) / sm.PERIOD_PS)
    with pytest.raises(sm.MeasureError, match="spread"):
        sm.clock_phase_ps(time, wandering, sm.PERIOD_PS, time[-1])


@pytest.mark.parametrize("clock_delay, move", [(101.0, 0.5), (99.0, 2.5), (103.5, -2.0)])
def test_swap_on_flips_known_answer(clock_delay, move):
    direct = {(0, 1): 21.0, (0, -1): 19.0, (180, 1): 120.0, (180, -1): 123.0}
    swapped = sm.swapped_flips(direct, clock_delay, 0.4)
    # phase 0 takes half B's spread of -3 ps plus 1.6 ps, and phase 180 half A's 2 ps less 1.6 ps
    assert swapped == pytest.approx({(0, 1): 20.0 + move - 0.7, (0, -1): 20.0 + move + 0.7,
                                     (180, 1): 121.5 - move + 0.2, (180, -1): 121.5 - move - 0.2})


@pytest.mark.parametrize("late", ["a", "b"])
def test_swap_on_flips_match_the_swapped_latches(late):
    # one half samples 1.3 ps later than the other after its own clock pin, with offsets of either sign
    pins = {0: 29.0, 180: 129.4}
    delay = {"a": -8.0, "b": -8.0}
    delay[late] += 1.3
    offset = {"a": 0.9, "b": -1.4}
    memory = 0.8
    at = {}
    for swap in (0, 1):
        for phase in (0, 180):
            latch = sm.sampler(swap, phase)
            for polarity in (1, -1):
                # phase 0 meets its rising edges early to late, phase 180 its falling ones
                order = polarity if phase == 0 else -polarity
                at[(swap, phase, polarity)] = pins[phase] + delay[latch] + polarity * offset[latch] + order * memory
    swapped = sm.swapped_flips({key[1:]: value for key, value in at.items() if key[0] == 0}, pins[180] - pins[0],
                               memory)
    assert swapped == pytest.approx({key[1:]: value for key, value in at.items() if key[0] == 1})


def test_ladder_centres_move_a_missed_ladder_and_run_again(tmp_path, monkeypatch):
    runs = []

    def simulate(name, header, netlist, schedule, folder, start=None):
        runs.append(name)
        return centre_columns(schedule, {key: at % sm.PERIOD_PS for key, at in truth.items()})

    monkeypatch.setattr(skew, "simulate", simulate)
    monkeypatch.setattr(skew, "FIRST_GUESS_PS", {key: at + 0.6 for key, at in FLIPS_AT.items()})
    truth = {**FLIPS_AT, (180, 1): FLIPS_AT[(180, 1)] - 14.0}
    centres = skew.ladder_centres("h", "n", tmp_path, [])
    assert runs == ["skew_centre", "skew_centre_2"]
    direct = {key[1:]: at - skew.CENTRE_BIAS_PS[key] for key, at in centres.items() if key[0] == 0}
    assert direct == pytest.approx(truth, abs=0.3)
    assert set(centres) == set(skew.CENTRE_BIAS_PS)
    truth = {**FLIPS_AT, (0, 1): FLIPS_AT[(0, 1)] + 70.0}
    runs.clear()
    with pytest.raises(skew.SkewError, match="missed a flip in 3 runs"):
        skew.ladder_centres("h", "n", tmp_path, [])
    assert len(runs) == 3


def test_ladder_centres_move_each_prediction_by_its_bias(tmp_path, monkeypatch):
    monkeypatch.setattr(skew, "simulate", lambda name, header, netlist, schedule, folder, start=None:
                        centre_columns(schedule, FLIPS_AT))
    monkeypatch.setattr(skew, "FIRST_GUESS_PS", {key: at + 0.6 for key, at in FLIPS_AT.items()})
    monkeypatch.setattr(skew, "CENTRE_BIAS_PS", {key: 0.0 for key in skew.CENTRE_BIAS_PS})
    plain = skew.ladder_centres("h", "n", tmp_path, [])
    # unequal and of both signs, so that an exchanged key or sign shows
    bias = {key: 0.1 * (index + 1) * (-1) ** index for index, key in enumerate(sorted(plain))}
    monkeypatch.setattr(skew, "CENTRE_BIAS_PS", bias)
    moved = skew.ladder_centres("h", "n", tmp_path, [])
    assert {key: moved[key] - plain[key] for key in plain} == pytest.approx(bias, abs=1e-9)
    direct = {key[1:]: at for key, at in plain.items() if key[0] == 0}
    assert direct == pytest.approx(FLIPS_AT, abs=0.3)


def test_centre_ladder_sent_back_moves_half_as_far(tmp_path, monkeypatch):
    # a latch whose memory keeps phase 0's falling flip just outside each ladder that ends near it
    flip = 13.9
    runs = []

    def simulate(name, header, netlist, schedule, folder, start=None):
        centre = {(p.phase, p.polarity): (p.edge - p.offset) % sm.PERIOD_PS for p in schedule.samples}
        runs.append(centre[(0, -1)])
        truth = dict(FLIPS_AT)
        reach = max(skew.CENTRE_OFFSETS_PS)
        if abs(centre[(0, -1)] - flip) > reach - 1.0:
            truth[(0, -1)] = centre[(0, -1)] + np.sign(flip - centre[(0, -1)]) * (reach + 0.5)
        else:
            truth[(0, -1)] = flip
        return centre_columns(schedule, truth)

    monkeypatch.setattr(skew, "simulate", simulate)
    guess = {**FLIPS_AT, (0, -1): flip + 7.0}
    direct, _ = skew.centre_flips("h", "n", tmp_path, [], guess)
    assert runs == pytest.approx([flip + 7.0, flip - 7.0, flip])
    assert direct[(0, -1)] == pytest.approx(flip, abs=0.3)
    assert direct[(180, 1)] == pytest.approx(FLIPS_AT[(180, 1)], abs=0.3)




def test_slow_latch_is_read_where_its_master_agrees_with_its_decision():
    # The master still tracks 30 ps after the crossing, where it reads a flip at 0.2 ps, and
    # holds the decision's flip at 0.7 ps from 50 ps on.
    offsets = [-3.0, 0.5, 1.5, 4.0]
    flips = [0.7 if delay >= 50.0 else 0.2 for delay in sm.READ_DELAYS_PS]
    masters = np.array([[0.3 * np.tanh(0.5 * (flip - offset)) for flip in flips] for offset in offsets])
    assert sm.flip_offset(offsets, [1, 1, -1, -1], masters) == pytest.approx(0.7, abs=0.03)
    assert max(sm.READ_DELAYS_PS) < sm.HALF_PS


# raw and residual ladders that miss their flips

def deck_runs(monkeypatch, truth, garble=False):
    """A simulate() whose latches flip at the given times, keyed (swap, phase, polarity), and the runs it made."""
    runs = []

    def simulate(name, header, netlist, schedule, folder, start=None):
        runs.append((name, schedule.code[0][1]))
        bases = {(p.swap, p.phase, p.polarity): (p.edge - p.offset) % sm.PERIOD_PS for p in schedule.samples}
        columns = synthetic(schedule, {key: truth[key] - base for key, base in bases.items()})
        time = columns["time"]
        shift = np.zeros_like(time)
        for at, code in schedule.code:
            shift[time >= at + 20.0] = 0.4 * (code - 8)
        # the odd clock follows the code, and the swap takes effect at the end of its ramp
        swapped = np.zeros_like(time, dtype=bool)
        for at, swap in schedule.swap:
            swapped[time >= at + skew.CODE_EDGE_PS] = bool(swap)
        even = np.sin(2 * np.pi * (time - CLOCK_PS[0]) / sm.PERIOD_PS)
        odd = np.sin(2 * np.pi * (time - CLOCK_PS[180] - shift) / sm.PERIOD_PS)
        columns["cka"], columns["ckb"] = np.where(swapped, odd, even), np.where(swapped, even, odd)
        if garble:
            columns["q_a"][:] = float("nan")
        return columns

    monkeypatch.setattr(skew, "simulate", simulate)
    return runs


RAW_AT = {(swap, phase, polarity): at for swap in (0, 1) for (phase, polarity), at in FLIPS_AT.items()}


def test_raw_flips_inside_their_ladders_take_one_run(tmp_path, monkeypatch):
    truth = {**RAW_AT, (1, 180, -1): RAW_AT[(1, 180, -1)] + 1.3, (0, 0, 1): RAW_AT[(0, 0, 1)] - 0.9}
    runs = deck_runs(monkeypatch, truth)
    (found, trim, _), centres = skew.raw_flips("h", "n", tmp_path, [], RAW_AT)
    assert runs == [("skew_raw", 8)] and centres == RAW_AT
    for (swap, phase, polarity), at in truth.items():
        assert found[("raw", swap, phase)]["rising" if polarity > 0 else "falling"] == pytest.approx(at, abs=0.05)
    assert trim == pytest.approx([0.4 * (code - 8) for code in range(16)], abs=0.01)


@pytest.mark.parametrize("key, move", [((0, 0, -1), -2.4), ((1, 180, 1), 3.1), ((1, 0, 1), -4.5)])
def test_raw_ladder_that_misses_moves_and_runs_again(tmp_path, monkeypatch, key, move):
    truth = {**RAW_AT, key: RAW_AT[key] + move}
    runs = deck_runs(monkeypatch, truth)
    (found, _, _), centres = skew.raw_flips("h", "n", tmp_path, [], RAW_AT)
    assert [name for name, _ in runs] == ["skew_raw", "skew_raw_2"]
    assert centres == {**RAW_AT, key: RAW_AT[key] + np.sign(move) * skew.LADDER_SHIFT_PS}
    swap, phase, polarity = key
    assert found[("raw", swap, phase)]["rising" if polarity > 0 else "falling"] == pytest.approx(truth[key], abs=0.05)


def test_raw_flip_beyond_every_run_fails(tmp_path, monkeypatch):
    runs = deck_runs(monkeypatch, {**RAW_AT, (0, 180, 1): RAW_AT[(0, 180, 1)] + 4 * skew.LADDER_SHIFT_PS})
    with pytest.raises(skew.SkewError, match="raw ladder missed its flip in 3 runs"):
        skew.raw_flips("h", "n", tmp_path, [], RAW_AT)
    assert len(runs) == skew.LADDER_RUNS


def test_residual_inside_its_ladder_takes_one_run(tmp_path, monkeypatch):
    truth = {(0,) + key: at for key, at in FLIPS_AT.items()}
    truth = {**truth, (0, 180, 1): truth[(0, 180, 1)] + 0.7, (0, 0, -1): truth[(0, 0, -1)] - 0.6}
    runs = deck_runs(monkeypatch, truth)
    measured, centres = skew.measure_residual("h", "n", tmp_path, [], 6, FLIPS_AT)
    assert runs == [("skew_residual", 6)] and centres == FLIPS_AT
    # 180 less 0 instants less half a period, from the flips themselves
    expected = (truth[(0, 180, 1)] + truth[(0, 180, -1)] - truth[(0, 0, 1)] - truth[(0, 0, -1)]) / 2 - sm.HALF_PS
    assert sm.skew_ps(measured, "residual", 0) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("key, move", [((0, -1), -2.6), ((180, 1), 4.8), ((0, 1), 3.3), ((180, -1), -5.1)])
def test_residual_flip_beyond_its_ladder_moves_it_and_runs_again(tmp_path, monkeypatch, key, move):
    truth = {(0,) + k: at for k, at in FLIPS_AT.items()}
    truth[(0,) + key] += move
    runs = deck_runs(monkeypatch, truth)
    measured, centres = skew.measure_residual("h", "n", tmp_path, [], 6, FLIPS_AT)
    assert runs == [("skew_residual", 6), ("skew_residual_2", 6)]
    assert centres == {**FLIPS_AT, key: FLIPS_AT[key] + np.sign(move) * skew.LADDER_SHIFT_PS}
    phase, polarity = key
    assert measured[("residual", 0, phase)]["rising" if polarity > 0 else "falling"] == pytest.approx(
        truth[(0,) + key], abs=0.05)


@pytest.mark.parametrize("move", [12.0, -12.0])
def test_residual_flip_beyond_every_run_fails(tmp_path, monkeypatch, move):
    truth = {(0,) + k: at for k, at in FLIPS_AT.items()}
    truth[(0, 0, 1)] += move
    runs = deck_runs(monkeypatch, truth)
    with pytest.raises(skew.SkewError, match="residual ladder missed its flip in 3 runs"):
        skew.measure_residual("h", "n", tmp_path, [], 6, FLIPS_AT)
    assert len(runs) == skew.LADDER_RUNS


def test_garbled_residual_fails_without_a_second_run(tmp_path, monkeypatch):
    runs = deck_runs(monkeypatch, {(0,) + k: at for k, at in FLIPS_AT.items()}, garble=True)
    with pytest.raises(sm.MeasureError, match="non-finite"):
        skew.measure_residual("h", "n", tmp_path, [], 6, FLIPS_AT)
    assert len(runs) == 1


# the trim table moves phase 180 by 0.4 ps a code from code 8
TRIM = [0.4 * (code - 8) for code in range(16)]


def test_residual_at_the_reset_code_is_the_direct_raw_skew(tmp_path, monkeypatch):
    runs = deck_runs(monkeypatch, {})
    for direct in (0.7, -0.45):
        found = raw_found(direct, -direct)
        assert skew.residual_skew("h", "n", tmp_path, found, TRIM, skew.RESET_CODE) == pytest.approx(direct)
    assert runs == []


@pytest.mark.parametrize("code", [5, 11])
def test_residual_ladder_sits_on_the_raw_flips_moved_by_the_trim_table(tmp_path, monkeypatch, code):
    monkeypatch.setattr(skew, "nominal_start", lambda header, netlist, folder, code=8, guess=None: [])
    found = raw_found(0.3, -0.2)
    move = skew.TRIM_INSTANT_GAIN * (TRIM[code] - TRIM[skew.RESET_CODE])
    expected = {(0, 1): 21.9, (0, -1): 21.3, (180, 1): 121.7 + move, (180, -1): 122.1 + move}
    # the odd sampler lands 0.3 ps past the prediction, the even one where it was
    truth = {(0,) + key: at + (0.3 if key[0] == 180 else 0.0) for key, at in expected.items()}
    runs = deck_runs(monkeypatch, truth)
    centred = {}
    monkeypatch.setattr(skew, "residual_schedule", lambda code, predicted, offsets=skew.RESIDUAL_OFFSETS_PS:
                        centred.update(predicted) or ladder_of(code, predicted, offsets))
    residual = skew.residual_skew("h", "n", tmp_path, found, TRIM, code)
    assert runs == [("skew_residual", code)]
    assert centred == pytest.approx(expected)
    assert residual == pytest.approx(0.3 + move + 0.3, abs=0.05)


def ladder_of(code, predicted, offsets):
    schedule = skew.Schedule(code=[(0.0, code)])
    schedule.ladder(0, predicted, offsets, "residual")
    return schedule


def test_residual_of_garbled_raw_flips_fails_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setattr(skew, "nominal_start", lambda header, netlist, folder, code=8, guess=None: [])
    runs = deck_runs(monkeypatch, {})
    found = raw_found(0.3, -0.2)
    found[("raw", 0, 180)]["rising"] = float("nan")
    with pytest.raises(sm.MeasureError, match="non-finite"):
        skew.residual_skew("h", "n", tmp_path, found, TRIM, 5)
    assert runs == []


def test_initial_solution_gives_node_sets_on_every_node():
    cards = skew.initial_solution(CASES / "skew_initial_solution.log")
    assert cards == [".nodeset v(vcc)=2.5", ".nodeset v(ib_ctle)=0.7903", ".nodeset v(sum_ap)=2.18741",
                     ".nodeset v(xctle.xq1.t)=15.3021"]


@pytest.mark.parametrize("case, message", [("skew_initial_solution_garbled.log", "sum_ap = 2.1x74"),
                                           ("skew_calibrate_done.txt", "no initial transient solution"),
                                           ("missing.log", "cannot read")])
def test_initial_solution_missing_or_garbled_fails(case, message):
    with pytest.raises(skew.SkewError, match=message):
        skew.initial_solution(CASES / case)


def test_node_sets_from_a_solution_keep_temperatures_held():
    held = skew.held_start(CASES / "skew_op.ic", {"ib_ctle", "xctle.xq1.t", "sum_ap"})
    cards = skew.with_node_sets(held, skew.initial_solution(CASES / "skew_initial_solution.log"))
    assert ".nodeset v(ib_ctle)=0.7903" in cards and ".nodeset v(sum_ap)=2.18741" in cards
    assert ".ic v(xctle.xq1.t)=14.92" in cards
    assert not any("vcc" in card or "0.7812" in card or "15.3021" in card for card in cards)
    with pytest.raises(skew.SkewError, match="misses net sum_ap"):
        skew.with_node_sets(held, [".nodeset v(ib_ctle)=0.7903"])
