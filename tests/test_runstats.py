"""crenel.runstats and benches/cpu_time.sh"""
from __future__ import annotations

import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import pytest

from crenel import runstats


ROOT = Path(__file__).resolve().parent.parent
CPU_TIME = ROOT / "benches" / "cpu_time.sh"
# Benches' CPU over the signoff step's was 0.76 to 0.81 in five runs of
# runstats_trial. Half the runs counted would give about 0.4, and wall time on
# a machine loaded twice over about 1.6.
SHARE_FLOOR = 0.6


def make_run(folder, bench, run, text, log="run.log"):
    d = folder / "spec" / bench / run
    d.mkdir(parents=True)
    (d / log).write_text(text)
    return d / log


def deck_log(cpu):
    return f"Circuit: * run at tt\nrdiff_ohm = 99.6\nngspice cpu: {cpu} s\nNote: done\n"


@pytest.mark.parametrize("first, second", [("1.250", "4.500"), ("4.500", "1.250")])
def test_bench_times_sum_each_runs_cpu(tmp_path, first, second):
    make_run(tmp_path, "a", "slow_temp_27", deck_log(first))
    make_run(tmp_path, "a", "typ_temp_27", deck_log(second))
    make_run(tmp_path, "b", "typ_temp_27", deck_log("0.500"))
    assert runstats.bench_times(tmp_path) == {"a": (2, 5.75), "b": (1, 0.5)}


def test_command_run_reads_command_cpu(tmp_path):
    make_run(tmp_path, "c", "typ_temp_27", "region strap: 0.41\ncommand cpu: 2.5 s\n", log="command.log")
    make_run(tmp_path, "d", "typ_temp_27", deck_log("0.25"))
    assert runstats.bench_times(tmp_path) == {"c": (1, 2.5), "d": (1, 0.25)}


def test_run_without_a_cpu_line_fails(tmp_path):
    log = make_run(tmp_path, "a", "typ_temp_27", "rdiff_ohm = 99.6\n")
    with pytest.raises(ValueError, match=rf"{log}: 0 'ngspice cpu' lines"):
        runstats.bench_times(tmp_path)


def test_run_with_two_cpu_lines_fails(tmp_path):
    make_run(tmp_path, "a", "typ_temp_27", deck_log("0.25") + "ngspice cpu: 0.30 s\n")
    with pytest.raises(ValueError, match=r"2 'ngspice cpu' lines.*\(line 3, line 5\)"):
        runstats.bench_times(tmp_path)


def test_cpu_line_after_sweep_progress_is_read(tmp_path):
    make_run(tmp_path, "a", "typ_temp_27", "Reference value :  8.7e-01\r Reference value :  7.5e-02\r"
             "ngspice cpu: 1.870 s\n")
    assert runstats.bench_times(tmp_path) == {"a": (1, 1.87)}


@pytest.mark.parametrize("line", [
    "ngspice cpu: 0.2.8 s",
    "ngspice cpu: nan s",
    "ngspice cpu: -0.28 s",
    "ngspice cpu: 0.28",
    "ngspice cpu: 0.28 ms",
    "ngspice cpu:  s",
    "Reference value :  8.7e-02ngspice cpu: 0.28 s",
    "command cpu: 0.28 s",
])
def test_garbled_cpu_line_fails_naming_file_and_line(tmp_path, line):
    log = make_run(tmp_path, "a", "typ_temp_27", f"Circuit: * run at tt\n{line}\n")
    with pytest.raises(ValueError, match=rf"{log}:2: garbled CPU line"):
        runstats.bench_times(tmp_path)


def test_command_run_with_an_ngspice_line_fails(tmp_path):
    make_run(tmp_path, "c", "typ_temp_27", "ngspice cpu: 2.5 s\n", log="command.log")
    with pytest.raises(ValueError, match="command.log:1: garbled CPU line, expected 'command cpu"):
        runstats.bench_times(tmp_path)


def test_run_without_a_log_fails(tmp_path):
    (tmp_path / "spec" / "a" / "typ_temp_27").mkdir(parents=True)
    (tmp_path / "spec" / "a" / "typ_temp_27" / "run.sp").write_text("* deck\n")
    with pytest.raises(FileNotFoundError, match="typ_temp_27: needs exactly one of run.log"):
        runstats.bench_times(tmp_path)


def test_run_with_both_logs_fails(tmp_path):
    log = make_run(tmp_path, "a", "typ_temp_27", deck_log("0.25"))
    (log.parent / "command.log").write_text("command cpu: 1.0 s\n")
    with pytest.raises(FileNotFoundError, match="found 2"):
        runstats.bench_times(tmp_path)


def test_bench_without_runs_fails(tmp_path):
    (tmp_path / "spec" / "a").mkdir(parents=True)
    with pytest.raises(FileNotFoundError, match="no runs"):
        runstats.bench_times(tmp_path)


def test_no_spec_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no spec folder"):
        runstats.bench_times(tmp_path)


def test_summary_prints_each_bench_and_their_total(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "trial.toml").write_text('name = "trial"\n')
    stats = tmp_path / "build/stats"
    stats.mkdir(parents=True)
    (stats / "trial.json").write_text(json.dumps(
        {"label": "trial.toml", "command": ["signoff"], "exit": 0, "wall_s": 90.0, "cpu_min": 2.0, "peak_mb": 500.0}))
    folder = tmp_path / "build/signoff/trial"
    make_run(folder, "dc", "slow_temp_27", deck_log("30.0"))
    make_run(folder, "dc", "typ_temp_27", deck_log("42.0"))
    make_run(folder, "em", "typ", "command cpu: 6.0 s\n", log="command.log")
    assert runstats.summary(["trial.toml"]) == 0
    out = capsys.readouterr().out.strip().splitlines()
    assert out[2:5] == [
        "bench trial/dc: 2 runs, 1.20 CPU-minutes (the runs' own CPU time)",
        "bench trial/em: 1 run, 0.10 CPU-minutes (the runs' own CPU time)",
        "benches of trial: 3 runs, 1.30 CPU-minutes (the runs' own CPU time)",
    ]


