"""crenel pad-hbm on small pads of tests/cases and on the kit's sg13g2_IOPadIn netlist."""
import math
import re
import shutil
from pathlib import Path

import pytest

from crenel import cli, netlist, ngspice, padhbm
from crenel.errors import InputError
from crenel.frame import kit_path
from kitmodels import models

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CLAMP = CASES / "padhbm_clamp_3v.sp"
CLAMP_V = 3.0                           # the stand-in clamp's source
PAD_R = 3.0                             # padhbm_ideal's R1
PLUS_IOVSS = padhbm.Zap("pad", "iovss", 1)


def conditions() -> dict[str, str]:
    return padhbm.conditions_from_row(ROOT / padhbm.LIMITS)[0]


def value(key: str) -> float:
    return netlist.spice_number(conditions()[key])


def rlc_peak(drive: float, resistance: float) -> tuple[float, float]:
    """Peak current and its time for a step of drive into the source's C and L in series with
    resistance (overdamped)."""
    inductance, capacitance = value("hbm_l"), value("hbm_c")
    alpha = resistance / (2 * inductance)
    root = math.sqrt(alpha ** 2 - 1 / (inductance * capacitance))
    fast, slow = -alpha - root, -alpha + root
    time = math.log(fast / slow) / (slow - fast)
    return drive / (inductance * (slow - fast)) * (math.exp(slow * time) - math.exp(fast * time)), time


@pytest.fixture(scope="module")
def header(tmp_path_factory) -> Path:
    path = tmp_path_factory.mktemp("header") / "header.spice"
    corner = ngspice.typ_corner(ROOT / padhbm.LIMITS)
    path.write_text(ngspice.kit_header(corner, kit_path(ngspice.KIT_MODELS)))
    return path


def zap(tmp_path: Path, header: Path, case: str, which: padhbm.Zap = PLUS_IOVSS) -> padhbm.Result:
    pad = padhbm.read_pad(CASES / f"{case}.sp", case, None)
    return padhbm.run_zap(pad, which, conditions(), header, CLAMP, tmp_path / which.folder,
                          kit_path(ngspice.KIT_SPICEINIT))


@pytest.fixture
def bench_env(tmp_path, monkeypatch, header):
    """What signoff's command bench sets, with the kit's start-up file for ngspice."""
    init = tmp_path / "init"
    init.mkdir()
    shutil.copyfile(kit_path(ngspice.KIT_SPICEINIT), init / ".spiceinit")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    monkeypatch.setenv("PDK", ngspice.KIT)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    for key, text in conditions().items():
        monkeypatch.setenv(f"SIGNOFF_{key.upper()}", text)
    return tmp_path


def bench(case: str) -> list[str]:
    return ["pad-hbm", "--bench", "--netlist", str(CASES / f"{case}.sp"), "--cell", case, "--clamp", str(CLAMP)]


# hand calculations

def test_ideal_pad_against_a_series_rlc_by_hand(tmp_path, header):
    load = PAD_R + 2 * value("rail_r")
    current, _ = rlc_peak(value("hbm_v") - CLAMP_V, value("hbm_r") + load)
    result = zap(tmp_path, header, "padhbm_ideal")
    assert result.pad_v == pytest.approx(CLAMP_V + current * load, rel=0.02)
    # the gate's source, drain and bulk are on iovss, the reference
    assert result.worst_mos == "xm1"
    assert result.gate_v == pytest.approx(result.pad_v, rel=1e-6)


def test_source_into_a_near_short_against_a_series_rlc_by_hand(tmp_path, header):
    current, time = rlc_peak(value("hbm_v"), value("hbm_r"))
    assert current == pytest.approx(1.22, rel=0.01) and time == pytest.approx(18e-9, rel=0.05)
    result = zap(tmp_path, header, "padhbm_short")
    assert result.ipeak_a == pytest.approx(current, rel=0.02)
    # the source's ramp delays the step by half its length
    assert result.ipeak_s == pytest.approx(time + netlist.spice_number(padhbm.RAMP) / 2, rel=0.02)
    assert result.pad_v < 0.01


def test_replaced_diodes_against_the_kits_2kv_diode():
    """The kit's diodevss_2kv and diodevdd_2kv give area and pj of the pad's primary diodes."""
    text = (models() / padhbm.ESD_LIB).read_text()
    pad = padhbm.read_pad(kit_path(ngspice.KIT_NETLIST), "sg13g2_IOPadIn", None)
    for name, model in (("diodevss_2kv", "diodevss_mod"), ("diodevdd_2kv", "diodevdd_mod")):
        block = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I).group(0)
        area = float(re.search(r"DEV_A\s*=\s*([\d.]+)", block).group(1))
        pj = float(re.search(r"DEV_P\s*=\s*([\d.]+)", block).group(1))
        assert re.search(rf"^\s*\S+\s+\S+\s+\S+\s+{model}\s+area\s*=\s*DEV_A\s+pj\s*=\s*DEV_P\b", block, re.M | re.I)
        primary = [d for d in pad.diodes if d.model == model and d.cathode in ("pad", "iovdd")
                   and "pad" in (d.anode, d.cathode)]
        assert len(primary) == 2
        for diode in primary:
            assert diode.area_um2 == pytest.approx(area, rel=1e-3)
            assert diode.pj_um == pytest.approx(pj, rel=1e-6)


