"""`crenel check-oxide`: small cells of tests/cases, the kit's pads in place, and the project's CDLs."""
from __future__ import annotations

from pathlib import Path

import pytest

from crenel import cli
from crenel.checks import oxide
from crenel.errors import InputError
from crenel.frame import kit_path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CDL = ROOT / "cdl"
PROJECT_CELLS = sorted(path.stem for path in CDL.glob("*.cdl"))


def check(case: str) -> oxide.Result:
    return oxide.check(case, [CASES / f"{case}.cdl"], CDL)


def kit() -> Path:
    path = kit_path(oxide.KIT_NETLIST)
    assert path.is_file(), f"no kit netlist at {path}"
    return path


def misses(result: oxide.Result) -> list[tuple[str, str, tuple[tuple[str, str], ...], int]]:
    return [(m.device.path, m.device.model, m.terminals, m.device.element.line) for m in result.misses]


def bad_input(case: str) -> InputError:
    with pytest.raises(InputError) as caught:
        check(case)
    return caught.value


# fails

def test_lv_gate_on_pad():
    result = check("oxide_lv_gate_on_pad")
    assert result.pad_nets == ("pad",)
    assert misses(result) == [("mn1", "sg13_lv_nmos", (("gate", "pad"),), 5),
                              ("mp1", "sg13_lv_pmos", (("gate", "pad"),), 6)]


def test_lv_gate_behind_secondary_rppd():
    result = check("oxide_lv_gate_behind_rppd")
    assert result.pad_nets == ("core", "pad")
    assert (result.mos, result.touching) == (2, 2)
    assert misses(result) == [("mn1", "sg13_lv_nmos", (("gate", "core"),), 9)]


def test_lv_gate_behind_diode_to_no_rail():
    result = check("oxide_lv_gate_behind_diode")
    assert result.pad_nets == ("float", "pad")
    assert misses(result) == [("mn1", "sg13_lv_nmos", (("gate", "float"),), 5)]


def test_lv_drain_and_source_on_pad():
    result = check("oxide_lv_drain_source")
    assert (result.mos, result.touching) == (3, 3)
    assert misses(result) == [("mn1", "sg13_lv_nmos", (("drain", "pad"),), 5),
                              ("mp1", "sg13_lv_pmos", (("source", "pad"),), 6)]


def test_tie_to_a_well_is_a_wire():
    result = check("oxide_tie_pad")
    assert result.pad_nets == ("pad", "well")
    assert misses(result) == [("mp1", "sg13_lv_pmos", (("gate", "well"),), 5)]


def test_pad_pin_of_a_kit_pad_inside_the_cell():
    kit()
    result = check("oxide_in_kit_pad")
    assert result.pins == ("pin",)
    assert result.pad_nets == ("pin", "xpad.xleveldown.padres")
    # the pad's own xn_hvinv and xp_hvinv, and MN1
    assert (result.mos, result.touching) == (5, 3)
    assert misses(result) == [("mn1", "sg13_lv_nmos", (("gate", "pin"),), 4)]


def test_miss_line_names_device_terminal_and_place():
    result = check("oxide_lv_drain_source")
    assert result.line() == "oxide_lv_drain_source: pad nets pad; 3 MOS, 3 on a pad net, 2 thin-oxide: MISSED"
    where = CASES / "oxide_lv_drain_source.cdl"
    assert [m.line() for m in result.misses] == [f"  MISS mn1 sg13_lv_nmos: drain on pad ({where}:5)",
                                                 f"  MISS mp1 sg13_lv_pmos: source on pad ({where}:6)"]


# passes

def test_lv_mos_that_no_pad_net_reaches():
    result = check("oxide_lv_unreached")
    assert result.pad_nets == ("pad",)
    assert (result.mos, result.touching, result.misses) == (4, 2, ())


def test_lv_body_on_iovss_beside_a_primary_diode():
    result = check("oxide_body_on_iovss")
    assert result.pad_nets == ("pad",)
    assert (result.mos, result.touching, result.misses) == (2, 0, ())


def test_net_tied_to_iovss_is_a_supply():
    result = check("oxide_tie_supply")
    assert result.pad_nets == ("pad",)
    assert (result.touching, result.misses) == (0, ())


def test_global_substrate_in_a_subcircuit_is_iovss():
    result = check("oxide_nested_substrate")
    assert result.pad_nets == ("pad",)
    assert (result.touching, result.misses) == (0, ())


def test_kit_pad_in_place():
    result = oxide.check("sg13g2_IOPadIn", [kit()], CDL)
    # LevelDown's secondary rppd leads to padres, the gates of xn_hvinv and xp_hvinv
    assert result.pad_nets == ("pad", "xleveldown.padres")
    assert (result.mos, result.touching, result.misses) == (4, 2, ())


@pytest.mark.parametrize("cell", PROJECT_CELLS)
def test_project_cell(cell):
    result = oxide.check(cell, [], CDL)
    assert result.misses == (), [m.line() for m in result.misses]