def stats_tree(tmp_path, monkeypatch) -> None:
    """A project root with configuration trial.toml and one recorded step."""
    monkeypatch.chdir(tmp_path)
    (tmp_path / "trial.toml").write_text('name = "trial"\n')
    (tmp_path / "build/stats").mkdir(parents=True)
    (tmp_path / "build/stats/x.json").write_text(json.dumps(
        {"label": "x", "command": ["x"], "exit": 0, "wall_s": 1.0, "cpu_min": 0.1, "peak_mb": 1.0}))


def test_summary_fails_on_a_configured_bench_without_runs(tmp_path, monkeypatch, capsys):
    stats_tree(tmp_path, monkeypatch)
    (tmp_path / "trial.toml").write_text('name = "trial"\n[[bench]]\nname = "dc"\n[[bench]]\nname = "ac"\n')
    make_run(tmp_path / "build/signoff/trial", "dc", "typ_temp_27", deck_log("1.0"))
    assert runstats.main(["summary", "trial.toml"]) == 1
    assert "bench ac has no run" in capsys.readouterr().err


def test_summary_says_when_no_bench_ran(tmp_path, monkeypatch, capsys):
    stats_tree(tmp_path, monkeypatch)
    (tmp_path / "build/signoff/trial/spec").mkdir(parents=True)
    assert runstats.summary(["trial.toml"]) == 0
    assert capsys.readouterr().out.splitlines()[2] == "benches of trial: no bench ran"


def test_summary_fails_on_a_run_without_its_cpu_line(tmp_path, monkeypatch, capsys):
    stats_tree(tmp_path, monkeypatch)
    make_run(tmp_path / "build/signoff/trial", "dc", "typ_temp_27", "rdiff_ohm = 99.6\n")
    assert runstats.main(["summary", "trial.toml"]) == 1
    assert "run.log: 0 'ngspice cpu' lines" in capsys.readouterr().err


def ngspice_on_one_cpu(deck, cwd):
    """ngspice and a busy loop pinned to one CPU; the deck's output, the child's own
    CPU seconds from rusage, and the wall seconds."""
    cpu = min(os.sched_getaffinity(0))
    pin = lambda: os.sched_setaffinity(0, {cpu})
    busy = subprocess.Popen([sys.executable, "-c", "while True: pass"], preexec_fn=pin)
    try:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.monotonic()
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(deck)], cwd=cwd, preexec_fn=pin,
                              capture_output=True, text=True, check=True)
        wall = time.monotonic() - start
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    finally:
        busy.kill()
        busy.wait()
    own = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return done.stdout, own, wall


def test_cpu_time_script_gives_ngspice_cpu_not_wall_time():
    """Beside a busy loop on the same CPU, the script's figure is the run's rusage and
    well under its wall time."""
    stdout, own, wall = ngspice_on_one_cpu(ROOT / "tests/cases/runstats_cpu.sp", ROOT)
    lines = [line for line in stdout.splitlines() if runstats.CPU_MENTION.search(line)]
    assert len(lines) == 1, stdout
    match = runstats.CPU_LINE.fullmatch(lines[0])
    assert match and match.group(1) == "ngspice", lines
    printed = float(match.group(2))
    assert "vb = 0.5" in stdout
    assert abs(printed - own) <= 0.05 + 0.05 * own, (printed, own)
    assert printed < 0.75 * wall, (printed, wall)


def test_cpu_time_script_without_ngspice_prints_nothing_and_fails():
    done = subprocess.run(["sh", str(CPU_TIME)], capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no ngspice among the callers" in done.stderr


def test_benches_cpu_against_the_signoff_steps_own(tmp_path, monkeypatch):
    """One signoff run of runstats_trial: three deck runs of crenel_term100, whose summed
    CPU lines must lie between SHARE_FLOOR and all of the step's measured CPU."""
    monkeypatch.chdir(ROOT)
    assert (ROOT / "build/gds/crenel_term100.gds").exists(), "build/gds/crenel_term100.gds: run make layout"
    out = tmp_path / "signoff"
    record = runstats.measure("trial", ["signoff", "run", "tests/cases/runstats_trial.toml",
                                        "--only", "spec", "--out", str(out), "-j", "2"])
    assert record["exit"] == 0
    benches = runstats.bench_times(out)
    assert list(benches) == ["runstats_sweep"] and benches["runstats_sweep"][0] == 3
    step = record["cpu_min"] * 60
    share = benches["runstats_sweep"][1] / step
    print(f"benches {benches['runstats_sweep'][1]:.2f} s of step {step:.2f} s: share {share:.2f}")
    assert SHARE_FLOOR <= share <= 1.0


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


def test_run_counts_the_cpu_of_pytest_workers(tmp_path, monkeypatch):
    """`make pytest` runs on xdist workers: pytest -n 2 on two busy tests, one a worker.
    The record must hold at least the CPU time that each worker reports of itself."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("RUNSTATS_WORKER_CPU", str(tmp_path))
    record = runstats.measure("workers", [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                                          "-n", "2", str(ROOT / "tests/cases/runstats_workers.py")])
    assert record["exit"] == 0
    own = {path.stem: float(path.read_text()) for path in tmp_path.glob("*.txt")}
    assert sorted(own) == ["gw0", "gw1"]
    # cpu_min is rounded to 0.001 minutes
    assert record["cpu_min"] * 60 >= sum(own.values()) - 0.03, (record, own)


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
