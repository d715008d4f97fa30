"""Tests of the safe-operating-area bench."""

import os
import subprocess
import sys
import tomllib

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "bench", "soa.py")
sys.path.insert(0, os.path.join(ROOT, "bench"))

import soa  # noqa: E402

FIGURES = ("vce_max_v", "vce_on_min_v", "vbc_max_v", "veb_max_v", "lv_max_v")


def run(case, *options):
    done = subprocess.run([sys.executable, SCRIPT, *options, os.path.join(CASES, case)],
                          capture_output=True, text=True, timeout=300)
    figures = {}
    plain = []
    for line in done.stdout.splitlines():
        if "=" in line:
            name, value = line.split("=")
            figures[name.strip()] = float(value)
        else:
            plain.append(line.strip())
    # the CPU figure comes with every exit, a failed run too
    assert figures.pop("cpu_s") >= 0.0
    return done.returncode, figures, plain, done.stderr


def row_limit(name):
    with open(os.path.join(ROOT, "signoff", "lane.toml"), "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    found = [row for row in rows if row["name"] == name]
    assert len(found) == 1, name
    return found[0]


# known answers at known instants

def test_known_values_and_instants():
    code, figures, plain, message = run("soa_known.sp", "--stop", "200p")
    assert code == 0, message
    assert figures == {"vce_max_v": pytest.approx(1.55, abs=1e-3), "vce_on_min_v": pytest.approx(0.62, abs=1e-3),
                       "vbc_max_v": pytest.approx(0.40, abs=1e-3), "veb_max_v": pytest.approx(0.90, abs=1e-3),
                       "lv_max_v": pytest.approx(1.25, abs=1e-3)}
    assert "largest collector-emitter voltage: xon.xq at 60.0 ps" in plain
    assert any(line.startswith("smallest collector-emitter voltage while conducting (over 10 uA): xon.xq at 140.0 ps")
               for line in plain)
    assert "largest forward base-collector voltage: xsat.xq at 100.0 ps" in plain
    assert "largest reverse emitter-base voltage: xrev.xq at 30.0 ps" in plain
    assert "largest voltage between two terminals of an sg13_lv device: xn.xm at 170.0 ps " \
           "(sg13_lv_nmos, d above s)" in plain
    assert "checked 4 npn13G2 and 2 sg13_lv devices at" in plain[0]


def test_reverse_base_fails_its_row():
    code, figures, _, message = run("soa_reverse_base.sp")
    assert code == 0, message
    assert figures["veb_max_v"] == pytest.approx(1.1, abs=1e-3)
    row = row_limit("soa_veb")
    assert row["figure"] == "soa.veb_max_v"
    assert figures["veb_max_v"] > row["max"]


def test_every_figure_has_a_row():
    for name, figure in (("soa_vce_on", "vce_on_min_v"), ("soa_vbc", "vbc_max_v"), ("soa_veb", "veb_max_v")):
        assert row_limit(name)["figure"] == f"soa.{figure}"


# worst device, unequal values in both orders

def test_worst_hbt_first():
    code, figures, plain, message = run("soa_worst_hbt_first.sp")
    assert code == 0, message
    assert figures["vce_max_v"] == pytest.approx(1.40, abs=1e-4)
    assert figures["lv_max_v"] == pytest.approx(1.30, abs=1e-4)
    assert "largest collector-emitter voltage: xone.xh.xq at 0.0 ps" in plain
    assert "largest voltage between two terminals of an sg13_lv device: xtwo.xp.xm at 0.0 ps " \
           "(sg13_lv_pmos, s above g)" in plain
    assert "checked 3 npn13G2 and 4 sg13_lv devices at" in plain[0]


def test_worst_hbt_last():
    code, figures, plain, message = run("soa_worst_hbt_last.sp")
    assert code == 0, message
    assert figures["vce_max_v"] == pytest.approx(1.40, abs=1e-4)
    assert figures["lv_max_v"] == pytest.approx(1.30, abs=1e-4)
    assert "largest collector-emitter voltage: xtwo.xh.xq at 0.0 ps" in plain
    assert "largest voltage between two terminals of an sg13_lv device: xone.xp.xm at 0.0 ps " \
           "(sg13_lv_pmos, s above g)" in plain


def synthetic(first, second):
    """Two HBTs and two NMOS whose terminal voltages and currents come from the two dictionaries."""
    devices = []
    vectors = {"time": np.array([0.0, 1e-12, 2e-12])}
    for name, values in (("xa", first), ("xb", second)):
        devices.append((f"{name}.xq", "npn13g2", {"c": f"{name}c", "b": f"{name}b", "e": f"{name}e", "bn": "0"}))
        devices.append((f"{name}.xm", "sg13_lv_nmos", {"d": f"{name}d", "g": f"{name}g", "s": "0", "b": "0"}))
        for port in "cbedg":
            vectors[f"{name}{port}"] = np.array(values[port], dtype=float)
        vectors[soa.collector_current(f"{name}.xq")] = np.array(values["ic"], dtype=float)
    return devices, vectors


HIGH = {"c": [1.0, 1.5, 1.0], "b": [0.8, 0.8, 1.3], "e": [0.0, 0.0, 1.9], "ic": [1e-3, 1e-3, 0.0],
        "d": [1.0, 1.2, 1.0], "g": [0.0, 0.0, 0.0]}
LOW = {"c": [0.6, 1.2, 1.2], "b": [0.8, 0.7, 1.6], "e": [0.0, 0.0, 1.6], "ic": [1e-3, 1e-3, 0.0],
       "d": [1.1, 0.9, 0.9], "g": [0.0, 0.0, 0.0]}


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_worst_picked_in_both_orders(order):
    first, second = (HIGH, LOW) if order == "worst first" else (LOW, HIGH)
    high, low = ("xa", "xb") if order == "worst first" else ("xb", "xa")
    devices, vectors = synthetic(first, second)
    worst = soa.worst_devices(devices, vectors)
    assert worst["vce_max_v"][:3] == (pytest.approx(1.5), f"{high}.xq", 1)
    assert worst["vbc_max_v"][:3] == (pytest.approx(0.4), f"{low}.xq", 2)
    assert worst["veb_max_v"][:3] == (pytest.approx(0.6), f"{high}.xq", 2)
    assert worst["vce_on_min_v"][:3] == (pytest.approx(0.6), f"{low}.xq", 0)
    assert worst["lv_max_v"][:3] == (pytest.approx(1.2), f"{high}.xm", 1)


def test_conducting_threshold():
    values = dict(LOW, ic=[soa.CONDUCTING_A * 0.9, soa.CONDUCTING_A * 1.1, 0.0])
    devices, vectors = synthetic(values, values)
    worst = soa.worst_devices(devices, vectors)
    assert worst["vce_on_min_v"][:3] == (pytest.approx(1.2), "xa.xq", 1)


def test_vce_keeps_its_sign():
    devices, vectors = synthetic(HIGH, LOW)
    vectors["xac"] = np.array([0.1, 0.1, 0.1])
    vectors["xbc"] = np.array([1.1, 1.1, 1.1])
    vectors["xae"] = np.array([1.7, 1.7, 1.7])
    vectors["xbe"] = np.array([0.1, 0.1, 0.1])
    worst = soa.worst_devices(devices, vectors)
    assert worst["vce_max_v"][:2] == (pytest.approx(1.0), "xb.xq")


# inputs that must fail

@pytest.mark.parametrize("case", ["soa_unsolvable.sp", "soa_garbled.sp", "soa_bad_card.sp",
                                  "soa_no_devices.sp", "soa_not_there.sp"])
def test_bad_deck_fails(case):
    code, figures, _, message = run(case)
    assert code != 0
    assert figures == {}
    assert message.startswith("soa: ")


@pytest.mark.parametrize("case, device", [("soa_unlisted_kit.sp", "xlong (npn13g2l"),
                                          ("soa_unlisted_element.sp", "xclamp.dclamp")])
def test_unlisted_device_fails(case, device):
    code, figures, _, message = run(case)
    assert code != 0 and figures == {}
    assert "neither checked nor listed" in message and device in message


def test_missing_node_fails():
    devices, vectors = synthetic(HIGH, LOW)
    del vectors["xbb"]
    with pytest.raises(soa.SoaError, match="xbb"):
        soa.worst_devices(devices, vectors)


def test_missing_current_fails():
    devices, vectors = synthetic(HIGH, LOW)
    del vectors[soa.collector_current("xa.xq")]
    with pytest.raises(soa.SoaError, match="collector current of xa.xq"):
        soa.worst_devices(devices, vectors)


def raw_file(plot="Transient Analysis", points=2, values=None, names=("time", "v(a)")):
    header = (f"Title: x\nPlotname: {plot}\nFlags: real\nNo. Variables: {len(names)}\nNo. Points: {points}\n"
              "Variables:\n" + "".join(f"\t{n}\t{name}\tvoltage\n" for n, name in enumerate(names)) + "Binary:\n")
    if values is None:
        values = np.arange(points * len(names), dtype=float)
    return header.encode() + np.asarray(values, dtype="<f8").tobytes()


def test_raw_file_is_read():
    vectors = soa.read_raw(raw_file(points=3))
    assert list(vectors["time"]) == [0.0, 2.0, 4.0]
    assert list(vectors["a"]) == [1.0, 3.0, 5.0]


@pytest.mark.parametrize("data", [
    raw_file()[:-8],
    raw_file().replace(b"Binary:\n", b"Values:\n"),
    raw_file().replace(b"No. Points: 2", b"No. Points: two"),
    raw_file(plot="Operating Point"),
    raw_file(values=[0.0, 1.0, 1e-12, float("nan")]),
    raw_file().replace(b"\t1\tv(a)\tvoltage\n", b""),
    b"",
])
def test_garbled_raw_fails(data):
    with pytest.raises(soa.SoaError):
        soa.read_raw(data)


# the lane's own deck with the reset and swap sequence

def fake_settle(monkeypatch, settles):
    import lane

    def settle(static, folder, name):
        settles.append((name, static))
        start = folder / "lane_start.ic"
        start.write_text("* settled\n.ic v(xlane.xq1.t)=5\n")
        return start, "settled"

    monkeypatch.setattr(lane, "settled_start", settle)
    monkeypatch.setattr(lane, "check_start", lambda deck, start: settles.append(("checked", start)))


def test_lane_deck_sequence(tmp_path, monkeypatch):
    import lane
    settles = []
    fake_settle(monkeypatch, settles)
    lines, stop_ps, options = soa.lane_soa_deck(tmp_path / "header.spice", "/h/cells.spice", tmp_path)
    assert options == f"{lane.LINEAR_SOLVER} xmu={lane.TRAPEZOIDAL_XMU:g}"
    rst = [line for line in lines if line.startswith("vrst ")]
    swap = [line for line in lines if line.startswith("vswap ")]
    assert rst == ["vrst rst_n 0 pwl(0p 0 400p 0 450p {vdd} 2000p {vdd} 2050p 0 2600p 0 2650p {vdd})"]
    assert swap == ["vswap swap 0 pwl(0p 0 2300p 0 2350p {vdd})"]
    assert stop_ps == 4200
    # settled with the dividers in reset and the swap at 0, as the sequence starts, on its own codes
    name, static = settles[0]
    assert len(settles) == 2 and name == "soa"
    assert "vrst rst_n 0 0" in static and "vswap swap 0 {vdd*0}" in static
    assert "vtap1_5 tap1_5 0 {vdd*1}" in static and "vtap1_4 tap1_4 0 {vdd*0}" in static
    # the start file is held against the deck that it starts
    assert settles[1] == ("checked", tmp_path / "lane_start.ic")
    assert f".include {tmp_path / 'lane_start.ic'}" in lines
    assert not any(line.strip().lower().startswith((".control", ".tran", "tran ", "optran", ".end")) for line in lines)
    assert any(line.startswith("xlane ") for line in lines)


def test_lane_deck_without_a_swap_source_fails(tmp_path, monkeypatch):
    import lane
    original = lane.lane_deck
    fake_settle(monkeypatch, [])
    monkeypatch.setattr(lane, "lane_deck", lambda *args, **named: original(*args, **named).replace("vswap swap",
                                                                                                  "vother swap"))
    with pytest.raises(soa.SoaError, match="vswap"):
        soa.lane_soa_deck(tmp_path / "header.spice", "/h/cells.spice", tmp_path)


def test_lane_deck_that_does_not_settle_fails(tmp_path, monkeypatch):
    import lane

    def settle(static, folder, name):
        raise lane.LaneError("the settle stopped at every step size")

    monkeypatch.setattr(lane, "settled_start", settle)
    with pytest.raises(soa.SoaError, match="every step size"):
        soa.lane_soa_deck(tmp_path / "header.spice", "/h/cells.spice", tmp_path)


def test_writing_the_start_runs_no_transient(tmp_path, monkeypatch):
    import lane
    settles = []
    fake_settle(monkeypatch, settles)
    monkeypatch.setenv(lane.WRITE_START, "1")
    assert soa.lane_soa_deck(tmp_path / "header.spice", "/h/cells.spice", tmp_path) is None
    assert len(settles) == 1


def test_stated_codes_fit_their_pins():
    import lane
    pins = dict(lane.all_code_pins(soa.SOA_SETUP.codes))
    assert [pins[f"tap1_{bit}"] for bit in range(5, -1, -1)] == [1, 0, 0, 0, 0, 0]
    assert [pins[f"ctle{bit}"] for bit in range(2, -1, -1)] == [1, 0, 1]


# repeated subcircuits, as ngspice keeps the first

def test_identical_repeat_is_accepted():
    code, figures, _, message = run("soa_repeat_same.sp")
    assert code == 0, message
    assert figures["vce_max_v"] == pytest.approx(1.40, abs=1e-4)


def test_different_repeat_fails():
    code, figures, _, message = run("soa_repeat_differs.sp")
    assert code != 0 and figures == {}
    assert "defined twice" in message


@pytest.mark.parametrize("time", ["0", "-1n", "soon"])
def test_times_must_be_positive(time):
    code, figures, _, message = run("soa_worst_hbt_last.sp", f"--stop={time}")
    assert code != 0 and figures == {}
    assert message.startswith("soa: ")


def test_settled_state_matches():
    code, figures, _, message = run("soa_worst_hbt_last.sp", "--settle", "2n")
    assert code == 0, message
    assert figures["vce_max_v"] == pytest.approx(1.40, abs=1e-3)
    assert figures["lv_max_v"] == pytest.approx(1.30, abs=1e-3)
