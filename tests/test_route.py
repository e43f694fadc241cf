"""`crenel route-test`: the ring cells routed among the kit's pads, the planted buried pins, and the log readers."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from crenel import route
from crenel.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
NETS = ["north_crenel_term100_inp", "north_crenel_term100_inn", "north_crenel_ibias_en"]


# Planted case
#
# Deliberate test bug: each core-side pin of each ring cell is buried under the
# cell's own OBS.  Its Metal3 stub is dropped and its Metal2 shape ends 1 um
# below the top of the Metal3 OBS.  The route test must fail on it.

def bury(path: Path) -> str:
    """The text of a ring cell LEF with its core-side pins moved under the Metal3 OBS."""
    core = {(cell.name, pin.name) for cell in route.read_cells(path) for pin in cell.pins}
    lines = path.read_text().splitlines()
    top = _obs_top(lines, "Metal3") - 1.0
    out, macro, pin, body = [], None, None, []
    for line in lines:
        words = line.replace(";", " ").split()
        if pin is None:
            if words[:1] == ["MACRO"]:
                macro = words[1]
            if words[:1] == ["PIN"] and (macro, words[1]) in core:
                pin, body = words[1], [line]
            else:
                out.append(line)
            continue
        body.append(line)
        if words == ["END", pin]:
            out += _bury_pin(body, top)
            pin = None
    return "\n".join(out) + "\n"


def _bury_pin(body: list[str], top: float) -> list[str]:
    out, layer, layer_line = [], None, None
    for line in body:
        words = line.replace(";", " ").split()
        if words[:1] == ["LAYER"]:
            layer, layer_line = words[1], line
        elif words[:1] == ["RECT"]:
            if layer != "Metal2":
                continue
            x0, y0, x1, y1 = (float(w) for w in words[1:5])
            y1 = min(y1, top)
            y0 = min(y0, y1 - 1.0)
            if layer_line is not None:
                out.append(layer_line)
                layer_line = None
            out.append(re.sub(r"RECT .*;", f"RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;", line))
        else:
            out.append(line)
    return out


def _obs_top(lines: list[str], layer: str) -> float:
    in_obs, on, tops = False, None, []
    for line in lines:
        words = line.replace(";", " ").split()
        if words[:1] == ["OBS"]:
            in_obs = True
        elif in_obs and words[:1] == ["END"]:
            in_obs = False
        elif in_obs and words[:1] == ["LAYER"]:
            on = words[1]
        elif in_obs and on == layer and words[:1] == ["RECT"]:
            tops.append(max(float(words[2]), float(words[4])))
    assert tops, f"no {layer} OBS"
    return min(tops)


# Routing runs

def buried_copy(folder: Path) -> Path:
    folder.mkdir()
    for path in sorted((ROOT / "lef").glob("*.lef")):
        (folder / path.name).write_text(bury(path))
    return folder


def test_committed_lefs_route_clean(tmp_path):
    out = route.route(ROOT / "lef", tmp_path / "run")
    assert out.reasons == []
    assert out.log.ended and out.drc == 0 and out.code == 0
    ring = [net for net in out.nets if "_crenel_" in net]
    assert ring and all(out.log.nets[net] == (2, 2) for net in ring)
    assert {"global_route", "detailed_route"} <= out.log.times.keys()


def test_buried_pins_fail_on_access(tmp_path):
    out = route.route(buried_copy(tmp_path / "lef"), tmp_path / "run")
    assert out.reasons
    assert out.log.access or route.unrouted(out.log)
    assert all(re.match(r"DRT-0073 No access point for \w+_crenel_\w+/\w+ ", line) for line in out.log.access)
    assert all("_crenel_" in net for net in route.unrouted(out.log))


def test_bury_moves_every_core_pin_under_the_obs():
    for path in sorted((ROOT / "lef").glob("*.lef")):
        cells = route.read_cells(path)
        buried = bury(path)
        for cell in cells:
            for pin in cell.pins:
                block = buried.split(f"  PIN {pin.name}\n", 1)[1].split(f"  END {pin.name}\n", 1)[0]
                layers = re.findall(r"LAYER (\S+) ;", block)
                tops = [float(m) for m in re.findall(r"RECT \S+ \S+ \S+ (\S+) ;", block)]
                assert layers == ["Metal2"] and tops and max(tops) <= 177.0, (path.name, pin.name)


# Inputs

def test_missing_lef_folder_names_it(tmp_path):
    empty = tmp_path / "nolef"
    empty.mkdir()
    with pytest.raises(InputError, match="nolef: no LEF files"):
        route.route(empty, tmp_path / "run")


def test_missing_kit_lef_names_it(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(InputError, match=r"nokit/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef: no such file"):
        route.route(ROOT / "lef", tmp_path / "run")


def test_missing_openroad_fails(tmp_path, monkeypatch, capsys):
    from crenel import cli
    monkeypatch.setenv("PATH", str(tmp_path))
    assert cli.main(["route-test", "--run", str(tmp_path / "run")]) == 2
    assert "openroad: not found on PATH" in capsys.readouterr().err


def test_missing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(InputError, match="FLOW_HOME is not set"):
        route.route(ROOT / "lef", tmp_path / "run")


def test_ring_cells_pins_and_directions():
    cells = {c.name: c for path in sorted((ROOT / "lef").glob("*.lef")) for c in route.read_cells(path)}
    assert {p.name: p.direction for p in cells["crenel_term100"].pins} == {"inp": "INOUT", "inn": "INOUT", "vcm": "INOUT"}
    assert {p.name: p.direction for p in cells["crenel_ibias"].pins} == {
        "ib_rx": "OUTPUT", "ib_tx": "OUTPUT", "ib_core": "OUTPUT", "en": "INPUT"}


def test_case_pins():
    (cell,) = route.read_cells(CASES / "route_lef_pins.lef")
    assert cell.name == "case_pins" and (cell.width, cell.height) == (4.0, 180.0)
    assert cell.pins == (route.Pin("o", "OUTPUT"), route.Pin("i", "INPUT"))


def test_kit_pads_give_their_core_pin_only():
    kit = {c.name: c for c in route.read_cells(route.default_lef(), route.KIT_PADS)}
    assert kit["sg13g2_IOPadIn"].pins == (route.Pin("p2c", "OUTPUT"),)
    assert kit["sg13g2_IOPadOut4mA"].pins == (route.Pin("c2p", "INPUT"),)


def test_garbled_lef_fails_at_its_line():
    with pytest.raises(InputError, match=r"route_lef_garbled.lef:36: expected 4 numbers"):
        route.read_cells(CASES / "route_lef_garbled.lef")


def test_missing_lef_fails():
    with pytest.raises(InputError, match="nokit.lef: no such file"):
        route.read_cells(CASES / "nokit.lef")


def test_netlist_directions():
    (cell,) = route.read_cells(CASES / "route_lef_pins.lef")
    text, nets, core = route.netlist([("north", [cell])])
    assert nets == ["north_case_pins_o", "north_case_pins_i"]
    assert "sg13g2_buf_1 core_north_case_pins_o (.A(north_case_pins_o));" in text
    assert "sg13g2_buf_1 core_north_case_pins_i (.X(north_case_pins_i));" in text
    assert "case_pins north_case_pins (.o(north_case_pins_o), .i(north_case_pins_i));" in text
    assert core == ["core_north_case_pins_o", "core_north_case_pins_i"]


# Log and report readers

def read(name: str) -> route.Log:
    return route.parse_log(CASES / name, NETS)


def test_clean_log_passes():
    log = read("route_log_ok.txt")
    assert log.ended and log.times == {"global_route": 0.133, "detailed_route": 8.002}
    assert route.failures(log, 0, 0) == []


def test_unrouted_nets_counted():
    log = read("route_log_unrouted.txt")
    reasons = route.failures(log, 0, 0)
    assert reasons == ["2 unrouted nets, first: north_crenel_term100_inn"]


def test_pin_access_counted():
    log = read("route_log_access.txt")
    assert len(log.access) == 3 and not log.ended
    reasons = route.failures(log, 1, None)
    assert reasons[:2] == ["openroad exited 1",
                           "3 pin-access errors, first: DRT-0073 No access point for north_crenel_ibias/en (crenel_ibias)."]
    assert "the global router left congestion" in reasons
    assert "no DRC report from the detailed router" in reasons


def test_congestion_fails():
    assert route.failures(read("route_log_congestion.txt"), 0, 0) == ["the global router left congestion"]


def test_tool_error_fails():
    log = read("route_log_error.txt")
    assert route.failures(log, 1, None) == [
        "openroad exited 1", "1 errors, first: PAD-0001 Unable to find row: IO_NORTH",
        "the script stopped at route.tcl line 22: PAD-0001", "no DRC report from the detailed router"]


def test_truncated_log_fails():
    log = read("route_log_truncated.txt")
    assert not log.ended
    assert route.failures(log, 0, 0) == ["the log stops before 'route-test end'"]


@pytest.mark.parametrize("name, message", [
    ("route_log_garbled.txt", r"route_log_garbled.txt:10: unreadable line"),
    ("route_log_time_garbled.txt", r"route_log_time_garbled.txt:7: unreadable line"),
    ("route_log_net_missing.txt", r"no line for net north_crenel_term100_inn"),
    ("route_log_reached_over.txt", r"route_log_reached_over.txt:9: net north_crenel_term100_inn reaches more pins"),
    ("route_log_net_twice.txt", r"route_log_net_twice.txt:9: net north_crenel_term100_inp is given twice"),
    ("nokit.txt", r"nokit.txt: no such file"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(InputError, match=message):
        read(name)


def test_drc_report_counts():
    # route_drc_four.rpt is the detailed router's report from a run of this block with
    # three core cells stacked on one spot and the router stopped after two iterations.
    assert route.count_drc(CASES / "route_drc_four.rpt") == 4
    assert route.count_drc(CASES / "route_drc_empty.rpt") == 0
    assert route.failures(read("route_log_ok.txt"), 0, 4) == ["4 violations left by the detailed router"]


@pytest.mark.parametrize("name, message", [
    ("route_drc_garbled.rpt", r"route_drc_garbled.rpt:9: unreadable line"),
    ("route_drc_no_bbox.rpt", r"route_drc_no_bbox.rpt: last violation has no bbox line"),
    ("nokit.rpt", r"nokit.rpt: no such file"),
])
def test_bad_drc_report_fails(name, message):
    with pytest.raises(InputError, match=message):
        route.count_drc(CASES / name)