# netlists

def test_kit_pad_has_every_antenna_diode_on_its_nets_replaced():
    pad = padhbm.read_pad(kit_path(ngspice.KIT_NETLIST), "sg13g2_IOPadIn", None)
    assert pad.pads == ["pad"]
    assert pad.nets == {"pad", "xleveldown.padres"}
    assert sorted(d.path for d in pad.gates) == ["xleveldown.xn_hvinv", "xleveldown.xp_hvinv"]
    assert len(pad.diodes) == 6 and pad.kept == []
    polarity = {d.path: (d.device, d.anode, d.cathode) for d in pad.diodes}
    assert polarity["xdcndiode.xdcdiode[0]"] == ("dantenna", "iovss", "pad")
    assert polarity["xdcpdiode.xdcdiode[1]"] == ("dpantenna", "pad", "iovdd")
    assert polarity["xleveldown.xsecondprot.xdn"] == ("dantenna", "iovss", "xleveldown.padres")
    assert polarity["xleveldown.xsecondprot.xdp"] == ("dpantenna", "xleveldown.padres", "iovdd")


def test_rx_schematic_pad_nets_and_replaced_diodes():
    pad = padhbm.read_pad(ROOT / "cdl" / "crenel_rx.cdl", "crenel_rx", None)
    assert pad.pads == ["padp", "padn"]
    assert pad.nets == {"padp", "padn", "vcm", "gp", "gn"}
    assert sorted(d.path for d in pad.diodes) == ["dnn", "dnp", "dpn", "dpp", "dsnn", "dsnp", "dspn", "dspp"]
    assert sorted(d.path for d in pad.gates) == ["mn1", "mn2", "mp1", "mp2"] and pad.kept == []


def test_secondary_diode_behind_a_resistor_is_replaced_in_the_deck(tmp_path):
    pad = padhbm.read_pad(CASES / "padhbm_secondary.sp", "padhbm_secondary", None)
    text = padhbm.deck(pad, PLUS_IOVSS, conditions(), tmp_path / "header.spice", CLAMP)
    lines = text.splitlines()
    diodes = sorted(line for line in lines if line.startswith("D"))
    assert diodes == ["Dxdpad iovss pad diodevss_mod area=35.0028 pj=58.08",
                      "Dxdvdd pad iovdd diodevdd_mod area=35.0028 pj=58.08",
                      "Dxsec.xdn iovss padres diodevss_mod area=1.984 pj=7.48",
                      "Dxsec.xdp padres iovdd diodevdd_mod area=6.3744 pj=22.48"]
    # the output's diode is off the pad nets and stays the kit's
    assert [line for line in lines if re.search(r"\bdp?antenna\b", line) and line[0] != "*"] == ["Xxdout vss p2c dantenna l=1u w=1u"]
    assert "Xxsec.xr pad padres iovss rppd l=2u w=1u" in lines
    assert "Rfloat_p2c p2c 0 1g" in lines


def test_diodes_sized_by_a_and_p_where_given():
    pad = padhbm.read_pad(CASES / "padhbm_ap.sp", "padhbm_ap", None)
    sizes = {d.path: (d.area_um2, d.pj_um) for d in pad.diodes}
    # three 1.26 x 27.78 um stripes; the second diode's a and p, not its w and l
    assert sizes["xdpad"] == (pytest.approx(3 * 35.0028), pytest.approx(3 * 58.08))
    assert sizes["xdvdd"] == (pytest.approx(2.0), pytest.approx(6.0))
    # the tie stays the kit's, and the diode's anode is on its net
    assert [d.nets for d in pad.devices if d.kind == "tap"] == [("iovss", "sub")]
    assert pad.diodes[0].anode == "sub"


def test_a_diode_with_a_and_no_p_fails():
    with pytest.raises(InputError, match=r"padhbm_a_only.sp:3: XDPAD: gives one of a and p without the other"):
        padhbm.read_pad(CASES / "padhbm_a_only.sp", "padhbm_a_only", None)


def test_missing_netlist_fails_naming_it(bench_env, capsys):
    absent = bench_env / "absent.sp"
    assert cli.main(["pad-hbm", "--bench", "--netlist", str(absent), "--cell", "x", "--clamp", str(CLAMP)]) == 2
    out = capsys.readouterr()
    assert str(absent) in out.err and "hbm_" not in out.out


