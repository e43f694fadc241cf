"""Wall time, CPU-minutes and peak memory of the build's steps, against the CI budget.

    python -m crenel.runstats run LABEL -- CMD ...   run CMD, record its figures in build/stats/
    python -m crenel.runstats summary [CONFIG ...]   print every recorded step, and each bench
                                                     of each configuration's last signoff run
    python -m crenel.runstats ci -- CMD ...          run CMD (the whole CI job) and print its
                                                     CPU-minutes against the budget

`run` measures CMD and all its descendants: wall time; CPU time (user + system
of the whole tree, from the kernel's rusage of waited-for children); peak
memory as the largest sum of resident sets over the tree, sampled every 0.2 s.
It exits with CMD's exit code.

A bench's figures come from signoff's run folders (build/signoff/NAME/spec/BENCH/RUN/):
each run's time is from its deck (run.sp) being written to its log's last
write; ngspice runs one thread a run, so the summed run times are its
CPU time.  A step or bench with nothing recorded is an error, never a zero.
"""
from __future__ import annotations

import json
import os
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

STATS = Path("build/stats")
RUN_FILES = (("run.sp", "run.log"), ("command.log.cmd", "command.log"))
BUDGET_CPU_MIN = 100
MEMORY_GB = 16


def _tree_rss_kb(root: int) -> int:
    """Sum of resident set sizes of `root` and its descendants, in kB."""
    children: dict[int, list[int]] = {}
    rss: dict[int, int] = {}
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            with open(f"/proc/{entry}/stat") as f:
                fields = f.read().rsplit(")", 1)[1].split()
            pid, ppid = int(entry), int(fields[1])
            rss[pid] = int(fields[21]) * os.sysconf("SC_PAGE_SIZE") // 1024
            children.setdefault(ppid, []).append(pid)
        except (OSError, IndexError, ValueError):
            continue        # the process ended while being read
    total, todo = 0, [root]
    while todo:
        pid = todo.pop()
        total += rss.get(pid, 0)
        todo += children.get(pid, [])
    return total


def measure(label: str, cmd: list[str]) -> dict:
    """Run CMD and return its record: exit code, wall seconds, CPU-minutes, peak MB."""
    if not cmd:
        raise SystemExit("runstats: no command given")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    proc = subprocess.Popen(cmd)
    peak = 0
    while proc.poll() is None:
        peak = max(peak, _tree_rss_kb(proc.pid))
        time.sleep(0.2)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    peak = max(peak, after.ru_maxrss)   # a child too short-lived to be sampled
    return {"label": label, "command": cmd, "exit": proc.returncode,
            "wall_s": round(wall, 2), "cpu_min": round(cpu / 60, 3), "peak_mb": round(peak / 1024, 1)}


def run(label: str, cmd: list[str]) -> int:
    record = measure(label, cmd)
    wall, cpu, peak = record["wall_s"], record["cpu_min"] * 60, record["peak_mb"] * 1024
    STATS.mkdir(parents=True, exist_ok=True)
    (STATS / (label.replace("/", "_") + ".json")).write_text(json.dumps(record) + "\n")
    print(f"runstats: {label}: wall {wall:.1f} s, {cpu / 60:.2f} CPU-minutes, "
          f"peak {peak / 1024:.0f} MB, exit {record['exit']}", file=sys.stderr)
    return record["exit"]


def budget_line(cpu_min: float) -> str:
    verdict = "over budget" if cpu_min > BUDGET_CPU_MIN else "within budget"
    return f"{cpu_min:.2f} of {BUDGET_CPU_MIN} CPU-minutes: {verdict}"


def ci(cmd: list[str]) -> int:
    """Run the CI job and print its whole CPU time against the budget, pass or fail.
    The record is kept out of build/stats, whose steps it already holds."""
    record = measure("ci", cmd)
    print(f"== CI run ({' '.join(cmd)}): wall {record['wall_s']:.1f} s, peak {record['peak_mb']:.0f} MB, "
          f"exit {record['exit']}")
    print(f"CI total: {budget_line(record['cpu_min'])}")
    return record["exit"]


def bench_times(signoff_dir: Path) -> dict[str, tuple[int, float]]:
    """{bench: (runs, summed run seconds)} from one signoff run's spec folder."""
    spec = signoff_dir / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"{spec}: no spec folder; did signoff run its spec check?")
    found: dict[str, tuple[int, float]] = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        runs, seconds = 0, 0.0
        for rundir in sorted(p for p in bench.iterdir() if p.is_dir()):
            # a deck's run, or a command's: written as it starts, then its log
            pairs = [(rundir / start, rundir / log) for start, log in RUN_FILES]
            found_pairs = [(d, lg) for d, lg in pairs if d.exists() and lg.exists()]
            if len(found_pairs) != 1:
                raise FileNotFoundError(f"{rundir}: run.sp or run.log missing "
                                        "(or command.log.cmd or command.log)")
            deck, log = found_pairs[0]
            runs += 1
            seconds += max(0.0, log.stat().st_mtime - deck.stat().st_mtime)
        if runs == 0:
            raise FileNotFoundError(f"{bench}: no runs")
        found[bench.name] = (runs, seconds)
    return found


def summary(configs: list[str]) -> int:
    records = sorted(STATS.glob("*.json")) if STATS.is_dir() else []
    if not records:
        raise SystemExit(f"runstats summary: nothing recorded in {STATS}")
    print(f"== time and memory (budgets: {BUDGET_CPU_MIN} CPU-minutes for CI, "
          f"{MEMORY_GB} GB for the run)")
    total_cpu, peak = 0.0, 0.0
    for path in records:
        r = json.loads(path.read_text())
        total_cpu += r["cpu_min"]
        peak = max(peak, r["peak_mb"])
        print(f"step {r['label']}: wall {r['wall_s']:.1f} s, {r['cpu_min']:.2f} CPU-minutes, "
              f"peak {r['peak_mb']:.0f} MB, exit {r['exit']}")
    for config in configs:
        name = tomllib.loads(Path(config).read_text()).get("name", Path(config).stem)
        for bench, (runs, seconds) in bench_times(Path("build/signoff") / name).items():
            print(f"bench {name}/{bench}: {runs} run{'' if runs == 1 else 's'}, wall {seconds:.1f} s summed over runs, "
                  f"{seconds / 60:.2f} CPU-minutes (one thread a run)")
    print(f"total: {total_cpu:.2f} CPU-minutes; peak memory of any step {peak:.0f} MB")
    print(f"steps' total: {budget_line(total_cpu)}")
    return 0


def main(argv: list[str]) -> int:
    if argv[:1] == ["run"] and len(argv) >= 3 and argv[2] == "--":
        return run(argv[1], argv[3:])
    if argv[:1] == ["summary"]:
        return summary(argv[1:])
    if argv[:2] == ["ci", "--"]:
        return ci(argv[2:])
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
