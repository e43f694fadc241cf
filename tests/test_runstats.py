"""Tests of crenel.runstats: the CI's wall time, CPU-minutes and peak memory."""
from __future__ import annotations

import json
import os
import sys

import pytest

from crenel import runstats


def make_run(folder, bench, run, start, end):
    d = folder / "spec" / bench / run
    d.mkdir(parents=True)
    (d / "run.sp").write_text("* deck\n")
    (d / "run.log").write_text("log\n")
    os.utime(d / "run.sp", (start, start))
    os.utime(d / "run.log", (end, end))


def test_bench_times_sum_each_runs_time(tmp_path):
    make_run(tmp_path, "a", "typ_temp_27", 1000.0, 1002.5)
    make_run(tmp_path, "a", "slow_temp_27", 2000.0, 2004.0)
    make_run(tmp_path, "b", "typ_temp_27", 3000.0, 3000.5)
    assert runstats.bench_times(tmp_path) == {"a": (2, 6.5), "b": (1, 0.5)}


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
    last = capsys.readouterr().out.strip().splitlines()[-1]
    assert last == "total: 0.75 CPU-minutes; peak memory of any step 900 MB"