@pytest.mark.parametrize("case, message", [
    ("padhbm_nodiode", "no dantenna or dpantenna on a pad net"),
    ("padhbm_nomos", "no MOS has its drain, gate or source on a pad net"),
])
def test_pad_without_a_diode_or_a_gate_fails(case, message):
    with pytest.raises(InputError) as err:
        padhbm.read_pad(CASES / f"{case}.sp", case, None)
    assert message in err.value.message


def test_garbled_line_fails_naming_it():
    path = CASES / "padhbm_garbled.sp"
    line = path.read_text().splitlines().index("R1 pad iovdd three") + 1
    with pytest.raises(InputError) as err:
        padhbm.read_pad(path, "padhbm_garbled", None)
    assert err.value.path == str(path) and err.value.line == line


def test_nets_that_read_alike_in_the_deck_fail():
    path = CASES / "padhbm_collide.sp"
    with pytest.raises(InputError) as err:
        padhbm.read_pad(path, "padhbm_collide", None)
    assert err.value.line == path.read_text().splitlines().index(
        "XM2 n_0_ pad iovss iovss sg13_hv_nmos l=0.45u w=1u") + 1


def test_missing_clamp_fails_naming_it(bench_env, capsys):
    absent = bench_env / "clamp.spice"
    argv = bench("padhbm_ideal")
    argv[-1] = str(absent)
    assert cli.main(argv) == 2
    assert str(absent) in capsys.readouterr().err


# conditions

@pytest.mark.parametrize("key", padhbm.CONDITIONS)
def test_bench_without_a_condition_fails(bench_env, monkeypatch, capsys, key):
    monkeypatch.delenv(f"SIGNOFF_{key.upper()}")
    assert cli.main(bench("padhbm_ideal")) == 2
    out = capsys.readouterr()
    assert f"SIGNOFF_{key.upper()}" in out.err and "hbm_" not in out.out


@pytest.mark.parametrize("text", ["2kk", "", "-2k", "two"])
def test_bench_with_a_garbled_condition_fails(bench_env, monkeypatch, capsys, text):
    monkeypatch.setenv("SIGNOFF_HBM_V", text)
    assert cli.main(bench("padhbm_ideal")) == 2
    assert "SIGNOFF_HBM_V" in capsys.readouterr().err


def test_conditions_from_the_row():
    found, source = padhbm.conditions_from_row(ROOT / padhbm.LIMITS)
    assert found == {"hbm_v": "2k", "hbm_c": "100p", "hbm_r": "1.5k", "hbm_l": "7.5u", "rail_r": "1"}
    assert padhbm.ROW in source


def test_row_without_its_conditions_fails():
    with pytest.raises(InputError) as err:
        padhbm.conditions_from_row(CASES / "padhbm_limits_bare.toml")
    assert "hbm_v" in err.value.message


def test_row_with_two_values_of_a_condition_fails():
    with pytest.raises(InputError) as err:
        padhbm.conditions_from_row(CASES / "padhbm_limits_two.toml")
    assert "hbm_v" in err.value.message


# runs

def test_bench_prints_four_zaps_of_figures_and_its_cpu(bench_env, capsys):
    assert cli.main(bench("padhbm_ideal")) == 0
    out = capsys.readouterr().out
    figures = re.findall(r"^(\w+) = (\S+)$", out, re.M)
    assert [name for name, _ in figures] == ["hbm_pad_v", "hbm_gate_v"] * 4
    assert all(float(number) > 0 for _, number in figures)
    assert len(re.findall(r"^worst gate: xm1, ", out, re.M)) == 4
    assert re.search(r"^command cpu: \d+\.\d s$", out, re.M)
    for zap in padhbm.zaps(["pad"]):
        assert (bench_env / "run" / zap.folder / "zap.txt").is_file()


def test_transient_cut_short_fails(tmp_path, header):
    pad = padhbm.read_pad(CASES / "padhbm_ideal.sp", "padhbm_ideal", None)
    folder = tmp_path / "zap"
    folder.mkdir()
    _, stop = padhbm.timing(conditions())
    text = padhbm.deck(pad, PLUS_IOVSS, conditions(), header, CLAMP)
    short = re.sub(r"^tran (\S+) (\S+)", lambda m: f"tran {m.group(1)} {stop / 2:g}", text, flags=re.M)
    assert short != text
    (folder / "run.sp").write_text(short)
    with pytest.raises(InputError) as err:
        ngspice.run(folder, kit_path(ngspice.KIT_SPICEINIT))
    assert "the transient stopped" in err.value.message


