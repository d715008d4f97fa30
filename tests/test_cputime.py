import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import cputime  # noqa: E402


def make_run(root, bench, corner, text, name="run"):
    folder = root / "lane" / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.log.cmd").write_text("ngspice\n")
    (folder / f"{name}.log").write_text(text)
    return folder


def test_known_figures_per_bench_and_corner(tmp_path):
    make_run(tmp_path, "lane", "tt", "bits_checked = 264\ncpu_s = 330.5\n", "command")
    make_run(tmp_path, "trim", "ss_hot", "No. of Data Rows : 10\n Reference value :  1e-09\ncpu_s = 12.5\n")
    seconds = cputime.run_cpu(tmp_path)
    assert seconds == {("lane", "lane", "tt"): pytest.approx(330.5), ("lane", "trim", "ss_hot"): pytest.approx(12.5)}


def test_two_logs_and_two_processes_add_up(tmp_path):
    make_run(tmp_path, "soa", "tt", "cpu_s = 0.5\nvce_max_v = 1.4\ncpu_s = 200\n", "command")
    make_run(tmp_path, "soa", "tt", "cpu_s = 10\n", "post")
    assert cputime.run_cpu(tmp_path)[("lane", "soa", "tt")] == pytest.approx(210.5)


def test_settle_log_of_a_command_bench_is_not_counted_again(tmp_path):
    folder = make_run(tmp_path, "lane", "tt", "bits_checked = 264\ncpu_s = 760\n", "command")
    (folder / "lane_settle.log").write_text("cpu_s = 90.5\n")
    assert cputime.run_cpu(tmp_path) == {("lane", "lane", "tt"): pytest.approx(760)}


def test_printed_total_in_minutes(tmp_path, capsys):
    make_run(tmp_path, "lane", "tt", "cpu_s = 600\n")
    make_run(tmp_path, "rl", "tt", "cpu_s = 30\n")
    assert cputime.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert any("lane" in line and "10.00 CPU min" in line for line in lines)
    assert lines[-2].startswith("total") and lines[-2].endswith("10.50 CPU min")
    assert lines[-1] == "within the budget of 150 CPU min"


def test_sum_by_bench_over_corners(tmp_path, capsys):
    make_run(tmp_path, "lane", "tt", "cpu_s = 600\n")
    make_run(tmp_path, "lane", "ss_hot", "cpu_s = 900\n")
    make_run(tmp_path, "soa", "tt", "cpu_s = 240\n")
    assert cputime.by_bench(cputime.run_cpu(tmp_path)) == {("lane", "lane"): pytest.approx(1500),
                                                          ("lane", "soa"): pytest.approx(240)}
    assert cputime.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert any(line.split()[:3] == ["lane", "lane", "all"] and line.endswith("25.00 CPU min") for line in lines)
    assert any(line.split()[:3] == ["lane", "soa", "all"] and line.endswith("4.00 CPU min") for line in lines)


@pytest.mark.parametrize("budget, verdict", [("150", "within the budget of 150 CPU min"),
                                             ("28", "over the budget of 28 CPU min by 1.00")])
def test_budget_kept_or_not(tmp_path, capsys, budget, verdict):
    make_run(tmp_path, "lane", "tt", "cpu_s = 1200\n")
    make_run(tmp_path, "lane", "ss_cold", "cpu_s = 540\n")
    assert cputime.main([str(tmp_path), "--budget", budget]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2].endswith("29.00 CPU min")
    assert lines[-1] == verdict


@pytest.mark.parametrize("text", ["bits_checked = 264\n", "", "cpu_s = \n", "cpu_s = fast\n", "cpu_s = nan\n",
                                  "cpu_s = -3\n", "cpu_s = 1\ncpu_s = 2x\n"])
def test_missing_or_garbled_figure_fails(tmp_path, text):
    make_run(tmp_path, "lane", "tt", text)
    with pytest.raises(SystemExit):
        cputime.run_cpu(tmp_path)


def test_figure_inside_another_name_does_not_count(tmp_path):
    make_run(tmp_path, "lane", "tt", "model_cpu_s = 20\n")
    with pytest.raises(SystemExit):
        cputime.run_cpu(tmp_path)


def test_unfinished_run_fails(tmp_path):
    folder = make_run(tmp_path, "lane", "tt", "cpu_s = 1\n")
    (folder / "run.log").unlink()
    with pytest.raises(SystemExit):
        cputime.run_cpu(tmp_path)


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        cputime.run_cpu(tmp_path / "absent")
    with pytest.raises(SystemExit):
        cputime.run_cpu(tmp_path)


def fake_process(proc, pid, name, parent, utime=0, stime=0):
    folder = proc / str(pid)
    folder.mkdir(parents=True)
    fields = ["S", str(parent)] + ["0"] * 9 + [str(utime), str(stime)] + ["0"] * 10
    (folder / "stat").write_text(f"{pid} ({name}) " + " ".join(fields) + "\n")


def test_process_cpu_from_proc(tmp_path):
    tick = os.sysconf("SC_CLK_TCK")
    fake_process(tmp_path, 40, "ngspice", 1, utime=3 * tick, stime=tick // 2)
    assert cputime.process_cpu_s(40, tmp_path) == pytest.approx(3.5, abs=1 / tick)


def test_ngspice_found_above_the_shell(tmp_path):
    fake_process(tmp_path, 10, "signoff (main)", 1)
    fake_process(tmp_path, 40, "ngspice", 10)
    fake_process(tmp_path, 41, "sh", 40)
    fake_process(tmp_path, 42, "python3", 41)
    assert cputime.ngspice_ancestor(42, tmp_path) == 40
    assert cputime.ngspice_ancestor(10, tmp_path) is None


def test_own_cpu_counts_children():
    before = cputime.own_cpu_s()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
    assert cputime.own_cpu_s() > before + 0.01


def test_ngspice_mode_fails_outside_ngspice(capsys):
    assert cputime.main(["--ngspice"]) == 1
    assert "cpu_s" not in capsys.readouterr().out
