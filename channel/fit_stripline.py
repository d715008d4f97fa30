#!/usr/bin/env python3
"""Fit the stripline ladder, write channel/stripline.sp and plot its loss."""

import argparse
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

CHANNEL_DIR = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(CHANNEL_DIR)
NETLIST = os.path.join(CHANNEL_DIR, "stripline.sp")
PLOT = os.path.join(ROOT, "doc", "plots", "channel_loss.png")

# target line
Z0 = 50.0
LOSS_FREQ = 5e9
CONDUCTOR_DB = 6.0
DIELECTRIC_DB = 8.0
DELAY = 0.75e-9

# ladder
SECTIONS = 8
LADDER_DELAY = 50e-12
CORNERS = np.geomspace(10e6, 40e9, 7)
# Corners from this one up are spread over every section. A single section
# holding one of them would pass the ladder's cutoff near 10 GHz.
SPREAD_FROM = 3e9
FIT_FREQ = np.geomspace(30e6, 15e9, 200)
FIT_PASSES = 8
# The delay is a lossless LC ladder of 10 ps sections (cutoff near 32 GHz). ngspice's
# transient operating point passes no DC through a T line, which left the pads at 0 V.
DELAY_SECTION = 10e-12


def target_loss_db(freq):
    """Differential insertion loss of the target line (dB, positive)."""
    ratio = np.asarray(freq, dtype=float) / LOSS_FREQ
    return CONDUCTOR_DB * np.sqrt(ratio) + DIELECTRIC_DB * ratio


def nnls(matrix, target):
    """Lawson-Hanson non-negative least squares (no scipy here)."""
    rows, cols = matrix.shape
    active = np.zeros(cols, dtype=bool)
    x = np.zeros(cols)
    gradient = matrix.T @ (target - matrix @ x)

    for _ in range(3 * cols):
        if active.all() or gradient[~active].max() <= 1e-12:
            break
        free = np.where(~active)[0]
        active[free[np.argmax(gradient[free])]] = True
        while True:
            trial = np.zeros(cols)
            trial[active] = np.linalg.lstsq(matrix[:, active], target, rcond=None)[0]
            if (trial[active] > 0).all():
                x = trial
                break
            blocked = active & (trial <= 0)
            step = np.min(x[blocked] / (x[blocked] - trial[blocked]))
            x = x + step * (trial - x)
            active &= x > 1e-15
            x[~active] = 0.0
        gradient = matrix.T @ (target - matrix @ x)
    return x


