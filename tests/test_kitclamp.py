"""crenel kit-clamp: the clamp of the kit's sg13g2_IOPadIOVdd on the clamp33 ESD bench."""
import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from crenel import cli, kitclamp, ngspice
from crenel.errors import InputError
from crenel.frame import KIT_GDS, kit_path

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / kitclamp.OUT
CPU = "ngspice_cpu_s"

# one worker for the module, so that the kit run of `fresh` is made once
pytestmark = pytest.mark.xdist_group("kitclamp")

# The tool facts' measurement of the same clamp (typ, 27 C, ngspice 45)
FACT_VCLAMP_V = 7.57
FACT_IPEAK_A = 1.18
FACT_AREA_UM2 = 5900

# The bench's HBM source
HBM_V, HBM_C, HBM_R, HBM_L = 2000.0, 100e-12, 1.5e3, 7.5e-6


def command(tmp: Path, *extra: str) -> list[str]:
    return ["kit-clamp", "--bench", str(ROOT / kitclamp.BENCH), "--limits", str(ROOT / kitclamp.LIMITS),
            "--run", str(tmp / "run"), "--report", str(tmp / "kit-clamp33.md"), *extra]


def devices(path: Path) -> list[str]:
    text = path.read_text()
    return re.findall(r"^\| sg13g2_\w+ \| \w+ \|.*\|$", text.split("## Devices", 1)[1], re.M)


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("kitclamp")
    assert cli.main(command(tmp)) == 0
    return tmp


def test_fresh_run_agrees_with_the_committed_report(fresh):
    new = kitclamp.read_figures(fresh / "kit-clamp33.md")
    old = kitclamp.read_figures(COMMITTED)
    assert set(new) == set(old)
    # CPU time is the machine's, not the clamp's
    for name in sorted(set(new) - {CPU}):
        (value, unit), (committed, committed_unit) = new[name], old[name]
        assert unit == committed_unit, name
        assert value == pytest.approx(committed, rel=0.01), name
    assert new[CPU][0] > 0
    assert devices(fresh / "kit-clamp33.md") == devices(COMMITTED)


def test_vclamp_and_current_against_the_tool_facts(fresh):
    figures = kitclamp.read_figures(fresh / "kit-clamp33.md")
    assert figures["vclamp_v"][0] == pytest.approx(FACT_VCLAMP_V, rel=0.05)
    assert figures["ipeak_a"][0] == pytest.approx(FACT_IPEAK_A, rel=0.05)


def test_peak_current_against_a_series_rlc_by_hand(fresh):
    """The source into a clamp that holds vclamp_v: an overdamped series RLC stepped by 2 kV less vclamp_v."""
    figures = kitclamp.read_figures(fresh / "kit-clamp33.md")
    alpha = HBM_R / (2 * HBM_L)
    root = math.sqrt(alpha ** 2 - 1 / (HBM_L * HBM_C))
    fast, slow = -alpha - root, -alpha + root
    t_peak = math.log(fast / slow) / (slow - fast)
    drive = HBM_V - figures["vclamp_v"][0]
    i_peak = drive / (HBM_L * (slow - fast)) * (math.exp(slow * t_peak) - math.exp(fast * t_peak))
    assert figures["ipeak_a"][0] == pytest.approx(i_peak, rel=0.01)


def test_area_against_the_pads_own_instance_boxes(fresh):
    """The same area from the pad's direct instances, summed unmerged, and the tool facts' 5,900 um2."""
    figures = kitclamp.read_figures(fresh / "kit-clamp33.md")
    layout = db.Layout()
    layout.read(str(kit_path(KIT_GDS)))
    names = {row.split("|")[1].strip() for row in devices(fresh / "kit-clamp33.md")}
    boxes = [inst.dbbox() for inst in layout.cell(kitclamp.PAD).each_inst() if inst.cell.name in names]
    assert len(boxes) == 3
    area = sum(box.width() * box.height() for box in boxes)
    assert figures["area_um2"][0] == pytest.approx(area, rel=0.001)
    assert figures["area_um2"][0] == pytest.approx(FACT_AREA_UM2, rel=0.02)
    assert figures["width_um"][0] == pytest.approx(area / 180, rel=0.001)


