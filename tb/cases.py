#!/usr/bin/env python3
"""Cases of the logic bench and the model parameter sets they run on.

Run as a script to rewrite tests/cases/logic_*.params.
"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASE_DIR = ROOT / "tests" / "cases"

PULSE_STEP_PS = 5.0
PULSE_POINTS = 200
CURSOR_PS = 100.0
AMPLITUDE_MV = 150.0


def single_pole_pulse(age, tau):
    """Response of one pole to a 100 ps bit."""
    age = np.asarray(age, dtype=float)
    rising = 1.0 - np.exp(-np.clip(age, 0.0, None) / tau)
    falling = (1.0 - np.exp(-100.0 / tau)) * np.exp(-np.clip(age - 100.0, 0.0, None) / tau)
    return np.where(age < 0.0, 0.0, np.where(age < 100.0, rising, falling))


def pulse(code, ages):
    """Summing-node pulse for a CTLE code: a fast pole and a slow tail that the peaking takes away.

    The tail weight falls through zero near code 5, so the CTLE loop has an optimum inside its range.
    """
    tail = 0.36 - 0.075 * code
    return AMPLITUDE_MV * (single_pole_pulse(ages, 70.0) + tail * single_pole_pulse(ages, 250.0))


def crossing_age():
    """Age at which the summing node crosses zero between the two 1s and the two 0s of 1100."""
    ages = np.arange(0.0, 400.0, 0.01)
    node = np.zeros_like(ages)
    for bit in range(-12, 12):
        value = 1.0 if bit % 4 in (0, 1) else -1.0
        node += value * pulse(4, ages - 100.0 * bit)
    falling = np.nonzero((node[:-1] > 0.0) & (node[1:] <= 0.0))[0]
    return float(ages[falling[0]])


def base_params():
    ages = np.arange(PULSE_POINTS) * PULSE_STEP_PS
    main_cursor = float(pulse(4, CURSOR_PS))
    params = {
        "pulse_step_ps": PULSE_STEP_PS,
        "pulse_start_ps": 0.0,
        "cursor_ps": CURSOR_PS,
    }
    for code in range(8):
        params[f"pulse_ctle{code}_mv"] = pulse(code, ages)
    # tap 1 settles to 95% within its UI, so 5% of the previous value is left (R7)
    tap1 = np.arange(64) * 0.6 * main_cursor / 63
    tap2 = np.arange(32) * 0.3 * main_cursor / 31
    params.update({
        "tap1_mv": tap1,
        "tap1_previous_mv": 0.05 * tap1,
        "tap2_mv": tap2,
        "tap2_previous_mv": 0.05 * tap2,
        "dlev_mv": np.arange(64) * 1.2 * main_cursor / 63,
        "trim_ps": trim_table(0.5, 0.0),
        "ppm_1100": 200.0,
        "ppm_prbs": 0.0,
        "far_end_phase_ps": 37.0,
        "rj_ps": 0.5,
        "noise_mv": 2.0,
        "offset_a_mv": 0.0,
        "offset_b_mv": 0.0,
        "offset_err_mv": 0.0,
        "aperture_a_ps": 0.3,
        "aperture_b_ps": -0.2,
        "clock_skew_ps": 1.2,
        "divider_start_ps": 2000.0,
        "training_deadline_us": 0.0,
        "seed": 1,
    })
    return params


def trim_table(step_ps, code8_ps):
    """Delay of the odd clock for every code, a straight line through code8_ps at code 8."""
    return code8_ps + step_ps * (np.arange(16) - 8)


def seeded_skews(seed):
    """Raw clock-path skew and half-bound delay drawn for a mismatch seed."""
    draw = np.random.default_rng(seed)
    return round(float(draw.normal(0.0, 1.5)), 3), round(float(draw.normal(0.0, 0.5)), 3)


def halves(clock_ps, half_ps):
    """Parameters for clock-path skew c and half-bound delay d (half B later than half A by d)."""
    return {"clock_skew_ps": clock_ps, "aperture_a_ps": -half_ps / 2, "aperture_b_ps": half_ps / 2}


def expected(clock_ps, half_ps):
    """Estimates labelled by clock phase: direct c + d, swapped c - d, average c."""
    return [f"+expect_ps={clock_ps}", f"+expect_direct_ps={clock_ps + half_ps}",
            f"+expect_swapped_ps={clock_ps - half_ps}"]


# name, harness case, parameter changes, plusargs
CASES = [
    ("train_run", "train_run", {}, ["+run_us=800"]),
    ("skew_c_pos_d_neg", "calibrate_check", halves(1.5, -2.0),
     expected(1.5, -2.0) + ["+code_min=5", "+code_max=5"]),
    ("skew_c_neg_d_pos", "calibrate_check", halves(-1.8, 1.2),
     expected(-1.8, 1.2) + ["+code_min=11", "+code_max=12"]),
    ("parked_first_phase", "expect_failure",
     {"ppm_1100": 0.0, "cursor_ps": round(crossing_age(), 2), "clock_skew_ps": 0.0,
      "aperture_a_ps": 0.0, "aperture_b_ps": 0.0, "rj_ps": 1.0}, []),
    ("parked_second_phase", "expect_failure",
     {"ppm_1100": 0.0, "cursor_ps": round(crossing_age() + 100.0, 2), "clock_skew_ps": 0.0,
      "aperture_a_ps": 0.0, "aperture_b_ps": 0.0, "rj_ps": 1.0}, []),
    ("far_end_jitter_10ps", "expect_failure", {"rj_ps": 10.0}, ["+pattern_refusals=1"]),
    # a jittery far end well inside the run limit must still calibrate
    ("far_end_jitter_2ps", "calibrate_check", {"rj_ps": 2.0}, ["+expect_ps=1.2", "+code_min=5", "+code_max=6"]),
    ("silent_far_end", "expect_failure", {}, ["+start_pattern=2"]),
    ("prbs_in_place_of_1100", "expect_failure", {}, ["+start_pattern=0"]),
    ("no_word_clock", "expect_failure", {"divider_start_ps": 2.0e7}, ["+fail_bit=16"]),
    ("no_prbs_release", "expect_failure", {}, ["+release=0", "+fail_bit=19", "+run_us=240"]),
    ("far_end_stays_1100", "expect_failure", {}, ["+later_pattern=1", "+fail_bit=20", "+run_us=340"]),
    ("trim_0p7_skew_2p45", "calibrate_check", {**halves(2.45, 0.0), "trim_ps": trim_table(0.7, 0.0)},
     ["+code_min=4", "+code_max=5"]),
    ("trim_0p7_skew_3p2", "calibrate_check", {**halves(3.2, 0.0), "trim_ps": trim_table(0.7, 0.0)},
     ["+code_min=3", "+code_max=4"]),
    ("trim_0p36_skew_2p45", "calibrate_check", {**halves(2.45, 0.0), "trim_ps": trim_table(0.36, 0.0)},
     ["+code_min=1", "+code_max=2"]),
    ("trim_0p36_skew_3p2", "calibrate_check", {**halves(3.2, 0.0), "trim_ps": trim_table(0.36, 0.0)},
     ["+code_min=0", "+code_max=0"]),
    ("trim_0p8_skew_midway", "calibrate_check", {**halves(0.4, 0.0), "trim_ps": trim_table(0.8, 0.0)},
     ["+code_min=7", "+code_max=8"]),
    ("trim_0p8_skew_midway_far", "calibrate_check", {**halves(2.8, 0.0), "trim_ps": trim_table(0.8, 0.0)},
     ["+code_min=4", "+code_max=5"]),
    ("trim_0p36_skew_4p4_past_end", "calibrate_check",
     {**halves(4.4, 0.0), "trim_ps": trim_table(0.36, 0.0)}, ["+code_min=0", "+code_max=0", "+status_bit=22"]),
    ("truncated_pulse", "truncated_pulse", {}, ["+run_us=350", "+ref_phase_ps=1700"]),
    ("late_pattern", "late_pattern", {}, ["+run_us=350", "+wait_before_us=40", "+release_delay_us=5"]),
    # tap1 and dlev cancel the first post-cursor and match the main cursor at CTLE code 5
    ("pattern_change_mid_drift", "train_run", {},
     ["+run_us=350", "+pattern_delay_ps=250000", "+expect_tap1=24", "+expect_dlev=51"]),
    ("registers", "registers", {}, []),
    ("settle_rule", "settle_rule", {}, []),
    ("restart", "restart", {}, ["+run_us=300"]),
    ("offset_a_plus", "train_run", {"offset_a_mv": 15.0}, ["+run_us=350", "+expect_ps=1.2"]),
    ("offset_a_minus", "train_run", {"offset_a_mv": -15.0}, ["+run_us=350", "+expect_ps=1.2"]),
    ("offset_b_plus", "train_run", {"offset_b_mv": 15.0}, ["+run_us=350", "+expect_ps=1.2"]),
    ("offset_b_minus", "train_run", {"offset_b_mv": -15.0}, ["+run_us=350", "+expect_ps=1.2"]),
]

# two mismatch seeds whose raw skews the calibration must return
SEEDS = (1, 2)


def seed_params(seed):
    clock_ps, half_ps = seeded_skews(seed)
    return {**halves(clock_ps, half_ps), "seed": seed}


def params_path(name):
    return CASE_DIR / f"logic_{name}.params"


def format_params(params):
    lines = ["# model parameters of a logic bench case, generated by tb/cases.py"]
    for name, value in params.items():
        if isinstance(value, np.ndarray):
            lines.append(name + " " + " ".join(f"{v:.4f}" for v in value))
        else:
            lines.append(f"{name} {value}")
    return "\n".join(lines) + "\n"


def write_all():
    for name, _, changes, _ in CASES:
        params_path(name).write_text(format_params({**base_params(), **changes}))
    for seed in SEEDS:
        params_path(f"seed{seed}").write_text(format_params({**base_params(), **seed_params(seed)}))


if __name__ == "__main__":
    write_all()
    sys.exit(0)
