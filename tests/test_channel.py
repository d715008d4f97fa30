"""Tests of the channel model and of its pulse-response check."""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "channel"))

import fit_stripline as channel  # noqa: E402

CHANNEL_DECK = os.path.join(ROOT, "channel", "channel.sp")
BIT = 100e-12
RAMP = 50e-12  # 30 ps from 20 to 80%
START = 100e-12


def sdd21_db(freq, transfer, at):
    index = int(np.argmin(np.abs(freq - at)))
    assert abs(freq[index] - at) < 1e3
    return 20 * np.log10(2 * abs(transfer[index]))


def gaussian(time, centre, height=1.0, sigma=40e-12):
    return height * np.exp(-0.5 * ((time - centre) / sigma) ** 2)


# loss at 5 GHz

def test_stripline_loss_at_5ghz():
    freq, transfer = channel.ac_transfer("stripline", 50e6, 200, channel.NETLIST)
    assert sdd21_db(freq, transfer, 5e9) == pytest.approx(-14.0, abs=0.5)


def test_channel_loss_at_5ghz():
    freq, transfer = channel.ac_transfer("channel", 50e6, 200, CHANNEL_DECK)
    assert sdd21_db(freq, transfer, 5e9) == pytest.approx(-14.0, abs=0.5)


def test_netlist_matches_its_generator(tmp_path):
    fresh = tmp_path / "stripline.sp"
    channel.write_netlist(channel.fit(), str(fresh))
    with open(channel.NETLIST) as handle:
        committed = handle.read().split()
    regenerated = fresh.read_text().split()
    assert len(regenerated) == len(committed)
    for new, old in zip(regenerated, committed):
        try:
            assert float(new) == pytest.approx(float(old), rel=1e-5)
        except ValueError:
            assert new == old


def test_netlist_holds_only_rlc_and_t():
    with open(channel.NETLIST) as handle:
        for line in handle:
            word = line.strip().lower()
            if word and not word.startswith(("*", ".")):
                assert word[0] in "rlctx", line


# pulse response against the FFT of S21

def test_pulse_response_matches_fft():
    freq, transfer = channel.ac_transfer("stripline", 20e6, 5000, channel.NETLIST)
    reference_time, reference = channel.pulse_from_transfer(freq, transfer, BIT, RAMP, START)
    time, value = channel.tran_pulse("stripline", channel.NETLIST, BIT, RAMP, START, 12e-9)

    error, shift = channel.compare_pulses(time, value, reference_time, reference)
    assert error < 0.03
    assert abs(shift) < 3e-12

    # the line carries about 0.75 ns
    assert 0.8e-9 < channel.peak_time(time, value) < 1.1e-9


# known answers of the measurement code

def test_flat_transfer_returns_the_pulse():
    freq = np.arange(2001) * 50e6
    time, pulse = channel.pulse_from_transfer(freq, np.ones(len(freq)), BIT, RAMP, START)
    assert np.interp(START + RAMP / 2 + BIT / 2, time, pulse) == pytest.approx(1.0, abs=0.01)
    assert np.interp(START + RAMP / 2, time, pulse) == pytest.approx(0.5, abs=0.01)
    assert np.interp(START + RAMP / 2 + BIT, time, pulse) == pytest.approx(0.5, abs=0.01)
    assert np.interp(START - 20e-12, time, pulse) == pytest.approx(0.0, abs=0.01)


def test_delay_moves_the_pulse():
    freq = np.arange(2001) * 50e6
    delay = np.exp(-2j * np.pi * freq * 300e-12)
    time, flat = channel.pulse_from_transfer(freq, np.ones(len(freq)), BIT, RAMP, START)
    _, late = channel.pulse_from_transfer(freq, 0.5 * delay, BIT, RAMP, START)
    assert channel.peak_time(time, late) - channel.peak_time(time, flat) == pytest.approx(300e-12, abs=1e-12)
    assert late.max() == pytest.approx(0.5, abs=0.01)


def test_transfer_off_grid_fails():
    with pytest.raises(ValueError):
        channel.pulse_from_transfer(np.arange(1, 11) * 1e9, np.ones(10), BIT, RAMP, START)


def test_compare_identical():
    time = np.arange(0, 2e-9, 1e-12)
    error, shift = channel.compare_pulses(time, gaussian(time, 1e-9), time, gaussian(time, 1e-9))
    assert error == pytest.approx(0.0, abs=1e-12)
    assert shift == pytest.approx(0.0, abs=1e-15)


def test_compare_catches_factor_two():
    time = np.arange(0, 2e-9, 1e-12)
    error, _ = channel.compare_pulses(time, gaussian(time, 1e-9, 2.0), time, gaussian(time, 1e-9))
    assert error == pytest.approx(1.0, rel=1e-6)
    error, _ = channel.compare_pulses(time, gaussian(time, 1e-9, 0.5), time, gaussian(time, 1e-9))
    assert error == pytest.approx(0.5, rel=1e-6)


def test_compare_catches_shift_with_sign():
    fine = np.arange(0, 2e-9, 0.5e-12)
    coarse = np.arange(0, 2e-9, 5e-12)
    error, shift = channel.compare_pulses(fine, gaussian(fine, 1.01e-9), coarse, gaussian(coarse, 1e-9))
    assert shift == pytest.approx(10e-12, abs=0.3e-12)
    assert error > 0.1
    _, shift = channel.compare_pulses(fine, gaussian(fine, 0.99e-9), coarse, gaussian(coarse, 1e-9))
    assert shift == pytest.approx(-10e-12, abs=0.3e-12)


@pytest.mark.parametrize("case", ["empty", "nan", "lengths", "backwards", "zero", "apart"])
def test_compare_rejects_bad_input(case):
    time = np.arange(0, 2e-9, 1e-12)
    value = gaussian(time, 1e-9)
    arguments = [time, value, time, value]
    if case == "empty":
        arguments[1] = []
    elif case == "nan":
        arguments[1] = np.where(time > 1e-9, np.nan, value)
    elif case == "lengths":
        arguments[1] = value[:-1]
    elif case == "backwards":
        arguments[0] = time[::-1]
    elif case == "zero":
        arguments[3] = np.zeros(len(time))
    elif case == "apart":
        arguments[0] = time + 5e-9
    with pytest.raises(ValueError):
        channel.compare_pulses(*arguments)


@pytest.mark.parametrize("name", ["channel_wrdata_empty.txt", "channel_wrdata_garbled.txt"])
def test_bad_wrdata_fails(name):
    with open(os.path.join(ROOT, "tests", "cases", name)) as handle:
        text = handle.read()
    with pytest.raises(ValueError):
        channel.read_wrdata(text, 3)


def test_broken_deck_fails():
    with open(os.path.join(ROOT, "tests", "cases", "channel_broken.sp")) as handle:
        deck = handle.read()
    with pytest.raises(RuntimeError):
        channel.run_ngspice(deck, ["tran.txt"])
