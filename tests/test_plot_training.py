import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "bench"))
import plot_training  # noqa: E402


def drawn(axis):
    line = axis.get_lines()[0]
    return list(line.get_xdata()), list(line.get_ydata())


def test_trace_read_by_column():
    trace = plot_training.read_trace(CASES / "training_trace_moves.csv")
    assert trace["time_us"] == [1.0, 2.0, 3.0, 4.0, 5.0]
    assert trace["trim"] == [8, 9, 10, 10, 10]
    assert trace["tap1"] == [0, 1, 6, 12, 14]
    assert trace["dlev"][-1] == 40


@pytest.mark.parametrize("order", [("still", "moves"), ("moves", "still")])
def test_each_run_in_its_own_column(order):
    traces = [plot_training.read_trace(CASES / f"training_trace_{name}.csv") for name in order]
    drawing = plot_training.figure(traces, [f"run {name}" for name in order])
    axes = drawing.axes
    columns = len(order)
    assert len(axes) == len(plot_training.CODES) * columns
    for column, trace in enumerate(traces):
        assert axes[column].get_title() == f"run {order[column]}"
        for row, name in enumerate(plot_training.CODES):
            assert drawn(axes[row * columns + column]) == (trace["time_us"], trace[name])


def test_png_written(tmp_path):
    out = tmp_path / "plots" / "trace.png"
    plot_training.main([str(out), "--trace", str(CASES / "training_trace_still.csv"), "model bench at tt",
                        "--trace", str(CASES / "training_trace_moves.csv"), "model bench at tt, seed 3"])
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("case", ["garbled", "no_trim", "time_back", "missing"])
def test_bad_trace_fails(case):
    with pytest.raises(SystemExit, match="plot_training"):
        plot_training.read_trace(CASES / f"training_trace_{case}.csv")


def test_command_fails_without_trace(tmp_path):
    out = tmp_path / "trace.png"
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "plot_training.py"), str(out),
                           "--trace", str(CASES / "training_trace_missing.csv"), "title"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "cannot read" in done.stderr
    assert not out.exists()
