"""ngspice on the kit's models: a corner's deck head and one batch run."""
from __future__ import annotations

import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

from crenel.errors import InputError, read_toml

KIT = "ihp-sg13g2"
KIT_NETLIST = f"{KIT}/libs.ref/sg13g2_io/spice/sg13g2_io.spi"
KIT_MODELS = f"{KIT}/libs.tech/ngspice/models"
KIT_SPICEINIT = f"{KIT}/libs.tech/ngspice/.spiceinit"
CORNER = "typ"

FAILED = re.compile(r"\berror\b|timestep too small|aborted|fatal", re.IGNORECASE)


# deck head

def typ_corner(limits: Path) -> dict:
    data = read_toml(limits)
    for corner in data.get("corner", []):
        if corner.get("name") == CORNER:
            if corner.get("process") not in ("tt", "ss", "ff") or not isinstance(corner.get("temp"), (int, float)):
                raise InputError(limits, None, f"corner {CORNER}: no process tt, ss or ff, or no temp")
            return corner
    raise InputError(limits, None, f"no [[corner]] named {CORNER}")


def bench_conditions(limits: Path, bench: str) -> dict:
    """The `at` of the rows that a bench measures, less the temperature; every such row
    must give the same conditions."""
    data = read_toml(limits)
    found = [{k: v for k, v in row.get("at", {}).items() if k != "temp"}
             for row in data.get("spec", []) if row.get("figure", "").split(".")[0] == bench]
    if not found:
        raise InputError(limits, None, f"no [[spec]] row is measured by bench {bench}")
    if any(at != found[0] for at in found):
        raise InputError(limits, None, f"the rows of bench {bench} give different conditions")
    for name, value in found[0].items():
        if isinstance(value, list):
            raise InputError(limits, None, f"bench {bench}: {name} lists several values; one run takes one")
    return found[0]


def header(corner: dict, models: Path, params: dict | None = None) -> list[str]:
    """A deck's head as signoff writes one: the corner's model sections and parameters,
    and the row's conditions (params)."""
    process, res, cap = corner["process"], corner.get("res", "typ"), corner.get("cap", "typ")
    sections = [("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
                ("cornerRES.lib", f"res_{res}"), ("cornerCAP.lib", f"cap_{cap}"),
                ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", f"dio_{process}")]
    for name in [n for n, _ in sections] + ["sg13g2_bondpad.lib"]:
        if not (models / name).is_file():
            raise InputError(models / name, None, "no such file")
    lines = [f"* run at {process}, {corner['vdd']:g} V, {corner['temp']:g} C"]
    lines += [f".lib {models / name} {section}" for name, section in sections]
    lines += [f".include {models / 'sg13g2_bondpad.lib'}", ".option seed=1", f".temp {corner['temp']:g}",
              f".param vdd={corner['vdd']:g}"]
    lines += [f".param {key}={value:g}" for key, value in corner.get("params", {}).items()]
    lines += [f".param {key}={value}" for key, value in (params or {}).items()]
    return lines


def kit_header(corner: dict, models: Path) -> str:
    return "\n".join(header(corner, models)) + "\n"


# runs

def executable() -> str:
    exe = shutil.which("ngspice")
    if exe is None:
        raise InputError("ngspice", None, "not found on PATH")
    return exe


def version() -> str:
    exe = executable()
    done = subprocess.run([exe, "-v"], capture_output=True, text=True)
    m = re.search(r"ngspice-(\S+)", done.stdout)
    if done.returncode != 0 or not m:
        raise InputError(exe, None, "`ngspice -v` printed no version")
    return m.group(1)


def run(folder: Path, spiceinit: Path | None) -> tuple[str, float]:
    """Run folder/run.sp in batch mode; the log's text and the run's CPU seconds. With
    spiceinit, the kit's .spiceinit goes into the folder first."""
    exe = executable()
    env = dict(os.environ)
    if spiceinit is not None:
        if not spiceinit.is_file():
            raise InputError(spiceinit, None, "no such file")
        shutil.copyfile(spiceinit, folder / ".spiceinit")
        env["PDK"] = KIT
    log = folder / "run.log"
    with open(log, "w") as out:
        proc = subprocess.Popen([exe, "-b", "run.sp"], cwd=folder, env=env, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
    code = os.waitstatus_to_exitcode(status)

    # a bench can still print its figures after a transient that stopped early
    text = log.read_text(errors="replace")
    for number, line in enumerate(text.splitlines(), 1):
        if FAILED.search(line):
            raise InputError(log, number, f"ngspice: {line.strip()[-200:]}")
    if code != 0:
        raise InputError(log, None, f"ngspice exited with {code}")
    return text, usage.ru_utime + usage.ru_stime


def cpu_seconds() -> float:
    """This process's CPU and that of its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
