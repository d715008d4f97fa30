import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "nodesets.py"
CASES = ROOT / "tests" / "cases"


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_last_row_thermal_and_bias_only():
    result = run(CASES / "nodesets_sweep.txt")
    assert result.returncode == 0
    cards = result.stdout.split("\n")
    assert ".nodeset v(xdfe_a.xqmain_p.t)=9.88" in cards
    assert ".nodeset v(xdfe_a.vbias)=1.34" in cards
    assert ".nodeset v(ib_dfea)=0.46" in cards
    assert not any("vcc" in card or "xctle.ep" in card for card in cards)


def test_missing_file_fails():
    assert run(CASES / "nodesets_absent.txt").returncode == 1


def test_garbled_value_fails():
    assert run(CASES / "nodesets_garbled.txt").returncode == 1


def test_no_thermal_node_fails():
    assert run(CASES / "nodesets_no_thermal.txt").returncode == 1


def run_raw(path):
    return subprocess.run([sys.executable, str(SCRIPT), "--raw", str(path)], capture_output=True, text=True)


def test_operating_point_every_node_below_the_top():
    result = run_raw(CASES / "nodesets_op.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:2] == [".nodeset v(xlane.xq1.t)=7.25", ".nodeset v(xlane.tail)=0.8125"]
    assert "vcc" not in result.stdout and "#" not in result.stdout


def test_operating_point_short_or_missing_fails():
    assert run_raw(CASES / "nodesets_op_short.txt").returncode == 1
    assert run_raw(CASES / "nodesets_absent.raw").returncode == 1
    assert run_raw(CASES / "nodesets_sweep.txt").returncode == 1
