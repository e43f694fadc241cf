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

A bench's CPU time is the sum over its runs (build/signoff/NAME/spec/BENCH/RUN/),
each read from the one `ngspice cpu: X s` line of its run.log (benches/cpu_time.sh)
or `command cpu: X s` line of its command.log. ngspice's own time figures are wall
time, so we don't use them. A run without exactly one such line is an error, as is
a step or bench with nothing recorded.
"""
from __future__ import annotations

import json
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

STATS = Path("build/stats")
# a run folder's log and the source its CPU line names
RUN_LOGS = {"run.log": "ngspice", "command.log": "command"}
CPU_LINE = re.compile(r"(ngspice|command) cpu: (\d+(?:\.\d+)?) s")
CPU_MENTION = re.compile(r"(ngspice|command) cpu\b")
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


def run_cpu(rundir: Path) -> float:
    """CPU seconds that one run folder's log states for the run."""
    logs = [rundir / name for name in RUN_LOGS if (rundir / name).exists()]
    if len(logs) != 1:
        raise FileNotFoundError(f"{rundir}: needs exactly one of run.log (a deck) "
                                f"or command.log (a command), found {len(logs)}")
    log = logs[0]
    source = RUN_LOGS[log.name]
    found = []
    for number, line in enumerate(log.read_text(errors="replace").split("\n"), 1):
        # ngspice's sweep progress ends in a carriage return, so a CPU line can follow it on one line
        for piece in line.split("\r"):
            if not CPU_MENTION.search(piece):
                continue
            match = CPU_LINE.fullmatch(piece.strip())
            if not match or match.group(1) != source:
                raise ValueError(f"{log}:{number}: garbled CPU line, expected "
                                 f"'{source} cpu: X s': {piece.strip()!r}")
            found.append((number, float(match.group(2))))
    if len(found) != 1:
        where = ", ".join(f"line {number}" for number, _ in found)
        raise ValueError(f"{log}: {len(found)} '{source} cpu' lines, needs exactly one"
                         + (f" ({where})" if where else ""))
    return found[0][1]


def bench_times(signoff_dir: Path) -> dict[str, tuple[int, float]]:
    """{bench: (runs, summed CPU seconds)} from one signoff run's spec folder."""
    spec = signoff_dir / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"{spec}: no spec folder; did signoff run its spec check?")
    found: dict[str, tuple[int, float]] = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        rundirs = sorted(p for p in bench.iterdir() if p.is_dir())
        if not rundirs:
            raise FileNotFoundError(f"{bench}: no runs")
        found[bench.name] = (len(rundirs), sum(run_cpu(rundir) for rundir in rundirs))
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
        data = tomllib.loads(Path(config).read_text())
        name = data.get("name", Path(config).stem)
        benches = bench_times(Path("build/signoff") / name)
        # signoff runs every [[bench]] of a configuration, so one with no run lost its folder
        unrun = [b["name"] for b in data.get("bench", []) if b.get("name") not in benches]
        if unrun:
            raise FileNotFoundError(f"{config}: bench {unrun[0]} has no run in build/signoff/{name}/spec")
        for bench, (runs, seconds) in benches.items():
            print(f"bench {name}/{bench}: {runs} run{'' if runs == 1 else 's'}, "
                  f"{seconds / 60:.2f} CPU-minutes (the runs' own CPU time)")
        total_runs = sum(count for count, _ in benches.values())
        minutes = sum(seconds for _, seconds in benches.values()) / 60
        if total_runs:
            print(f"benches of {name}: {total_runs} runs, {minutes:.2f} CPU-minutes (the runs' own CPU time)")
        else:
            print(f"benches of {name}: no bench ran")
    print(f"total: {total_cpu:.2f} CPU-minutes; peak memory of any step {peak:.0f} MB")
    print(f"steps' total: {budget_line(total_cpu)}")
    return 0


def main(argv: list[str]) -> int:
    if argv[:1] == ["run"] and len(argv) >= 3 and argv[2] == "--":
        return run(argv[1], argv[3:])
    if argv[:1] == ["summary"]:
        try:
            return summary(argv[1:])
        except (OSError, ValueError) as error:
            print(f"runstats summary: {error}", file=sys.stderr)
            return 1
    if argv[:2] == ["ci", "--"]:
        return ci(argv[2:])
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
