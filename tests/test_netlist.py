"""The netlist reader: the kit's netlist and crenel's CDLs read whole, bad input, flattening and pad nets."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from crenel import netlist
from crenel.errors import InputError
from crenel.frame import kit_path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
KIT_NETLIST = kit_path("ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi")
CDLS = sorted((ROOT / "cdl").glob("*.cdl"))


# numbers

@pytest.mark.parametrize("text, value", [("10", 10.0), ("3.5m", 3.5e-3), ("1meg", 1e6), ("1.26um", 1.26e-6),
                                         ("2k", 2e3), ("100p", 1e-10), ("1e-3", 1e-3), ("-2.5", -2.5),
                                         ("1mil", 25.4e-6), ("7.5U", 7.5e-6), ("3.5mV", 3.5e-3)])
def test_spice_number(text, value):
    assert netlist.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "u1", "1.2.3", "{rterm}", "1 2"])
def test_spice_number_rejects(text):
    assert netlist.spice_number(text) is None


# the kit's netlist, whole, against KLayout's reader

def klayout_circuits(path: Path) -> dict[str, tuple[int, int]]:
    """Pins and elements of each subcircuit, as klayout.db's SPICE reader reads the file."""
    read = db.Netlist()
    read.read(str(path), db.NetlistSpiceReader())
    return {c.name: (c.pin_count(), len(list(c.each_subcircuit())) + len(list(c.each_device())))
            for c in read.each_circuit()}


def test_kit_netlist_read_whole():
    read = netlist.read(KIT_NETLIST)
    theirs = klayout_circuits(KIT_NETLIST)
    ours = {sub.name.upper(): (len(sub.ports), len(sub.elements)) for sub in read.subckts.values()}
    assert len(ours) == 60
    assert {name: theirs[name] for name in ours} == ours
    # KLayout makes a circuit of each kit device that an X line calls; nothing else is left over
    left = {name.split("(")[0].lower() for name in set(theirs) - set(ours)}
    assert left <= set(netlist.DEVICES), left


def test_kit_pad_flattens():
    flat = netlist.flatten(netlist.read(KIT_NETLIST), "sg13g2_IOPadIn", renames={"sub!": "iovss"})
    kinds = sorted(d.kind for d in flat.devices)
    assert kinds == ["diode"] * 6 + ["mos"] * 4 + ["res"]
    assert netlist.pad_nets(flat) == {"pad", "xleveldown.padres"}
    rppd = next(d for d in flat.devices if d.kind == "res")
    assert rppd.path == "xleveldown.xsecondprot.xr" and rppd.nets == ("pad", "xleveldown.padres", "iovss")


@pytest.mark.parametrize("cdl", CDLS, ids=lambda p: p.name)
def test_project_cdls_read_whole(cdl):
    others = [p for p in CDLS if p != cdl] + [KIT_NETLIST]
    read = netlist.read(cdl, *others)
    cell = cdl.stem
    flat = netlist.flatten(read, cell, renames={"sub!": "iovss"})
    lines = [n for n, text in netlist.logical_lines(cdl) if not text.lower().startswith((".subckt", ".ends"))]
    assert len(read.subckt(cell).elements) == len(lines)
    assert flat.devices


def test_crenel_rx_pad_nets():
    flat = netlist.flatten(netlist.read(ROOT / "cdl" / "crenel_rx.cdl"), "crenel_rx")
    assert netlist.pad_nets(flat) == {"padp", "padn", "vcm", "gp", "gn"}
    supply = netlist.supply_of(flat)
    assert supply["sub"] == "iovss"
    assert {supply[n] for n in ("nwdp", "nwdn", "nwsp", "nwsn", "nwl", "nbl")} == {"iovdd"}
    assert "tw" not in supply and "nwp" not in supply


# lines and elements

def test_hierarchy_and_continuations():
    read = netlist.read(CASES / "netlist_hier.sp")
    inner = read.subckt("INNER")
    assert inner.ports == ("a", "b", "c") and (inner.start, inner.end) == (2, 8)
    m1, r1 = inner.elements
    assert (m1.line, m1.nets, m1.model, m1.params) == (4, ("a", "b", "c", "c"), "sg13_lv_nmos",
                                                       {"w": "1u", "l": "0.13u"})
    assert (r1.line, r1.nets, r1.model, r1.value) == (6, ("a", "b"), "", "1k")

    flat = netlist.flatten(read, "outer")
    got = {d.path: (d.kind, d.nets) for d in flat.devices}
    assert got == {"x1.m1": ("mos", ("p", "q", "mid", "mid")), "x1.r1": ("r", ("p", "q")),
                   "x2.m1": ("mos", ("mid", "q", "iovss", "iovss")), "x2.r1": ("r", ("mid", "q")),
                   "rt": ("tap", ("iovss", "mid2")), "c1": ("c", ("mid2", "q"))}
    assert ("x2", "c", "iovss") in flat.pins


def test_flatten_with_a_prefix_and_bench_nets():
    read = netlist.read(CASES / "netlist_hier.sp")
    flat = netlist.flatten(read, "inner", nets=("n1", "n2", "n3"), prefix="xdut.")
    assert [d.nets for d in flat.devices] == [("n1", "n2", "n3", "n3"), ("n1", "n2")]
    flat = netlist.flatten(read, "outer", nets=("n1", "n2", "0"), prefix="xdut.")
    assert {d.path: d.nets for d in flat.devices}["x1.m1"] == ("n1", "n2", "xdut.mid", "xdut.mid")


def test_deck_title_control_block_and_sources():
    read = netlist.read(CASES / "netlist_deck.sp", title=True)
    assert [e.name for e in read.elements] == ["V1", "xdut", "Rload"]
    assert read.elements[1].nets == ("in", "out", "vdd", "0") and read.elements[1].model == "buffer"
    assert (read.elements[2].nets, read.elements[2].value) == (("out", "0"), "{rload}")


