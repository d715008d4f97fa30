import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import cases  # noqa: E402
import run_cases  # noqa: E402

FAKE = Path(__file__).resolve().parent / "cases" / "logic_fake_harness.py"


def test_figures_known_answer():
    text = "ctle = 5\ntap1 = 24\nestimate_ps = -1.8066\ncase x = pass\nsettle_us = 1e-3\n"
    figures = run_cases.parse_figures(text)
    assert figures == {"ctle": 5.0, "tap1": 24.0, "estimate_ps": -1.8066, "settle_us": 0.001}


def test_verdict_pass_and_fail():
    assert run_cases.parse_verdict("case late_pattern = pass\n", "late_pattern") == (True, "")
    passed, reason = run_cases.parse_verdict("x = 1\ncase trim = fail: trim 9 outside 4 to 5\n", "trim")
    assert not passed and reason == "trim 9 outside 4 to 5"


@pytest.mark.parametrize("text", ["", "case other = pass\n", "case a = pass\ncase a = pass\n", "case a = maybe\n"])
def test_verdict_missing_or_garbled_cannot_run(text):
    with pytest.raises(run_cases.CannotRun):
        run_cases.parse_verdict(text, "a")


def test_binary_missing_or_stale(tmp_path):
    source = tmp_path / "rx_logic.sv"
    source.write_text("module rx_logic; endmodule\n")
    binary = tmp_path / "Vtb_top"
    with pytest.raises(run_cases.CannotRun, match="missing"):
        run_cases.check_binary(binary, [source])
    binary.write_text("")
    os.utime(binary, (1000, 1000))
    os.utime(source, (2000, 2000))
    with pytest.raises(run_cases.CannotRun, match="older"):
        run_cases.check_binary(binary, [source])
    os.utime(binary, (3000, 3000))
    run_cases.check_binary(binary, [source])
    with pytest.raises(run_cases.CannotRun, match="missing sources"):
        run_cases.check_binary(binary, [source, tmp_path / "gone.sv"])


def test_harness_crash_and_silence_cannot_run(tmp_path):
    with pytest.raises(run_cases.CannotRun, match="exited"):
        run_cases.run_harness(FAKE, tmp_path / "p", "train", "crash", [])
    output = run_cases.run_harness(FAKE, tmp_path / "p", "train", "silent", [])
    with pytest.raises(run_cases.CannotRun):
        run_cases.parse_verdict(output, "silent")


def test_harness_failing_case_is_reported():
    output = run_cases.run_harness(FAKE, "p", "calibrate_check", "broken", [])
    assert run_cases.parse_verdict(output, "broken") == (False, "trim 9 outside 4 to 5")


def write_seed(folder, seed, estimate, cal_done=1):
    path = folder / f"logic_seed{seed}.params"
    path.write_text(f"# test\nestimate_ps {estimate}\ncal_done {cal_done}\n")


@pytest.fixture
def seeds(tmp_path, monkeypatch):
    monkeypatch.setattr(cases, "CASE_DIR", tmp_path)
    monkeypatch.setattr(cases, "SEEDS", (1, 2))
    monkeypatch.setattr(cases, "seeded_skews", lambda seed: ({1: 0.5, 2: -1.0}[seed], 0.0))
    return tmp_path


def test_seeds_returned(seeds):
    write_seed(seeds, 1, 0.55)
    write_seed(seeds, 2, -0.95)
    assert run_cases.seed_case(FAKE) == (True, "")


@pytest.mark.parametrize("first, second", [(-0.95, 0.55), (0.55, 0.55), (1.0, -1.0)])
def test_seeds_swapped_equal_or_off(seeds, first, second):
    write_seed(seeds, 1, first)
    write_seed(seeds, 2, second)
    passed, reason = run_cases.seed_case(FAKE)
    assert not passed and reason


def test_seed_without_calibration_fails(seeds):
    write_seed(seeds, 1, 0.5, cal_done=0)
    write_seed(seeds, 2, -1.0)
    passed, reason = run_cases.seed_case(FAKE)
    assert not passed and "did not calibrate" in reason


def test_case_names_unique_and_params_present():
    names = [name for name, _, _, _ in cases.CASES]
    assert len(names) == len(set(names))
    for name in names + [f"seed{seed}" for seed in cases.SEEDS]:
        assert cases.params_path(name).is_file(), name


def test_params_files_match_generator():
    for name, _, changes, _ in cases.CASES:
        expected = cases.format_params({**cases.base_params(), **changes})
        assert cases.params_path(name).read_text() == expected, name
