"""Tests of the fitted tap-1 settling."""

import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "bench", "settling.py")

# the cases step 20 or 30 ps after each clock edge with tau 12 ps, and q toggles after 15 ps
FAST = 20 + 12 * math.log(10)
SLOW = 30 + 12 * math.log(10)


def run(case, *options, env=None):
    arguments = [sys.executable, SCRIPT, *options]
    if case:
        arguments.append(os.path.join(CASES, case))
    done = subprocess.run(arguments, capture_output=True, text=True, timeout=60, env=env)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done, figures


def test_known_exponential():
    done, figures = run("settling_known.data")
    assert done.returncode == 0, done.stderr
    assert figures["ck_to_q_plus_settle_ps"] == pytest.approx(FAST, abs=0.1)
    assert figures["delay_ps"] == pytest.approx(FAST, abs=0.1)
    assert figures["ck_to_q_ps"] == pytest.approx(15, abs=0.1)
    assert figures["tap1_settle_ps"] == pytest.approx(FAST - 15, abs=0.1)
    assert figures["tap1_tau_ps"] == pytest.approx(12, abs=0.05)


def test_double_time_constant_told_apart():
    _, known = run("settling_known.data")
    done, figures = run("settling_tau_double.data")
    assert done.returncode == 0, done.stderr
    assert figures["tap1_tau_ps"] == pytest.approx(24, abs=0.1)
    assert figures["ck_to_q_plus_settle_ps"] == pytest.approx(20 + 24 * math.log(10), abs=0.1)
    assert figures["ck_to_q_plus_settle_ps"] - known["ck_to_q_plus_settle_ps"] > 25


@pytest.mark.parametrize("case, rising, falling", [
    ("settling_slow_second.data", FAST, SLOW),
    ("settling_slow_first.data", SLOW, FAST),
    ("settling_falling_first.data", FAST, SLOW),
])
def test_worst_and_mean_in_either_order(case, rising, falling):
    done, figures = run(case)
    assert done.returncode == 0, done.stderr
    assert figures["settle_rising_step_ps"] == pytest.approx(rising, abs=0.1)
    assert figures["settle_falling_step_ps"] == pytest.approx(falling, abs=0.1)
    assert figures["delay_ps"] == pytest.approx(SLOW, abs=0.1)
    assert figures["ck_to_q_plus_settle_ps"] == pytest.approx((FAST + SLOW) / 2, abs=0.1)


def test_late_kick_stays_out_of_the_fit():
    done, figures = run("settling_late_kick.data")
    assert done.returncode == 0, done.stderr
    assert figures["delay_ps"] == pytest.approx(FAST, abs=0.1)


def test_swapped_tap_sign_keeps_timing_and_swaps_directions():
    done, figures = run("settling_tap_swapped.data")
    assert done.returncode == 0, done.stderr
    assert figures["settle_rising_step_ps"] == pytest.approx(SLOW, abs=0.1)
    assert figures["settle_falling_step_ps"] == pytest.approx(FAST, abs=0.1)
    assert figures["delay_ps"] == pytest.approx(SLOW, abs=0.1)


@pytest.mark.parametrize("case, options, message", [
    ("settling_clock_swapped.data", (), "settling"),
    ("settling_one_direction.data", (), "falling"),
    ("settling_known.data", ("--after", "200"), "rising tap-1 step"),
    ("settling_small_step.data", (), "too small"),
    ("settling_ramp.data", (), "does not converge"),
])
def test_unfit_waveform_fails(case, options, message):
    done, figures = run(case, *options)
    assert done.returncode == 1
    assert message in done.stderr
    assert set(figures) == {"cpu_s"}


@pytest.mark.parametrize("case", ["settling_absent.data", "settling_garbled.data", "settling_short_row.data"])
def test_missing_or_garbled_file_fails(case):
    done, figures = run(case)
    assert done.returncode == 1
    assert set(figures) == {"cpu_s"}
    assert "settling" in done.stderr


def test_reads_the_run_folder(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done, _ = run(None, env=env)
    assert done.returncode == 1
    assert "no such file" in done.stderr
    (tmp_path / "tap1_settling.data").write_text(open(os.path.join(CASES, "settling_known.data")).read())
    done, figures = run(None, env=env)
    assert done.returncode == 0, done.stderr
    assert figures["delay_ps"] == pytest.approx(FAST, abs=0.1)


def test_cases_match_their_generator(tmp_path):
    subprocess.run([sys.executable, os.path.join(CASES, "settling_cases.py"), str(tmp_path)], check=True, timeout=60)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert len(written) == 14
    for name in written:
        assert (tmp_path / name).read_text() == open(os.path.join(CASES, name)).read(), name


# tau 25 ps leaves the tap at 95% when the kick comes 95 ps after the edge
SLOW_TAIL = 20 + 25 * math.log(10)


def test_fit_until_keeps_a_slow_tail_clear_of_the_kick():
    done, figures = run("settling_slow_kick.data", "--fit-until", "94")
    assert done.returncode == 0, done.stderr
    assert figures["delay_ps"] == pytest.approx(SLOW_TAIL, abs=0.3)
    assert figures["tap1_tau_ps"] == pytest.approx(25, abs=0.3)


def test_fit_until_too_early_fails():
    done, _ = run("settling_slow_kick.data", "--fit-until", "40")
    assert done.returncode == 1
    assert "a fit needs" in done.stdout


def test_fit_until_leaves_a_fast_tail_alone():
    done, figures = run("settling_late_kick.data", "--fit-until", "94")
    assert done.returncode == 0, done.stderr
    assert figures["delay_ps"] == pytest.approx(FAST, abs=0.1)


def test_cpu_time_printed_on_success_and_failure():
    _, figures = run("settling_known.data")
    assert 0 <= figures["cpu_s"] < 60
    failed, _ = run("settling_small_step.data")
    assert failed.returncode == 1
    assert "cpu_s = " in failed.stdout
