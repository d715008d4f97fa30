import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import cputime  # noqa: E402


def make_run(root, bench, corner, start, end, name="run"):
    folder = root / "lane" / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    command, log = folder / f"{name}.log.cmd", folder / f"{name}.log"
    command.write_text("ngspice\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def test_known_times_per_bench_and_corner(tmp_path):
    make_run(tmp_path, "lane", "tt", 1000.0, 1330.0)
    make_run(tmp_path, "trim", "ss_hot", 1000.0, 1012.5)
    times = cputime.run_times(tmp_path)
    assert times[("lane", "lane", "tt")] == pytest.approx(330.0)
    assert times[("lane", "trim", "ss_hot")] == pytest.approx(12.5)


def test_two_runs_in_one_folder_add_up(tmp_path):
    make_run(tmp_path, "lane", "tt", 1000.0, 1100.0, "command")
    make_run(tmp_path, "lane", "tt", 2000.0, 2050.0, "post")
    assert cputime.run_times(tmp_path)[("lane", "lane", "tt")] == pytest.approx(150.0)


def test_log_older_than_command_fails(tmp_path):
    make_run(tmp_path, "lane", "tt", 2000.0, 1000.0)
    with pytest.raises(SystemExit):
        cputime.run_times(tmp_path)


def test_unfinished_run_fails(tmp_path):
    make_run(tmp_path, "lane", "tt", 1000.0, 1100.0)
    (tmp_path / "lane" / "spec" / "lane" / "tt" / "run.log").unlink()
    with pytest.raises(SystemExit):
        cputime.run_times(tmp_path)


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        cputime.run_times(tmp_path / "absent")
    with pytest.raises(SystemExit):
        cputime.run_times(tmp_path)