def test_ngspice_error_fails(tmp_path, header):
    broken = tmp_path / "clamp.sp"
    broken.write_text(".subckt crenel_clamp33 iovdd iovss vdd vss\nX1 iovdd iovss nokit_clamp\n.ends\n")
    pad = padhbm.read_pad(CASES / "padhbm_ideal.sp", "padhbm_ideal", None)
    with pytest.raises(InputError) as err:
        padhbm.run_zap(pad, PLUS_IOVSS, conditions(), header, broken, tmp_path / "zap",
                       kit_path(ngspice.KIT_SPICEINIT))
    assert err.value.path == str(tmp_path / "zap" / "run.log")


def test_waveforms_that_end_short_fail(tmp_path):
    path = tmp_path / "zap.txt"
    path.write_text(" time v(pad) v(iovss) i(vzap)\n 0 0 0 0\n 1e-9 1 0 -0.1\n")
    with pytest.raises(InputError) as err:
        padhbm.read_waves(path, ["pad", "iovss"], 1e-6)
    assert "short of" in err.value.message
    path.write_text(" time v(pad) v(iovss) i(vzap)\n 0 0 0 0\n 1e-6 nan 0 -0.1\n")
    with pytest.raises(InputError) as err:
        padhbm.read_waves(path, ["pad", "iovss"], 1e-6)
    assert err.value.line == 3
    # a column more than the deck writes
    path.write_text(" time v(pad) v(iovss) v(x) i(vzap)\n 0 0 0 0 0\n 1e-6 1 0 0 -0.1\n")
    with pytest.raises(InputError, match=r"zap\.txt:1: columns time v\(pad\) v\(iovss\) v\(x\) i\(vzap\), not"):
        padhbm.read_waves(path, ["pad", "iovss"], 1e-6)


# worst picks

@pytest.mark.parametrize("order", [["xm1", "xm2"], ["xm2", "xm1"]])
def test_worst_gate_in_both_netlist_orders(tmp_path, header, order):
    """xm2 sees the pad against iovss, xm1 only the drop across R1."""
    lines = (CASES / "padhbm_two_mos.sp").read_text().splitlines()
    mos = {line.split()[0].lower(): line for line in lines if line.startswith("XM")}
    rest = [line for line in lines if not line.startswith("XM")]
    at = rest.index(".ends padhbm_two_mos")
    (tmp_path / "padhbm_two_mos.sp").write_text("\n".join(rest[:at] + [mos[n] for n in order] + rest[at:]) + "\n")
    pad = padhbm.read_pad(tmp_path / "padhbm_two_mos.sp", "padhbm_two_mos", None)
    assert [gate.path for gate in pad.gates] == order
    result = padhbm.run_zap(pad, PLUS_IOVSS, conditions(), header, CLAMP, tmp_path / "zap",
                            kit_path(ngspice.KIT_SPICEINIT))
    assert result.worst_mos == "xm2"
    assert result.gate_v == pytest.approx(result.pad_v, rel=1e-6)


@pytest.mark.parametrize("values, name", [
    ({"a": 1.0, "b": 2.0}, "b"), ({"b": 2.0, "a": 1.0}, "b"),
    ({"a": 2.0, "b": 1.0}, "a"), ({"b": 1.0, "a": 2.0}, "a"),
    ({"b": 1.0, "a": 1.0}, "a"),
])
def test_worst_of_two(values, name):
    assert padhbm.worst(values) == (name, values[name])


def result(pad_v: float, gate_v: float, sign: int) -> padhbm.Result:
    return padhbm.Result(padhbm.Zap("pad", "iovss", sign), pad_v, gate_v, "xm1", "gate to source", 1.2, 18e-9, 1.0)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_zaps_in_both_orders(swap):
    one, two = result(9.0, 2.0, 1), result(4.0, 5.0, -1)
    pad_v, gate_v = padhbm.worst_zaps([two, one] if swap else [one, two])
    assert pad_v is one and gate_v is two


# the committed kit run

def test_committed_report_resolves_its_peaks_and_names_its_worst():
    from crenel.datasheet import read_report

    path = ROOT / padhbm.OUT
    _, figures = read_report(path)
    text = path.read_text()
    zap_rows = re.findall(r"^\| (\w+) \| ([+-]) \| (iovss|iovdd) \| (\S+) \| (\S+) \|", text, re.M)
    assert len(zap_rows) == 4
    assert figures["hbm_pad_v"][0] == max(float(row[3]) for row in zap_rows)
    assert figures["hbm_gate_v"][0] == max(float(row[4]) for row in zap_rows)
    changes = re.findall(r"^\| \w+ [+-] against \w+ \| \S+ \| ([+-]\d+\.\d+)% \| \S+ \| ([+-]\d+\.\d+)% \|$", text, re.M)
    assert len(changes) == 4
    assert all(abs(float(change)) < 1 for row in changes for change in row)