def test_written_netlist_differs_from_the_kits_only_in_the_gate_diode(fresh):
    kit = kit_path(ngspice.KIT_NETLIST).read_text().splitlines()
    written = (fresh / "run" / "cells.spice").read_text().splitlines()
    changed = [line for line in written if line.startswith("X") and line not in kit]
    assert changed == ["XDGATE iovss gate dantenna_tt0 l=0.64um w=0.48um"]
    assert not any(line.startswith(("Xpad_guard", "XR")) for line in written)


def test_missing_kit_netlist_fails_naming_it(tmp_path, monkeypatch, capsys):
    empty = tmp_path / "pdk"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    assert cli.main(command(tmp_path)) == 2
    assert str(empty / ngspice.KIT_NETLIST) in capsys.readouterr().err

    absent = tmp_path / "absent.spi"
    with pytest.raises(InputError) as err:
        kitclamp.main(command(tmp_path, "--netlist", str(absent))[1:])
    assert err.value.path == str(absent)


@pytest.mark.parametrize("name", ["sg13g2_IOPadIOVdd", "sg13g2_Clamp_N43N43D4R",
                                  "sg13g2_RCClampResistor", "sg13g2_RCClampInverter"])
def test_netlist_without_a_clamp_subcircuit_fails(tmp_path, name):
    text = kit_path(ngspice.KIT_NETLIST).read_text()
    cut = re.sub(rf"^\.subckt {name} .*?^\.ends {name}\n", "", text, flags=re.M | re.S)
    assert cut != text
    netlist = tmp_path / "sg13g2_io.spi"
    netlist.write_text(cut)
    with pytest.raises(InputError) as err:
        kitclamp.main(command(tmp_path, "--netlist", str(netlist))[1:])
    assert err.value.path == str(netlist) and f"no subcircuit {name}" in err.value.message
    assert not (tmp_path / "kit-clamp33.md").exists()


def test_kit_diode_as_shipped_stops_ngspice_and_fails(fresh, tmp_path):
    """The clamp's gate diode with the kit's transit time stops the transient part-way."""
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.sp").write_text((fresh / "run" / "run.sp").read_text())
    cells = (fresh / "run" / "cells.spice").read_text()
    (run / "cells.spice").write_text(cells.replace("gate dantenna_tt0 ", "gate dantenna "))
    with pytest.raises(InputError) as err:
        kitclamp.simulate(run, kit_path(ngspice.KIT_SPICEINIT))
    assert err.value.path == str(run / "run.log")
    assert "Timestep too small" in err.value.message


@pytest.mark.parametrize("deck, message", [
    ("* no figure\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n", "no printed vclamp_v"),
    ("* a missing subcircuit\nX1 a 0 nokit_clamp\nV1 a 0 1\n.control\nop\n.endc\n.end\n", "ngspice: "),
])
def test_ngspice_run_without_the_figure_or_with_an_error_fails(tmp_path, deck, message):
    (tmp_path / "run.sp").write_text(deck)
    with pytest.raises(InputError) as err:
        kitclamp.simulate(tmp_path, kit_path(ngspice.KIT_SPICEINIT))
    assert err.value.path == str(tmp_path / "run.log") and message in err.value.message


def test_garbled_figure_row_fails_at_its_line(tmp_path):
    lines = COMMITTED.read_text().splitlines()
    at = next(i for i, line in enumerate(lines) if line.startswith("| vclamp_v |"))
    lines[at] = "| vclamp_v | 7.5x | V |"
    report = tmp_path / "kit-clamp33.md"
    report.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError) as err:
        kitclamp.read_figures(report)
    assert err.value.line == at + 1
