#!/usr/bin/env python3
"""Real-number model with the logic at one corner: bench model, and the training that the lane calls."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocksim  # noqa: E402
from cputime import own_cpu_s  # noqa: E402
from lanemeasure import prbs7  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "Vtb_top"
SOURCES = ("model", "rtl", "tb")

UI_PS = 100.0
CLOCK_PS = 200.0
# random jitter of each sampling clock edge and noise at the summing node, both rms
RJ_PS = 1.0
NOISE_MV = 1.0
# Q at a bit error ratio of 1e-12
Q_1E12 = 7.034
OFFSET_MV = 15.0
NOMINAL_CTLE = 4
RUN_US = 800
SEED = 1
# the model asserts error-free PRBS7 for 10 us from here, inside the specification's 500 us
DEADLINE_US = 490.0

SETTINGS = {
    "ppm_1100": 200.0,
    "ppm_prbs": 0.0,
    "far_end_phase_ps": 0.0,
    "rj_ps": RJ_PS,
    "noise_mv": NOISE_MV,
    "offset_a_mv": 0.0,
    "offset_b_mv": 0.0,
    "offset_err_mv": 0.0,
    "aperture_a_ps": 0.0,
    "aperture_b_ps": 0.0,
    "clock_skew_ps": 0.0,
    "divider_start_ps": 3000.0,
    "training_deadline_us": 0.0,
    "seed": SEED,
}
TABLE_SIZES = {"tap1_mv": 64, "tap1_previous_mv": 64, "tap2_mv": 32, "tap2_previous_mv": 32,
               "dlev_mv": 64, "trim_ps": 16}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", re.M)


class ModelError(Exception):
    pass


# params file

def write_params(path, tables, settings):
    """One `name value ...` line a parameter; every table and setting must be there."""
    missing = [name for name in list(TABLE_SIZES) + ["pulse_step_ps", "pulse_start_ps", "cursor_ps"]
               if name not in tables]
    missing += [f"pulse_ctle{code}_mv" for code in range(8) if f"pulse_ctle{code}_mv" not in tables]
    missing += [name for name in SETTINGS if name not in settings]
    if missing:
        raise ModelError("params without " + ", ".join(missing))
    lines = ["# real-number model parameters, written by bench/model.py"]
    for name, value in list(tables.items()) + list(settings.items()):
        values = np.atleast_1d(np.asarray(value, dtype=float))
        if name in TABLE_SIZES and values.size != TABLE_SIZES[name]:
            raise ModelError(f"{name} has {values.size} values, the model needs {TABLE_SIZES[name]}")
        if not np.all(np.isfinite(values)):
            raise ModelError(f"{name} holds a value that is not finite")
        lines.append(name + " " + " ".join(f"{v:.6g}" for v in values))
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    tables = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].split()
        if not line:
            continue
        try:
            values = [float(word) for word in line[1:]]
        except ValueError:
            raise ModelError(f"{path} line {number}: {line[0]} holds a value that is not a number") from None
        if not values:
            raise ModelError(f"{path} line {number}: {line[0]} has no value")
        tables[line[0]] = np.array(values) if len(values) > 1 or line[0] in TABLE_SIZES else values[0]
    return tables


# summing node from the tables

def pulse_at(tables, ctle, ages):
    pulse = np.asarray(tables[f"pulse_ctle{ctle}_mv"])
    grid = tables["pulse_start_ps"] + tables["pulse_step_ps"] * np.arange(pulse.size)
    return np.interp(ages, grid, pulse, left=0.0, right=0.0)


def cursors(tables, ctle, instant_ps, count=24):
    """Pulse response at the instant and at whole UIs after it (h0, h1, ...) and one before (h-1)."""
    ages = instant_ps + UI_PS * np.arange(-1, count)
    return pulse_at(tables, ctle, ages)


def summing_node(tables, codes, bits, instant_ps):
    """Half A's summing node at each bit's instant, in mV, with the taps fed by the bits themselves.

    Bits are 0 or 1 and launched one UI apart. The first entries, before the channel has filled,
    are left out.
    """
    symbols = 2.0 * np.asarray(bits, dtype=float) - 1.0
    pulse = cursors(tables, codes["ctle"], instant_ps)
    post = pulse.size - 2
    values = []
    for n in range(post, len(symbols)):
        value = pulse[0] * symbols[n + 1] if n + 1 < len(symbols) else 0.0
        value += sum(pulse[k + 1] * symbols[n - k] for k in range(post + 1))
        value -= tables["tap1_mv"][codes["tap1"]] * symbols[n - 1]
        value -= tables["tap1_previous_mv"][codes["tap1"]] * symbols[n - 3]
        value -= tables["tap2_mv"][codes["tap2"]] * symbols[n - 2]
        value -= tables["tap2_previous_mv"][codes["tap2"]] * symbols[n - 4]
        values.append(value)
    return np.array(values), np.asarray(bits[post:])


def eye_height_mv(tables, codes, bits, instant_ps):
    values, decided = summing_node(tables, codes, bits, instant_ps)
    ones, zeros = values[decided == 1], values[decided == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ModelError("the bits hold only one level, so there is no eye")
    return float(ones.min() - zeros.max())


def best_cursor(tables, ctle, taps=(0.0, 0.0)):
    """Age of the widest inner eye for a CTLE code with ideal taps, from the pulse response."""
    step = tables["pulse_step_ps"]
    start = tables["pulse_start_ps"] + UI_PS
    stop = tables["pulse_start_ps"] + step * (len(tables[f"pulse_ctle{ctle}_mv"]) - 1) - 20 * UI_PS
    best = None
    for age in np.arange(start, stop, step):
        h = cursors(tables, ctle, age)
        tap1 = min(max(h[2], 0.0), tables["tap1_mv"][-1])
        tap2 = min(max(h[3], 0.0), tables["tap2_mv"][-1])
        eye = h[1] - abs(h[0]) - abs(h[2] - tap1) - abs(h[3] - tap2) - np.sum(np.abs(h[4:]))
        if best is None or eye > best[0]:
            best = (eye, age)
    return float(best[1])


def horizontal_margin_ui(tables, codes, bits, instant_ps, rj_ps=RJ_PS, noise_mv=NOISE_MV):
    """Width of the sampling times around the instant where the eye stays open by Q sigma of noise,
    less Q sigma of random jitter on either side, in UI."""
    offsets = np.arange(-UI_PS, UI_PS + 0.5, 1.0)
    open_at = np.array([eye_height_mv(tables, codes, bits, instant_ps + offset) > 2 * Q_1E12 * noise_mv
                        for offset in offsets])
    centre = int(np.argmin(np.abs(offsets)))
    if not open_at[centre]:
        return -1.0
    left = centre
    while left > 0 and open_at[left - 1]:
        left -= 1
    right = centre
    while right < len(offsets) - 1 and open_at[right + 1]:
        right += 1
    width = offsets[right] - offsets[left] - 2 * Q_1E12 * rj_ps
    return float(width / UI_PS)


def clock_phase_deg(figures, cursor_ps, data_start_ps):
    """Phase of the bench's 5 GHz sine that puts half A's instant at cursor_ps after a launch."""
    delay = figures["clock_delay_ps"] + figures["sample_ps"] - data_start_ps - cursor_ps
    return float((360.0 * delay / CLOCK_PS) % 360.0)


# model runs

def check_binary(binary=BINARY, root=ROOT):
    if not binary.exists():
        raise ModelError(f"{binary} is missing; build it with make model")
    built = binary.stat().st_mtime
    for folder in SOURCES:
        for source in sorted((root / folder).glob("*.sv")):
            if source.stat().st_mtime > built:
                raise ModelError(f"{binary} is older than {source.relative_to(root)}; rebuild it with make model")


def run_model(params, case, folder, name, extra=(), binary=BINARY):
    log = Path(folder) / f"{name}.log"
    command = [str(binary), f"+params={params}", f"+case={case}"] + list(extra)
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^%(Error|Fatal)|\$fatal|Assertion failed", text, re.M):
        raise ModelError(f"model run {name} failed (exit code {done.returncode}); see {log}")
    return parse_figures(text, log)


def parse_figures(text, source="model output"):
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            raise ModelError(f"{source}: {name} = {value} is not a number") from None
    return figures


def need(figures, names, what):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{what} printed no " + ", ".join(missing))
    return [figures[name] for name in names]


def train_run(tables, settings, folder, name="train"):
    params = Path(folder) / f"{name}.params"
    write_params(params, tables, dict(settings, training_deadline_us=DEADLINE_US))
    trace = Path(folder) / f"{name}_trace.csv"
    figures = run_model(params, "train", folder, name, [f"+run_us={RUN_US}", f"+trace={trace}"])
    need(figures, ["ctle", "tap1", "tap2", "dlev", "trim", "settle_us", "failed", "prbs_errors", "prbs_bits"], name)
    if figures["failed"]:
        raise ModelError(f"the logic reported a failure in {name}; see {Path(folder) / (name + '.log')}")
    figures["trace"] = trace
    return figures


def calibrate(tables, settings, folder, name):
    params = Path(folder) / f"{name}.params"
    write_params(params, tables, settings)
    figures = run_model(params, "calibrate", folder, name)
    estimate, failed = need(figures, ["estimate_ps", "failed"], name)
    if failed:
        raise ModelError(f"calibration failed in {name}")
    return estimate


def corner_tables(header, netlist, folder):
    """Block simulations, then the cursor for the nominal CTLE code."""
    tables, figures = blocksim.simulate(header, netlist, folder)
    tables["cursor_ps"] = best_cursor(tables, NOMINAL_CTLE)
    return tables, figures


def trained_codes(tables, folder):
    """Training with the logic; when the code found wants another instant, once more there."""
    result = train_run(tables, SETTINGS, folder)
    codes = {name: int(result[name]) for name in ("ctle", "tap1", "tap2", "dlev", "trim")}
    cursor = best_cursor(tables, codes["ctle"])
    if abs(cursor - tables["cursor_ps"]) > 10.0:
        tables["cursor_ps"] = cursor
        result = train_run(tables, SETTINGS, folder, "train_again")
        codes = {name: int(result[name]) for name in ("ctle", "tap1", "tap2", "dlev", "trim")}
    return codes, result


def train(header, netlist, folder, corner=None, bits=None, data_start_ps=200.0):
    """Codes the logic finds on the model at this corner, with the lane's clock phase and the model's eye.

    Returns ctle, tap1, tap2, dlev and trim, the bench clock phase in degrees for far-end bits
    launched from data_start_ps, half A's effective sampling instant after cka's rising crossing
    (sampling_delay_ps), and the model's eye height at half A's summing node over the given bits
    (model_eye_mv, over two PRBS7 periods when no bits are given).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    check_binary()
    tables, figures = corner_tables(Path(header), Path(netlist), folder)
    codes, result = trained_codes(tables, folder)
    eye_bits = list(bits) if bits is not None else prbs7(2 * 127 + 40)
    found = dict(codes)
    found.update({
        "clock_phase_deg": clock_phase_deg(figures, tables["cursor_ps"], data_start_ps),
        "sampling_delay_ps": figures["sample_ps"],
        "model_eye_mv": eye_height_mv(tables, codes, eye_bits, tables["cursor_ps"]),
        "settle_us": result["settle_us"],
        "corner": corner or os.environ.get("SIGNOFF_CORNER", ""),
    })
    return found



