"""Tests of the safe-operating-area measurement."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "bench", "soa.py")
sys.path.insert(0, os.path.join(ROOT, "bench"))

import soa  # noqa: E402


def run(case):
    done = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, case)],
                          capture_output=True, text=True, timeout=300)
    figures = {}
    plain = []
    for line in done.stdout.splitlines():
        if "=" in line:
            name, value = line.split("=")
            figures[name.strip()] = float(value)
        else:
            plain.append(line)
    return done.returncode, figures, plain, done.stderr


# known voltages, worst device in both orders

def test_worst_hbt_first():
    code, figures, plain, _ = run("soa_worst_hbt_first.sp")
    assert code == 0
    assert figures == {"vce_max_v": pytest.approx(1.40, abs=1e-4), "lv_max_v": pytest.approx(1.30, abs=1e-4)}
    assert "worst npn13G2 is xone.xh.xq with collector hc1 and emitter he1" in plain
    assert "worst sg13_lv is xtwo.xp.xm (sg13_lv_pmos) between g and s" in plain
    assert "checked 3 npn13G2 and 4 sg13_lv devices" in plain


def test_worst_hbt_last():
    code, figures, plain, _ = run("soa_worst_hbt_last.sp")
    assert code == 0
    assert figures == {"vce_max_v": pytest.approx(1.40, abs=1e-4), "lv_max_v": pytest.approx(1.30, abs=1e-4)}
    assert "worst npn13G2 is xtwo.xh.xq with collector hc2 and emitter he2" in plain
    assert "worst sg13_lv is xone.xp.xm (sg13_lv_pmos) between g and s" in plain


# failures

@pytest.mark.parametrize("case", ["soa_unsolvable.sp", "soa_garbled.sp", "soa_bad_card.sp",
                                  "soa_no_devices.sp", "soa_not_there.sp"])
def test_bad_deck_fails(case):
    code, figures, _, message = run(case)
    assert code != 0
    assert figures == {}
    assert message.startswith("soa: ")


# hierarchy and lookup

def test_flatten_names_two_levels():
    devices = soa.flatten(*soa.read_netlist(os.path.join(CASES, "soa_worst_hbt_first.sp")))
    found = {path: (kind, nets) for path, kind, nets in devices}
    assert sorted(found) == ["xone.xh.xq", "xone.xn.xm", "xone.xp.xm", "xreverse.xq",
                             "xtwo.xh.xq", "xtwo.xn.xm", "xtwo.xp.xm"]
    assert found["xone.xh.xq"] == ("npn13g2", {"c": "hc1", "b": "xone.xh.b", "e": "he1", "bn": "0"})
    assert found["xtwo.xn.xm"] == ("sg13_lv_nmos", {"d": "md2", "g": "xtwo.xn.g", "s": "ms2", "b": "0"})
    assert found["xtwo.xp.xm"] == ("sg13_lv_pmos", {"d": "ms2", "g": "0", "s": "ps2", "b": "ps2"})


def test_missing_node_fails():
    devices = [("x1.xq", "npn13g2", {"c": "x1.c", "b": "x1.b", "e": "gnd", "bn": "0"})]
    with pytest.raises(soa.SoaError, match="x1.b"):
        soa.worst_devices(devices, {"x1.c": 1.0})


def test_vce_keeps_its_sign():
    devices = [("xa", "npn13g2", {"c": "c1", "b": "b1", "e": "e1", "bn": "0"}),
               ("xb", "npn13g2", {"c": "c2", "b": "b2", "e": "e2", "bn": "0"}),
               ("xm", "sg13_lv_nmos", {"d": "c1", "g": "b1", "s": "e1", "b": "0"})]
    voltages = {"c1": 1.2, "b1": 0.9, "e1": 0.1, "c2": 0.1, "b2": 0.4, "e2": 1.5}
    hbt, mos = soa.worst_devices(devices, voltages)
    assert hbt[0] == pytest.approx(1.1) and hbt[1] == "xa"
    assert mos[0] == pytest.approx(1.2) and mos[3:] == ("d", "b")


def test_garbled_raw_fails():
    with pytest.raises(soa.SoaError):
        soa.read_raw("Title: x\nPlotname: Operating Point\nNo. Variables: 2\nVariables:\n\t0\tv(a)\tvoltage\n")
    with pytest.raises(soa.SoaError):
        soa.read_raw("Title: x\nPlotname: Operating Point\nNo. Variables: 2\nVariables:\n"
                     "\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\nValues:\n 0\t1.0\n")
    with pytest.raises(soa.SoaError):
        soa.read_raw("Title: x\nPlotname: Transient Analysis\nNo. Variables: 1\nVariables:\n"
                     "\t0\tv(a)\tvoltage\nValues:\n 0\t1.0\n")


# operating point from the transient operating point alone

def test_settled_state_matches_operating_point():
    done = subprocess.run([sys.executable, SCRIPT, "--settle", "2n", os.path.join(CASES, "soa_worst_hbt_last.sp")],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    figures = dict(line.replace(" ", "").split("=") for line in done.stdout.splitlines() if "=" in line)
    assert float(figures["vce_max_v"]) == pytest.approx(1.40, abs=1e-3)
    assert float(figures["lv_max_v"]) == pytest.approx(1.30, abs=1e-3)


@pytest.mark.parametrize("time", ["0", "-1n", "soon"])
def test_settle_needs_a_positive_time(time):
    done = subprocess.run([sys.executable, SCRIPT, "--settle", time, os.path.join(CASES, "soa_worst_hbt_last.sp")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and done.stdout == ""


# repeated subcircuits, as ngspice keeps the first

def test_identical_repeat_is_accepted():
    code, figures, _, message = run("soa_repeat_same.sp")
    assert code == 0, message
    assert figures["vce_max_v"] == pytest.approx(1.40, abs=1e-4)


def test_different_repeat_fails():
    code, figures, _, message = run("soa_repeat_differs.sp")
    assert code != 0 and figures == {}
    assert "defined twice" in message