@pytest.mark.parametrize("case, line, message", [
    ("netlist_garbled", 3, "'l=' is not a parameter"),
    ("netlist_no_ends", 4, ".subckt inside first, which has no .ends"),
    ("netlist_no_ends_eof", 2, "open has no .ends"),
])
def test_bad_files_fail_naming_file_and_line(case, line, message):
    with pytest.raises(InputError, match=message) as err:
        netlist.read(CASES / f"{case}.sp")
    assert (Path(err.value.path).name, err.value.line) == (f"{case}.sp", line)


def test_unknown_subcircuit_fails_naming_the_line():
    read = netlist.read(CASES / "netlist_unknown.sp")
    with pytest.raises(InputError, match="no subcircuit or kit device nothere") as err:
        netlist.flatten(read, "caller")
    assert (Path(err.value.path).name, err.value.line) == ("netlist_unknown.sp", 3)


def test_reached_in_file_order_with_what_is_lacking(tmp_path):
    first = tmp_path / "first.sp"
    first.write_text("* case\n.subckt leaf a b\nD1 a b dantenna\nR1 a b 1k\n.ends\n"
                     ".subckt top a b\nX2 a b mid\nX1 a b leaf\nM1 a b a b unknown_mos\n.ends\n")
    second = tmp_path / "second.sp"
    second.write_text("* case\n.subckt mid a b\nX1 a b leaf\nX2 a b elsewhere\n.ends\n")
    subs, lacking = netlist.reached(netlist.read(second, first), ["top"])
    assert [sub.name for sub in subs] == ["mid", "leaf", "top"]
    assert sorted((sub.name, element.name, element.model) for sub, element in lacking) == [
        ("mid", "X2", "elsewhere"), ("top", "M1", "unknown_mos")]


def test_reached_from_a_cell_the_netlist_lacks_fails():
    with pytest.raises(InputError, match="no subcircuit absent"):
        netlist.reached(netlist.read(CASES / "netlist_hier.sp"), ["absent"])


@pytest.mark.parametrize("text, message", [
    ("+ R1 a b 1k\n", "a continuation line with no line before it"),
    (".subckt a x\nR1 x 0 1k\n.ends b\n", ".ends b closes a"),
    (".ends\n", ".ends with no .subckt"),
    (".subckt\n", ".subckt with no name"),
    (".subckt a x\nR1 x 0 rppd w=1u w=2u\n.ends\n", "w is given twice"),
    (".subckt a x\nR1 x\n.ends\n", "no nets and model or value"),
    (".subckt a x\n.param k=1\n.ends\n", "not handled inside a subcircuit"),
])
def test_garbled_text_fails(tmp_path, text, message):
    path = tmp_path / "case.sp"
    path.write_text(f"* case\n{text}")
    with pytest.raises(InputError, match=message):
        netlist.read(path)


def test_text_that_is_not_utf8_fails(tmp_path):
    path = tmp_path / "case.sp"
    path.write_bytes(b"* case\n\xff\xfe\x00\xd8\n")
    with pytest.raises(InputError, match="cannot read"):
        netlist.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(InputError, match="no such file"):
        netlist.read(tmp_path / "nothing.sp")


@pytest.mark.parametrize("text, message", [
    ("X1 a b a\n", "X1 calls a, which holds it"),
    ("X1 a a2\n", "1 nets, but a2 has 2 ports"),
    ("X1 a b a2 k=1\n", "parameters on a subcircuit instance are not handled"),
    ("M1 a b a sg13_lv_nmos\n", "sg13_lv_nmos takes 4 nets, not 3"),
    ("R1 a b c 1k\n", "takes 2 nets, not 3"),
    ("V1 a 0 1\n", "a V element is not handled"),
    ("M1 a b a a nch\n", "no subcircuit or kit device nch"),
])
def test_flatten_rejects(tmp_path, text, message):
    path = tmp_path / "case.sp"
    path.write_text(f"* case\n.subckt a2 x y\nR9 x y 1\n.ends\n.subckt a a b\n{text}.ends\n")
    with pytest.raises(InputError, match=message) as err:
        netlist.flatten(netlist.read(path), "a")
    assert err.value.line == 6


# the pad-net rule

def test_pad_nets_pass_resistors_diodes_and_ties_and_stop_at_supplies():
    flat = netlist.flatten(netlist.read(CASES / "netlist_pads.sp"), "pads")
    assert netlist.pad_nets(flat) == {"pad", "g", "far", "well"}
    assert netlist.supply_of(flat) == {"iovdd": "iovdd", "iovss": "iovss", "vdd": "vdd", "vss": "vss",
                                       "sub": "iovss", "nw": "iovdd"}


def test_pad_nets_from_given_pads_and_extracted_names():
    flat = netlist.flatten(netlist.read(CASES / "netlist_pads.sp"), "pads")
    assert netlist.pad_nets(flat, ["g"]) == {"pad", "g", "far", "well"}
    assert netlist.pad_nets(flat, ["iovss"]) == set()
    assert netlist.is_supply("iovss__label1xt25") and netlist.is_supply("0")
    assert not netlist.is_supply("xdut.iovss") and not netlist.is_supply("padiovss")


def test_the_first_of_two_subcircuits_with_one_name_is_kept(tmp_path):
    # ngspice 45: "redefinition of .subckt r2, ignored"
    path = tmp_path / "case.sp"
    path.write_text("* case\n.subckt r2 a b\nR1 a b 1k\n.ends\n.subckt R2 a b\nR1 a b 2k\n.ends\n")
    assert netlist.read(path).subckt("r2").elements[0].value == "1k"
