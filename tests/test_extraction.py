"""Tests of the MOS finger merge on an extracted netlist."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import extraction  # noqa: E402


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][:1] in "XxC":
            found[fields[0]] = fields
    return found


def parameters(fields):
    return dict(field.split("=", 1) for field in fields if "=" in field)


def merged_case():
    with open(os.path.join(CASES, "fingers_extracted.spice")) as handle:
        return extraction.merge(handle.read())


def test_parallel_fingers_become_one_device_in_either_orientation():
    text, fingers, written = merged_case()
    assert (fingers, written) == (5, 3)
    found = devices(text)
    assert "X1" not in found and "X2" not in found
    first = parameters(found["X0"])
    assert first["ng"] == "3"
    assert first["w"] == "12u"
    assert first["l"] == "1u"
    assert float(first["as"].rstrip("p")) == pytest.approx(1.36 + 0.76 + 0.76)
    assert float(first["ad"].rstrip("p")) == pytest.approx(3 * 0.76)
    assert float(first["ps"].rstrip("u")) == pytest.approx(8.68 + 2 * 4.38)


def test_other_lengths_stay_apart():
    found = devices(merged_case()[0])
    assert parameters(found["X3"])["l"] == "0.13u"
    assert parameters(found["X4"])["l"] == "1u"
    assert parameters(found["X3"])["ng"] == "1"


def test_hbts_and_capacitors_pass_through():
    text = merged_case()[0]
    found = devices(text)
    assert found["X5"][:6] == ["X5", "vcc", "a", "s", "gnd", "npn13g2"]
    assert "X6" in found
    assert found["C1"] == ["C1", "a", "b", "0.2f"]
    assert text.count("npn13g2") == 2


def test_command_merges_and_names(tmp_path):
    target = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "extraction.py"),
                           os.path.join(CASES, "fingers_extracted.spice"), str(target),
                           os.path.join(CASES, "fingers_schematic.sp")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert target.read_text().startswith("* written by layout/extraction.py")
    assert "5 MOS fingers as 3 devices, 6 devices named after the schematic" in done.stdout
    assert "xqfollow2" in target.read_text()


@pytest.mark.parametrize("case, message", [
    ("fingers_garbled.spice", "cannot read"),
    ("fingers_no_area.spice", "has no ad"),
    ("fingers_missing.spice", "no such file"),
])
def test_bad_input_fails(tmp_path, case, message):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "extraction.py"),
                           os.path.join(CASES, case), str(tmp_path / "out.spice"),
                           os.path.join(CASES, "fingers_schematic.sp")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert message in done.stderr
    assert not (tmp_path / "out.spice").exists()


def test_numbered_devices_take_their_schematic_names():
    text = merged_case()[0]
    with open(os.path.join(CASES, "fingers_schematic.sp")) as handle:
        named, renamed = extraction.rename(text, handle.read())
    assert renamed == 6
    assert found_resistor(named)
    found = devices(named)
    assert parameters(found["xmtail"])["ng"] == "3"
    assert parameters(found["xmshort"])["l"] == "0.13u"
    assert parameters(found["xmlong"])["l"] == "1u"
    assert {"xqfollow", "xqfollow2"} <= set(found)
    assert not any(name.startswith("X") and name[1:].isdigit() for name in found)


def found_resistor(text):
    return devices(text)["xrdown"][:5] == ["xrdown", "s", "a", "gnd", "rppd"]


def test_a_device_without_counterpart_fails():
    text = merged_case()[0]
    with open(os.path.join(CASES, "fingers_schematic_other_nets.sp")) as handle:
        with pytest.raises(extraction.MergeError, match="no schematic device left"):
            extraction.rename(text, handle.read())