# Every skin branch (parallel R-L) gets a dielectric branch (series R-C) with
# the same corner and the same weight relative to L and C, so Z/Y stays L/C and
# the ladder is 50 ohm at every frequency. We need this because the whole loss
# sits in 50 ps of line, where skin resistance alone would lift the impedance
# well above 50 ohm below a few GHz.
def build_ladder(saturated_loss):
    """Place the branches. saturated_loss[k] is branch k's loss well above its corner (Np)."""
    section_delay = LADDER_DELAY / SECTIONS
    sections = [[] for _ in range(SECTIONS)]
    local = [k for k in range(len(CORNERS)) if CORNERS[k] < SPREAD_FROM and saturated_loss[k] > 0]
    spread = [k for k in range(len(CORNERS)) if CORNERS[k] >= SPREAD_FROM and saturated_loss[k] > 0]

    for i, k in enumerate(local):
        omega = 2 * np.pi * CORNERS[k]
        sections[i * SECTIONS // len(local)].append((CORNERS[k], saturated_loss[k] / (section_delay * omega)))
    for k in spread:
        omega = 2 * np.pi * CORNERS[k]
        for branches in sections:
            branches.append((CORNERS[k], saturated_loss[k] / (LADDER_DELAY * omega)))

    return {"inductance": Z0 * section_delay, "capacitance": section_delay / Z0, "sections": sections}


def ladder_s21(ladder, freq):
    """S21 of one ladder side between 50 ohm ports, from ABCD matrices."""
    result = []
    inductance = ladder["inductance"]
    capacitance = ladder["capacitance"]
    last = len(ladder["sections"]) - 1

    for f in np.atleast_1d(freq):
        s = 2j * np.pi * f
        chain = np.array([[1, s * inductance / 2], [0, 1]], dtype=complex)
        for i, branches in enumerate(ladder["sections"]):
            series = 0j
            shunt = s * capacitance
            for corner, weight in branches:
                pole = 1 + s / (2 * np.pi * corner)
                series += s * weight * inductance / pole
                shunt += s * weight * capacitance / pole
            tail = s * inductance * (0.5 if i == last else 1.0)
            chain = chain @ np.array([[1, series], [0, 1]]) @ np.array([[1, 0], [shunt, 1]])
            chain = chain @ np.array([[1, tail], [0, 1]])
        a, b, c, d = chain.ravel()
        result.append(2 / (a + b / Z0 + c * Z0 + d))
    return np.array(result)


def fit():
    """Fit the branch losses so that the lumped ladder meets the target."""
    target = target_loss_db(FIT_FREQ) / (20 / np.log(10))
    squared = (FIT_FREQ[:, None] / CORNERS[None, :]) ** 2
    basis = squared / (1 + squared)
    weight = 1 / np.maximum(target, 0.02)

    # Refit against a goal corrected by the lumped ladder's own error.
    goal = target.copy()
    for _ in range(FIT_PASSES):
        losses = nnls(basis * weight[:, None], goal * weight)
        actual = -np.log(np.abs(ladder_s21(build_ladder(losses), FIT_FREQ)))
        goal = goal + target - actual

    # pin the loss at 5 GHz
    wanted = (CONDUCTOR_DB + DIELECTRIC_DB) / (20 / np.log(10))
    for _ in range(4):
        got = -np.log(abs(ladder_s21(build_ladder(losses), [LOSS_FREQ])[0]))
        losses = losses * wanted / got
    return build_ladder(losses)


def delay_ladder(first, last, impedance, delay, name):
    """Lines of a lossless LC ladder from first to last: half inductors at both ends."""
    count = max(1, round(delay / DELAY_SECTION))
    inductance = impedance * delay / count
    capacitance = delay / count / impedance
    lines = []
    node = first
    for k in range(1, count + 1):
        step = inductance / 2 if k == 1 else inductance
        lines.append(f"l{name}{k} {node} {name}{k} {step:.6e}")
        lines.append(f"c{name}{k} {name}{k} gnd {capacitance:.6e}")
        node = f"{name}{k}"
    lines.append(f"l{name}{count + 1} {node} {last} {inductance / 2:.6e}")
    return lines


def write_netlist(ladder, path=NETLIST):
    inductance = ladder["inductance"]
    capacitance = ladder["capacitance"]
    band = (FIT_FREQ >= 0.1e9) & (FIT_FREQ <= 10e9)
    error_db = np.abs(-20 * np.log10(np.abs(ladder_s21(ladder, FIT_FREQ))) - target_loss_db(FIT_FREQ))[band].max()
    loss_db = -20 * np.log10(abs(ladder_s21(ladder, [LOSS_FREQ])[0]))

    lines = [
        "* Generated by channel/fit_stripline.py; edit and rerun that script, not this file",
        f"* ladder SDD21 {loss_db:.2f} dB at 5 GHz, {error_db:.3f} dB worst fit error from 0.1 to 10 GHz",
        f"* {SECTIONS} sections, {LADDER_DELAY * 1e12:.0f} ps in the ladder, "
        f"{(DELAY - LADDER_DELAY) * 1e12:.0f} ps in the lossless delay ladder",
        "",
        ".subckt stripline_side in out gnd",
        f"lhead in n0 {inductance / 2:.6e}",
    ]

    node = "n0"
    last = len(ladder["sections"]) - 1
    for i, branches in enumerate(ladder["sections"], start=1):
        lines.append("")
        lines.append(f"* section {i}")
        for j, (corner, weight) in enumerate(branches, start=1):
            series_l = weight * inductance
            series_r = 2 * np.pi * corner * series_l
            lines.append(f"lskin{i}_{j} {node} s{i}_{j} {series_l:.6e}")
            lines.append(f"rskin{i}_{j} {node} s{i}_{j} {series_r:.6e}")
            node = f"s{i}_{j}"
        lines.append(f"cline{i} {node} gnd {capacitance:.6e}")
        for j, (corner, weight) in enumerate(branches, start=1):
            shunt_c = weight * capacitance
            shunt_r = 1 / (2 * np.pi * corner * shunt_c)
            lines.append(f"rdiel{i}_{j} {node} d{i}_{j} {shunt_r:.6e}")
            lines.append(f"cdiel{i}_{j} d{i}_{j} gnd {shunt_c:.6e}")
        step = inductance * (0.5 if i - 1 == last else 1.0)
        lines.append(f"lline{i} {node} n{i} {step:.6e}")
        node = f"n{i}"

    lines += ["", "* delay"] + delay_ladder(node, "out", Z0, DELAY - LADDER_DELAY, "delay")
    lines += [
        ".ends stripline_side",
        "",
        ".subckt stripline inp inn outp outn gnd",
        "xsidep inp outp gnd stripline_side",
        "xsiden inn outn gnd stripline_side",
        ".ends stripline",
        "",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def run_ngspice(deck, outputs):
    """Run a deck in batch without a start-up file and return the text of each wrdata output."""
    with tempfile.TemporaryDirectory() as work:
        deck_path = os.path.join(work, "run.sp")
        with open(deck_path, "w") as handle:
            handle.write(deck)
        done = subprocess.run(["ngspice", "-b", "-n", deck_path], cwd=work,
                              capture_output=True, text=True, timeout=600)
        log = done.stdout + done.stderr
        if done.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
            raise RuntimeError("ngspice failed:\n" + log[-3000:])
        texts = []
        for name in outputs:
            path = os.path.join(work, name)
            if not os.path.exists(path):
                raise RuntimeError(f"ngspice wrote no {name}:\n" + log[-3000:])
            with open(path) as handle:
                texts.append(handle.read())
    return texts


def read_wrdata(text, columns):
    """Numbers of a wrdata file written with wr_vecnames and wr_singlescale."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError("wrdata output holds no data")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as problem:
        raise ValueError(f"wrdata output is garbled: {problem}") from None
    if data.ndim != 2 or data.shape[1] != columns or not np.isfinite(data).all():
        raise ValueError(f"wrdata output should have {columns} finite columns")
    return data


def ac_transfer(subckt, freq_step, points, include):
    """Differential transfer Vout/Vopen of a four-port chain between 50 ohm terminations.

    A stripline-like subckt gets 50 ohm source resistors in the deck. The
    channel holds its own source resistors, so it is driven directly.
    """
    if subckt == "channel":
        drive = ["vsrcp inp 0 dc 0 ac 0.5", "vsrcn inn 0 dc 0 ac 0.5 180"]
    else:
        drive = ["vsrcp srcp 0 dc 0 ac 0.5", "vsrcn srcn 0 dc 0 ac 0.5 180",
                 "rsrcp srcp inp 50", "rsrcn srcn inn 50"]
    deck = loaded_deck(f"* ac transfer of {subckt}", include, drive, subckt,
                       f"ac lin {points + 1} 0 {freq_step * points:g}", "ac.txt")
    data = read_wrdata(run_ngspice(deck, ["ac.txt"])[0], 5)
    freq = data[:, 0]
    transfer = (data[:, 1] + 1j * data[:, 2]) - (data[:, 3] + 1j * data[:, 4])
    return freq, transfer


def loaded_deck(title, include, drive, subckt, analysis, output):
    """A deck with the two-port between 50 ohm loads, one analysis and its outputs written to a file."""
    return "\n".join([title, f".include {include}", *drive, f"xdut inp inn outp outn 0 {subckt}",
                      "rloadp outp 0 50", "rloadn outn 0 50", ".control", "set num_threads=1",
                      "set wr_singlescale", "set wr_vecnames", analysis, f"wrdata {output} v(outp) v(outn)",
                      ".endc", ".end", ""])


def pulse_spectrum(freq, width, ramp, start):
    """Spectrum of a unit trapezoid, width at 50% and 0-100% ramp, first ramp from start."""
    centre = start + (width + ramp) / 2
    return width * np.sinc(freq * width) * np.sinc(freq * ramp) * np.exp(-2j * np.pi * freq * centre)


def pulse_from_transfer(freq, transfer, width, ramp, start):
    """Pulse response by inverse FFT of transfer times the pulse spectrum.

    freq must be 0, df, 2 df ... up to an even count of steps.
    """
    freq = np.asarray(freq, dtype=float)
    step = freq[1] - freq[0]
    if freq[0] != 0 or not np.allclose(np.diff(freq), step, rtol=1e-6):
        raise ValueError("the transfer must start at 0 Hz on an even grid")
    count = 2 * (len(freq) - 1)
    spectrum = np.asarray(transfer) * pulse_spectrum(freq, width, ramp, start)
    spectrum[0] = spectrum[0].real
    spectrum[-1] = spectrum[-1].real
    response = np.fft.irfft(spectrum, n=count) * count * step
    return np.arange(count) / (count * step), response


def tran_pulse(subckt, include, width, ramp, start, stop):
    """Transient response of the stripline to a unit differential pulse from 50 ohm a side."""
    corners = [0, start, start + ramp, start + width, start + width + ramp]
    levels = [0, 0, 0.5, 0.5, 0]

    def pwl(sign):
        return " ".join(f"{t * 1e12:.3f}p {sign * v:g}" for t, v in zip(corners, levels))

    drive = [f"vsrcp srcp 0 pwl({pwl(1)})", f"vsrcn srcn 0 pwl({pwl(-1)})", "rsrcp srcp inp 50", "rsrcn srcn inn 50"]
    deck = loaded_deck(f"* pulse response of {subckt}", include, drive, subckt,
                       f"tran 0.5p {stop * 1e9:g}n 0 0.5p", "tran.txt")
    data = read_wrdata(run_ngspice(deck, ["tran.txt"])[0], 3)
    return data[:, 0], data[:, 1] - data[:, 2]


def peak_time(time, value):
    """Time of the largest sample, refined by a parabola through its neighbours."""
    index = int(np.argmax(value))
    if 0 < index < len(value) - 1:
        left, centre, right = value[index - 1:index + 2]
        bend = left - 2 * centre + right
        if bend < 0:
            offset = 0.5 * (left - right) / bend
            return time[index] + offset * (time[index + 1] - time[index - 1]) / 2
    return time[index]


def compare_pulses(time, value, reference_time, reference):
    """Compare a pulse response with a reference one.

    Returns the largest difference as a fraction of the reference peak, and
    the peak time of the response minus that of the reference (s). The
    response is interpolated onto the reference samples inside its own span.
    """
    arrays = []
    for name, data in (("time", time), ("value", value),
                       ("reference time", reference_time), ("reference", reference)):
        data = np.asarray(data, dtype=float)
        if data.ndim != 1 or len(data) < 3:
            raise ValueError(f"{name} needs at least three samples")
        if not np.isfinite(data).all():
            raise ValueError(f"{name} is not finite")
        arrays.append(data)
    time, value, reference_time, reference = arrays

    if len(time) != len(value) or len(reference_time) != len(reference):
        raise ValueError("times and values differ in length")
    if (np.diff(time) <= 0).any() or (np.diff(reference_time) <= 0).any():
        raise ValueError("time must rise")
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise ValueError("the reference is zero")

    inside = (reference_time >= time[0]) & (reference_time <= time[-1])
    if inside.sum() < 3:
        raise ValueError("the response and the reference do not overlap")
    common = reference_time[inside]
    difference = np.interp(common, time, value) - reference[inside]
    shift = peak_time(time, value) - peak_time(common, reference[inside])
    return np.max(np.abs(difference)) / peak, shift


def plot(ladder_freq, ladder_db, channel_db, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    marked = int(np.argmin(np.abs(ladder_freq - LOSS_FREQ)))
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(ladder_freq / 1e9, ladder_db, label="stripline")
    axes.plot(ladder_freq / 1e9, channel_db, "--", label="far end, stripline and package")
    axes.plot(ladder_freq[marked] / 1e9, ladder_db[marked], "o", color="black")
    axes.annotate(f"{ladder_db[marked]:.2f} dB at 5 GHz", (ladder_freq[marked] / 1e9, ladder_db[marked]),
                  xytext=(10, 10), textcoords="offset points")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|SDD21| (dB)")
    axes.set_xlim(0, 10)
    axes.set_title("Channel loss of the ladder model (ngspice .ac, 100 ohm reference)", fontsize=10)
    axes.grid(True, alpha=0.4)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--no-plot", action="store_true", help="write the netlist only")
    options = parser.parse_args()

    ladder = fit()
    write_netlist(ladder)
    print(f"wrote {os.path.relpath(NETLIST, ROOT)}")
    if options.no_plot:
        return 0

    step = 0.05e9
    freq, stripline = ac_transfer("stripline", step, 200, NETLIST)
    _, channel = ac_transfer("channel", step, 200, os.path.join(CHANNEL_DIR, "channel.sp"))
    keep = freq >= 0.1e9
    plot(freq[keep], 20 * np.log10(2 * np.abs(stripline[keep])), 20 * np.log10(2 * np.abs(channel[keep])))
    print(f"wrote {os.path.relpath(PLOT, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