def test_crenel_rx_by_hand():
    result = oxide.check("crenel_rx", [], CDL)
    # termination to vcm, secondary rppd to gp and gn; MN1, MN2, MP1 and MP2 take gp and gn
    assert result.pad_nets == ("gn", "gp", "padn", "padp", "vcm")
    assert (result.mos, result.touching, result.misses) == (22, 4, ())


def test_crenel_abut_by_hand():
    kit()
    result = oxide.check("crenel_abut", [], CDL)
    placed = {}
    for line in (CDL / "crenel_abut.cdl").read_text().splitlines():
        if line.startswith("X"):
            words = line.split()
            placed.setdefault(words[-1], []).append(words[0][1:])
    pads, drivers, receivers = (placed[name] for name in ("sg13g2_IOPadIn", "sg13g2_IOPadOut4mA", "crenel_rx"))
    assert (len(pads), len(drivers), len(receivers)) == (8, 4, 24)
    assert set(result.pad_nets) == ({f"{p}_pad" for p in pads + drivers}
                                    | {f"x{p}.xleveldown.padres" for p in pads}
                                    | {f"{r}_{net}" for r in receivers for net in ("padp", "padn", "vcm")}
                                    | {f"x{r}.{net}" for r in receivers for net in ("gp", "gn")})
    # two thick inverter devices on padres a sg13g2_IOPadIn; two NMOS and four PMOS clamp
    # fingers on the pad a sg13g2_IOPadOut4mA; crenel_rx's two pairs
    assert result.touching == 2 * len(pads) + 6 * len(drivers) + 4 * len(receivers)
    assert result.misses == ()


def test_cells_without_a_bond_pad_say_so(capsys):
    assert oxide.main(["--cdl", str(CDL), "crenel_term100", "crenel_ibias", "crenel_clamp33"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3
    assert all("no bond-pad pin" in line for line in lines), lines
    assert lines[1].endswith("27 MOS, 0 on a pad net")


def test_kit_supply_pad_says_so():
    result = oxide.check("sg13g2_IOPadVdd", [kit()], CDL)
    assert result.pins == ("vdd",) and result.pad_nets == ()
    assert "every bond-pad pin is on a supply (vdd)" in result.line()


# bad input

def test_garbled_netlist():
    err = bad_input("oxide_garbled")
    assert (Path(err.path), err.line) == (CASES / "oxide_garbled.cdl", 5)


def test_missing_file(tmp_path):
    with pytest.raises(InputError) as caught:
        oxide.check("oxide_lv_gate_on_pad", [tmp_path / "none.cdl"], CDL)
    assert caught.value.path == str(tmp_path / "none.cdl")
    assert "no such file" in str(caught.value)


def test_missing_default_cdl(tmp_path):
    with pytest.raises(InputError) as caught:
        oxide.check("crenel_rx", [], tmp_path)
    assert caught.value.path == str(tmp_path / "crenel_rx.cdl")


def test_model_not_a_kit_mos():
    err = bad_input("oxide_not_kit_mos")
    assert (Path(err.path), err.line) == (CASES / "oxide_not_kit_mos.cdl", 4)
    assert "nmos" in err.message


def test_m_element_not_a_mos():
    err = bad_input("oxide_m_not_mos")
    assert (Path(err.path), err.line) == (CASES / "oxide_m_not_mos.cdl", 4)
    assert "rppd is not one of the kit's MOS" in err.message


def test_subcircuit_named_as_a_kit_device():
    err = bad_input("oxide_mos_subckt")
    assert (Path(err.path), err.line) == (CASES / "oxide_mos_subckt.cdl", 6)


def test_kit_cell_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(InputError) as caught:
        oxide.check("crenel_abut", [], CDL)
    assert "PDK_ROOT is not set" in str(caught.value)
    assert oxide.check("crenel_rx", [], CDL).misses == ()


# the command

def test_command_exit_codes(capsys):
    case = ["--cdl", str(CDL), "--netlist"]
    assert cli.main(["check-oxide", *case, str(CASES / "oxide_lv_unreached.cdl"), "oxide_lv_unreached"]) == 0
    assert cli.main(["check-oxide", *case, str(CASES / "oxide_lv_gate_on_pad.cdl"), "oxide_lv_gate_on_pad"]) == 1
    assert cli.main(["check-oxide", *case, str(CASES / "oxide_garbled.cdl"), "oxide_garbled"]) == 2
    err = capsys.readouterr().err
    assert f"{CASES / 'oxide_garbled.cdl'}:5:" in err


# a body that a tie puts on a pad net

def test_lv_body_on_pad_net():
    result = check("oxide_lv_body_on_pad")
    assert result.pad_nets == ("pad", "pw")
    assert [miss.terminals for miss in result.misses] == [(("body", "pw"),)]
