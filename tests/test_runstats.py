"""Tests of crenel.runstats: the CI's wall time, CPU-minutes and peak memory."""
from __future__ import annotations

import json
import os
import sys

import pytest

from crenel import runstats


def make_run(folder, bench, run, start, end, files=("run.sp", "run.log")):
    d = folder / "spec" / bench / run
    d.mkdir(parents=True)
    first, log = files
    (d / first).write_text("* start\n")
    (d / log).write_text("log\n")
    os.utime(d / first, (start, start))
    os.utime(d / log, (end, end))


def test_bench_times_sum_each_runs_time(tmp_path):
    make_run(tmp_path, "a", "typ_temp_27", 1000.0, 1002.5)
    make_run(tmp_path, "a", "slow_temp_27", 2000.0, 2004.0)
    make_run(tmp_path, "b", "typ_temp_27", 3000.0, 3000.5)
    assert runstats.bench_times(tmp_path) == {"a": (2, 6.5), "b": (1, 0.5)}


def test_command_bench_times_from_its_own_files(tmp_path):
    make_run(tmp_path, "c", "typ_temp_27", 1000.0, 1000.5, files=("command.log.cmd", "command.log"))
    make_run(tmp_path, "d", "typ_temp_27", 2000.0, 2002.0)
    assert runstats.bench_times(tmp_path) == {"c": (1, 0.5), "d": (1, 2.0)}


def test_command_bench_without_its_log_fails(tmp_path):
    make_run(tmp_path, "c", "typ_temp_27", 1000.0, 1000.5, files=("command.log.cmd", "command.log"))
    (tmp_path / "spec" / "c" / "typ_temp_27" / "command.log").unlink()
    with pytest.raises(FileNotFoundError, match="run.log missing"):
        runstats.bench_times(tmp_path)


def test_bench_without_a_log_fails(tmp_path):
    make_run(tmp_path, "a", "typ_temp_27", 1000.0, 1001.0)
    (tmp_path / "spec" / "a" / "typ_temp_27" / "run.log").unlink()
    with pytest.raises(FileNotFoundError, match="run.log missing"):
        runstats.bench_times(tmp_path)


def test_no_spec_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no spec folder"):
        runstats.bench_times(tmp_path)


def test_summary_with_nothing_recorded_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit, match="nothing recorded"):
        runstats.summary([])


def test_run_records_exit_and_cpu_against_the_childs_own_count(tmp_path, monkeypatch):
    """A child that burns a fixed count of loop turns reports its own CPU time;
    runstats' figure must hold it and not be more than twice it plus start-up."""
    monkeypatch.chdir(tmp_path)
    child = ("import time\nn = 0\nfor i in range(20_000_000): n += i\n"
             "print(time.process_time())\nraise SystemExit(3)")
    out = tmp_path / "own.txt"
    script = tmp_path / "busy.py"
    script.write_text(child.replace("print(time.process_time())",
                                    f"open({str(out)!r}, 'w').write(str(time.process_time()))"))
    code = runstats.run("busy", [sys.executable, str(script)])
    assert code == 3
    record = json.loads((tmp_path / "build/stats/busy.json").read_text())
    own_min = float(out.read_text()) / 60
    assert record["exit"] == 3
    assert own_min <= record["cpu_min"] + 0.001
    assert record["cpu_min"] < 2 * own_min + 0.02
    assert record["peak_mb"] > 1


@pytest.mark.parametrize("peaks", [(100.0, 900.0), (900.0, 100.0)])
def test_summary_takes_the_greatest_peak_and_sums_cpu(tmp_path, monkeypatch, capsys, peaks):
    monkeypatch.chdir(tmp_path)
    stats = tmp_path / "build/stats"
    stats.mkdir(parents=True)
    for label, peak, cpu in (("a", peaks[0], 0.5), ("b", peaks[1], 0.25)):
        (stats / f"{label}.json").write_text(json.dumps(
            {"label": label, "command": ["x"], "exit": 0, "wall_s": 1.0, "cpu_min": cpu, "peak_mb": peak}))
    assert runstats.summary([]) == 0
    out = capsys.readouterr().out.strip().splitlines()
    assert out[0] == "== time and memory (budgets: 100 CPU-minutes for CI, 16 GB for the run)"
    assert out[-2:] == ["total: 0.75 CPU-minutes; peak memory of any step 900 MB",
                        "steps' total: 0.75 of 100 CPU-minutes: within budget"]


@pytest.mark.parametrize("cpu, words", [
    (99.99, "99.99 of 100 CPU-minutes: within budget"),
    (100.0, "100.00 of 100 CPU-minutes: within budget"),
    (100.01, "100.01 of 100 CPU-minutes: over budget"),
])
def test_budget_line_just_either_side(cpu, words):
    assert runstats.budget_line(cpu) == words


@pytest.mark.parametrize("code", (0, 2))
def test_ci_prints_the_total_against_the_budget_pass_or_fail(tmp_path, monkeypatch, capsys, code):
    monkeypatch.chdir(tmp_path)
    assert runstats.ci([sys.executable, "-c", f"raise SystemExit({code})"]) == code
    out = capsys.readouterr().out.strip().splitlines()
    assert out[0].startswith("== CI run (") and out[0].endswith(f"exit {code}")
    assert out[-1].startswith("CI total: ") and out[-1].endswith("of 100 CPU-minutes: within budget")
    assert not (tmp_path / "build").exists()


def test_ci_over_budget_says_so(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    record = {"label": "ci", "command": ["make", "test"], "exit": 0, "wall_s": 3000.0,
              "cpu_min": 131.5, "peak_mb": 2048.0}
    monkeypatch.setattr(runstats, "measure", lambda label, cmd: record)
    assert runstats.ci(["make", "test"]) == 0
    assert capsys.readouterr().out.strip().splitlines()[-1] == (
        "CI total: 131.50 of 100 CPU-minutes: over budget")


def test_ci_without_a_command_fails():
    with pytest.raises(SystemExit, match="no command"):
        runstats.ci([])