def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    except KeyError as error:
        print(f"model: {error.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        check_binary()
        tables, figures = corner_tables(header, netlist, folder)
        blocks_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        codes, result = trained_codes(tables, folder)

        estimates = {}
        for latch in ("a", "b"):
            for sign in (1, -1):
                settings = dict(SETTINGS, **{f"offset_{latch}_mv": sign * OFFSET_MV})
                estimates[(latch, sign)] = calibrate(tables, settings, folder, f"calibrate_{latch}{'+' if sign > 0 else '-'}")
        reference = calibrate(tables, SETTINGS, folder, "calibrate")
        shift = max(abs(value - reference) for value in estimates.values())

        bits = prbs7(2 * 127 + 40)
        margin = horizontal_margin_ui(tables, codes, bits, tables["cursor_ps"])
        eye = eye_height_mv(tables, codes, bits, tables["cursor_ps"])
    except (ModelError, blocksim.BlockError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in codes.items():
        print(f"{name}_code = {value}")
    print(f"cursor_ps = {tables['cursor_ps']:.1f}")
    print(f"sample_ps = {figures['sample_ps']:.1f}")
    print(f"settle_us = {result['settle_us']:.1f}")
    print(f"prbs_errors = {int(result['prbs_errors'])}")
    print(f"prbs_bits = {int(result['prbs_bits'])}")
    print(f"estimate_ps = {reference:.3f}")
    for (latch, sign), value in estimates.items():
        print(f"estimate_{latch}{'_plus' if sign > 0 else '_minus'}_ps = {value:.3f}")
    print(f"skew_shift_ps = {shift:.3f}")
    print(f"eye_height_mv = {eye:.1f}")
    print(f"h_margin_ui = {margin:.3f}")
    print(f"blocks_cpu_s = {blocks_cpu:.1f}")
    return 0


if __name__ == "__main__":
    # every exit prints the CPU figure, a failed run too
    try:
        status = main()
    finally:
        print(f"cpu_s = {own_cpu_s():.1f}", flush=True)
    sys.exit(status)
