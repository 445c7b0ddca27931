"""Layout checks, placed cells, the template's pitches and build errors."""

import dataclasses
import hashlib
import os
import pathlib
import re
import stat
import subprocess
import sys
import time

import pytest

import drawn_cells
from scant import build, cells
from scant import template as t
from scant.layout import geometry, magic
from scant.layout.form import Device, GateContact, Layout, LayoutError, Strip, Wire

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
COMMITTED = ["lef", "lib", "verilog", "cells/spice", "cells/sizes"]


# fixtures of the checks

# These layouts are written out in full so that each check meets known numbers. The cells
# themselves are placed and routed, and their tests take them from cells.draw.

def inverter(n=420, p=710, p_fingers=2):
    """One N and one or two P fingers packed from x = 0.26 um, Y crossing the band on li1 at its column."""
    devices = [Device("MN", "n", "Y", "A", "VGND", 1, n), Device("MP", "p", "Y", "A", "VPWR", p_fingers, p)]
    n_strip = Strip.packed("n", 260, ("VGND", "Y"), ("MN",))
    p_strip = Strip.packed("p", 260, ("VPWR", "Y", "VPWR")[:p_fingers + 1], ("MP",) * p_fingers)
    gates = (("n", 470),) + tuple(("p", p_strip.gate_x(index)) for index in range(p_fingers))
    crossing = geometry.column(680, t.RULE["li.1"], geometry.contact_li("n", n)[0], geometry.contact_li("p", p)[1])
    return Layout("INV", 3, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], devices, strips=[n_strip, p_strip],
                  contacts=[GateContact(t.PAD_SIDE, "A", gates)],
                  wires=[Wire("li", crossing, "Y"), Wire("li", (145, 765, 405, 935), "A"), Wire("li", (595, 1445, 775, 1615), "Y")],
                  pins={"A": (230, 850), "Y": (690, 1530)}, outputs=("Y",))


def tie(step=0):
    """HI's gate on the N row and LO's on the P row both reach the band. A step moves the P strip left, towards HI's gate."""
    devices = [Device("MN", "n", "LO", "HI", "VGND", 1, 420), Device("MP", "p", "HI", "LO", "VPWR", 1, 420)]
    strips = [Strip.packed("n", 260, ("VGND", "LO"), ("MN",)), Strip.packed("p", 620 - step, ("HI", "VPWR"), ("MP",))]
    contacts = [GateContact(320, "HI", (("n", 470),)), GateContact(890, "LO", (("p", 830 - step),))]
    wires = [Wire("li", (235, 765, 405, 1465), "HI"), Wire("li", (235, 1295, 705, 1465), "HI"),
             Wire("li", (535, 1295, 705, 1965), "HI"), Wire("li", (145, 1105, 405, 1275), "HI"),
             Wire("li", (595, 415, 975, 935), "LO")]
    return Layout("TIE", 3, ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"], devices, strips=strips, contacts=contacts,
                  wires=wires, pins={"HI": (230, 1190), "LO": (690, 850)}, outputs=("HI", "LO"))


def drawn(name):
    """The cell as cells.draw gives it from its committed sizes, drawn once a run."""
    return drawn_cells.drawn(name)[0]


def snapshot():
    return {path: hashlib.sha256(path.read_bytes()).hexdigest()
            for folder in COMMITTED for path in sorted((ROOT / folder).glob("*")) if path.is_file()}


def fake_magic(tmp_path, body):
    (tmp_path / "bin").mkdir()
    path = tmp_path / "bin" / "magic"
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


# the template's limits

@pytest.mark.parametrize("kind, width", [("n", t.N_MIN - 10), ("n", t.N_MAX + 5), ("p", t.P_MIN - 10), ("p", t.P_MAX + 5)])
def test_finger_just_outside_a_limit_is_refused(kind, width):
    cell = inverter(n=width) if kind == "n" else inverter(p=width)
    with pytest.raises(LayoutError, match=rf"INV: device M{kind.upper()} has fingers of .* outside the template's {kind}-finger limits"):
        geometry.check(cell)


@pytest.mark.parametrize("n, p, p_fingers", [(t.N_MIN, t.P_MIN, 1), (t.N_MAX, t.P_MAX, 2), (420, 840, 1)])
def test_fingers_at_the_limits_and_the_bootstrap_sizes_pass_the_checks(n, p, p_fingers):
    geometry.check(inverter(n, p, p_fingers))


# the placed cells

def test_clkinv_1_takes_two_p_fingers_in_three_sites():
    cell = drawn("CLKINV_1")
    assert cell.sites == 3 and cell.width == 1380
    assert [strip.gates for strip in cell.strips if strip.kind == "p"] == [("MP", "MP")]
    geometry.check(cell)


def test_tiehl_takes_three_sites():
    cell = drawn("TIEHL")
    assert cell.sites == 3
    geometry.check(cell)


def test_clkinv_1_with_three_p_fingers_is_drawn():
    start = time.monotonic()
    cell, record = cells.draw("CLKINV_1", cells.devices("CLKINV_1", {"MN": (1, 420), "MP": (3, 710)}))
    print(f"CLKINV_1 with three P fingers: {cell.sites} sites in {time.monotonic() - start:.1f} s")
    print(record.report("the test's sizes"))
    assert sum(strip.gates.count("MP") for strip in cell.strips) == 3
    geometry.check(cell)


# area

def test_area_of_a_cell_of_sites():
    assert cells.area("TAP") == pytest.approx(cells.CELLS["TAP"].SITES * 0.46 * 2.38)


def test_area_of_a_placed_cell_is_read_from_its_lef(tmp_path):
    lef = tmp_path / "CLKINV_1.lef"
    lef.write_text("MACRO CLKINV_1\n  CLASS CORE ;\n  SIZE 1.380 BY 2.380 ;\nEND CLKINV_1\n")
    assert cells.area("CLKINV_1", lef) == pytest.approx(3.2844)


@pytest.mark.parametrize("text, says", [
    ("MACRO CLKINV_1\n  CLASS CORE ;\nEND CLKINV_1\n", "has no SIZE line"),
    (None, "no LEF at"),
    ("MACRO CLKINV_1\n  SIZE 1.400 BY 2.380 ;\nEND CLKINV_1\n", "gives SIZE 1.400 BY 2.380, not whole sites of the row"),
])
def test_area_from_a_bad_or_missing_lef_names_the_cell(tmp_path, text, says):
    lef = tmp_path / "CLKINV_1.lef"
    if text is not None:
        lef.write_text(text)
    with pytest.raises(LayoutError, match=f"CLKINV_1: .*{says}"):
        cells.area("CLKINV_1", lef)


def test_fingers_must_match_the_strips():
    cell = inverter()
    cell.devices[0] = dataclasses.replace(cell.devices[0], fingers=2)
    with pytest.raises(LayoutError, match="MN has 2 fingers and the strips place 1"):
        geometry.check(cell)


def test_strip_of_unequal_widths_is_refused():
    # a width step along a shared diffusion needs more than one gate pitch (poly.7 with poly.4)
    cell = Layout("STEP", 4, ["A", "B", "Y"], [Device("MA", "n", "Y", "A", "VGND", 1, 420), Device("MB", "n", "VGND", "B", "Y", 1, 450)],
                  strips=[Strip.packed("n", 260, ("VGND", "Y", "VGND"), ("MA", "MB"))])
    with pytest.raises(LayoutError, match="STEP: the n strip at x = 0.26 um joins fingers of unequal widths"):
        geometry.check(cell)


def test_strip_with_a_wrong_net_is_refused():
    cell = inverter()
    cell.strips[0] = Strip.packed("n", 260, ("VGND", "A"), ("MN",))
    with pytest.raises(LayoutError, match="MN joins VGND and Y"):
        geometry.check(cell)


def test_strip_with_a_bare_end_is_refused():
    cell = inverter()
    cell.strips[0] = dataclasses.replace(cell.strips[0], bare=(1,))
    with pytest.raises(LayoutError, match="leaves an end without a contact"):
        geometry.check(cell)


def test_strip_with_columns_out_of_order_is_refused():
    cell = inverter()
    cell.strips[0] = dataclasses.replace(cell.strips[0], x=(680, 470, 260))
    with pytest.raises(LayoutError, match=r"has columns out of order: \(680, 470, 260\)"):
        geometry.check(cell)


def test_strip_with_a_missing_column_is_refused():
    cell = inverter()
    cell.strips[0] = dataclasses.replace(cell.strips[0], x=(260, 470))
    with pytest.raises(LayoutError, match="has 2 column positions for 3 columns"):
        geometry.check(cell)


def test_gate_contact_on_a_missing_or_other_gate_is_refused():
    cell = inverter()
    pad = cell.contacts[0]
    cell.contacts[0] = dataclasses.replace(pad, gates=pad.gates + (("n", 890),))
    with pytest.raises(LayoutError, match="gate contact of A at x = 0.32 um joins the n row at x = 0.89 um, whose gate there is missing"):
        geometry.check(cell)
    cell.contacts[0] = dataclasses.replace(pad, net="Y")
    with pytest.raises(LayoutError, match="whose gate there is A"):
        geometry.check(cell)


def test_gate_that_joins_no_contact_is_refused():
    cell = inverter()
    pad = cell.contacts[0]
    cell.contacts[0] = dataclasses.replace(pad, gates=pad.gates[:-1])
    with pytest.raises(LayoutError, match="the p gate of A at x = 0.89 um joins no gate contact"):
        geometry.check(cell)


def test_pin_off_the_grid_is_refused():
    cell = inverter()
    cell.pins["A"] = (230, 700)
    with pytest.raises(LayoutError, match="pin A at .* is not a pin point"):
        geometry.check(cell)


def test_pin_off_its_net_is_refused():
    cell = inverter()
    cell.pins["A"] = (690, 1530)
    with pytest.raises(LayoutError, match=r"pin A at \(690, 1530\): no li1 of net A holds"):
        geometry.check(cell)


def test_pin_whose_stub_misses_the_access_square_by_5_nm_is_refused():
    cell = inverter()
    stub = cell.wires[2]
    assert stub.net == "Y" and stub.box == (595, 1445, 775, 1615)
    cell.wires[2] = Wire("li", (595, 1445, 770, 1615), "Y")
    with pytest.raises(LayoutError, match=r"pin Y at \(690, 1530\): no li1 of net Y holds the router's mcon square \(605, 1445, 775, 1615\)"):
        geometry.check(cell)


def test_wire_on_an_unknown_layer_is_refused():
    cell = inverter()
    cell.wires.append(Wire("nokit", (0, 0, 170, 170), "Y"))
    with pytest.raises(LayoutError, match="on 'nokit'"):
        geometry.check(cell)


def test_wire_off_the_grid_is_refused():
    cell = inverter()
    cell.wires.append(Wire("li", (833, 415, 1235, 585), "Y"))
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        geometry.check(cell)


# each pitch of the template, at its least and one grid step closer

def stack(second_gate=830):
    """Two N gates either side of an uncontacted node, each with its own pad."""
    devices = [Device("MA", "n", "m", "A", "VGND", 1, 420), Device("MB", "n", "Y", "B", "m", 1, 420)]
    strip = Strip("n", ("VGND", "m", "Y"), ("MA", "MB"), (260, 470, 650, second_gate, second_gate + 210), bare=(1,))
    contacts = [GateContact(320, "A", (("n", 470),)), GateContact(second_gate + 60, "B", (("n", second_gate),))]
    return Layout("STACK", 3, ["A", "B", "Y"], devices, strips=[strip], contacts=contacts)


def islands(second=1200):
    """One N device in two fingers on islands of their own."""
    devices = [Device("MA", "n", "Y", "A", "VGND", 2, 420)]
    strips = [Strip.packed("n", 260, ("VGND", "Y"), ("MA",)), Strip.packed("n", second, ("Y", "VGND"), ("MA",))]
    return Layout("ISLANDS", 5, ["A", "Y"], devices, strips=strips, contacts=[GateContact(470, "A", (("n", 470), ("n", second + 210)))])


def pads(a=470, b=950):
    """Two P gates of different nets on one strip, each with its own pad."""
    devices = [Device("MA", "p", "Y", "A", "VPWR", 1, 420), Device("MB", "p", "VPWR", "B", "Y", 1, 420)]
    strip = Strip.packed("p", 260, ("VPWR", "Y", "VPWR"), ("MA", "MB"))
    return Layout("PADS", 3, ["A", "B", "Y"], devices, strips=[strip],
                  contacts=[GateContact(a, "A", (("p", 470),)), GateContact(b, "B", (("p", 890),))])


def edge_crossing(first=300):
    """Y on the first contact column of both rows, crossing the band on li1 at the left side."""
    devices = [Device("MN", "n", "Y", "A", "VGND", 1, 420), Device("MP", "p", "Y", "A", "VPWR", 1, 420)]
    strips = [Strip.packed("n", first, ("Y", "VGND"), ("MN",)), Strip.packed("p", first, ("Y", "VPWR"), ("MP",))]
    gate = first + t.CONTACT_TO_GATE
    crossing = (t.LI_SIDE, geometry.contact_li("n", 420)[0], t.LI_SIDE + t.RULE["li.1"], geometry.contact_li("p", 420)[1])
    return Layout("EDGE", 3, ["A", "Y"], devices, strips=strips, contacts=[GateContact(gate, "A", (("n", gate), ("p", gate)))],
                  wires=[Wire("li", crossing, "Y")])


def pad_moved(step):
    cell = inverter()
    cell.contacts = [dataclasses.replace(cell.contacts[0], x=cell.contacts[0].x + step)]
    return cell


def side_wire(x0):
    cell = inverter()
    cell.wires.append(Wire("li", (x0, 765, 255, 935), "A"))
    return cell


PITCHES = {
    # name: (cell at the least pitch, the same one grid step closer, what the refusal says)
    "contacted columns 0.42 um": (lambda: inverter(), lambda: dataclasses.replace(inverter(), strips=[
        Strip("n", ("VGND", "Y"), ("MN",), (260, 465, 680)), inverter().strips[1]]), r"licon\.11a: .* 0\.205 um from the gate of MN"),
    "gates across an uncontacted node 0.36 um": (lambda: stack(830), lambda: stack(825), r"poly\.2: .* uncontacted node m are 0\.355 um apart"),
    "islands 0.52 um": (lambda: islands(1200), lambda: islands(1195), r"difftap\.3: the n islands .* are 0\.515 um apart"),
    "first contact 0.26 um": (lambda: stack(830), lambda: dataclasses.replace(stack(830), strips=[
        dataclasses.replace(stack(830).strips[0], x=(255, 470, 650, 830, 1040))]), r"difftap\.3: the n strip .* end contact keeps 0\.26 um"),
    "first contact 0.30 um at an edge crossing": (lambda: edge_crossing(300), lambda: edge_crossing(295),
                                                  r"li\.3: the li1 wire of Y .* is 0\.165 um from the band pad of A"),
    "pads 0.48 um": (lambda: pads(470, 950), lambda: pads(470, 945), r"poly\.2: .*\(0\.48 um between the centres of a pad and a pad\)"),
    "pad to other poly 0.42 um": (lambda: pads(470, 955), lambda: pads(475, 955),
                                  r"poly\.2: the gate of B .* band pad of A .*\(0\.42 um between the centres of a gate and a pad\)"),
    "N and P gates in the band 0.36 um": (lambda: tie(0), lambda: tie(5),
                                          r"poly\.2: the gate of HI .* gate of LO .*\(0\.36 um between the centres of a gate and a gate\)"),
    "pad to the side 0.32 um": (lambda: pad_moved(0), lambda: pad_moved(-5), r"npc\.2: the band pad's licon of A"),
    "li1 to the side 0.085 um": (lambda: side_wire(85), lambda: side_wire(80), r"li\.3: the li1 wire of A .* closer than 0\.085 um to a side"),
}


@pytest.mark.parametrize("name", list(PITCHES))
def test_each_pitch_is_drawn_at_its_least(name):
    geometry.check(PITCHES[name][0]())


@pytest.mark.parametrize("name", list(PITCHES))
def test_each_pitch_one_grid_step_closer_is_refused_naming_the_rule(name):
    _, closer, says = PITCHES[name]
    with pytest.raises(LayoutError) as error:
        geometry.check(closer())
    print(error.value)
    assert re.search(says, str(error.value)), str(error.value)


def test_box_gap_is_symmetric_and_euclidean():
    a, b = (0, 0, 100, 100), (130, 140, 200, 200)
    assert geometry.gap(a, b) == geometry.gap(b, a) == 50
    assert geometry.gap(a, (100, 0, 200, 100)) == 0
    assert geometry.gap(a, (50, 300, 60, 400)) == geometry.gap((50, 300, 60, 400), a) == 200


# shapes

def test_shapes_stay_on_the_grid_and_inside_the_row():
    for name in cells.CELLS:
        cell = drawn(name)
        for shape in geometry.shapes(cell):
            assert all(value % t.GRID == 0 for value in shape.box), (name, shape)
            if shape.layer not in ("nwell", "m1", "li", "mcon"):
                assert 0 <= shape.box[0] and shape.box[2] <= cell.width and 0 <= shape.box[1] and shape.box[3] <= t.ROW, (name, shape)


def test_no_two_nets_touch_on_li1():
    for name in cells.CELLS:
        cell = drawn(name)
        # contacts and mcon carry li1 too
        li = [shape for shape in geometry.shapes(cell) if shape.layer in ("li", "mcon", "pc", "ndc", "pdc", "nsc", "psc")]
        for one in li:
            for other in li:
                if one.net != other.net:
                    assert geometry.gap(one.box, other.box) > 0, (name, one, other)


def test_pad_strap_joins_every_gate_of_the_contact():
    cell = inverter()
    strap = next(shape for shape in geometry.shapes(cell) if shape.role == "strap")
    assert strap.box == (185, t.BAND_POLY[0], 965, t.BAND_POLY[1]) and strap.net == "A"


def test_implants_meet_at_the_template_boundary():
    hints = geometry.implants(inverter())
    assert hints["NSDM"] == [(0, 0, 1380, t.IMPLANT)] and hints["PSDM"] == [(0, t.IMPLANT, 1380, t.ROW)]


@pytest.mark.parametrize("name", ["FILL_1", "FILL_2"])
def test_filler_has_rails_well_and_the_row_implants_only(name):
    filler = cells.CELLS[name].layout(name, [])
    width = cells.CELLS[name].SITES * t.SITE_WIDTH
    assert {shape.layer for shape in geometry.shapes(filler)} == {"li", "m1", "mcon", "nwell"}
    assert {shape.role for shape in geometry.shapes(filler)} == {"rail", "well"}
    assert geometry.implants(filler) == {"NSDM": [(0, 0, width, t.IMPLANT)], "PSDM": [(0, t.IMPLANT, width, t.ROW)],
                                         "HVTP": [(0, t.HVTP_BOTTOM, width, t.ROW)]}


def test_tap_implant_bands_and_necks_are_a_full_width():
    tap = cells.CELLS["TAP"].layout("TAP", [])
    hints = geometry.implants(tap)
    pieces = sorted(hints["NSDM"] + hints["PSDM"], key=lambda box: box[1])
    assert pieces[0][1] == 0 and pieces[-1][3] == t.ROW
    for box in pieces:
        assert box[3] - box[1] >= t.RULE["nsdm.1"], box
    island = hints["NSDM"][1]
    assert island[1] - t.IMPLANT >= t.RULE["nsdm.1"]


# sizes files

@pytest.mark.parametrize("case, cause", [
    ("sizes_garbled.toml", "not valid TOML"),
    ("sizes_missing_device.toml", "the topology has"),
    ("sizes_fingers_zero.toml", "is not a whole number of at least 1"),
    ("sizes_width_text.toml", "is not a number of um"),
    ("sizes_off_grid.toml", "off the 0.01 um grid"),
])
def test_bad_sizes_file_names_the_cell_and_cause(case, cause):
    with pytest.raises(LayoutError, match=f"CLKINV_1: .*{cause}"):
        cells.read_sizes("CLKINV_1", CASES / case)


def test_missing_sizes_file():
    with pytest.raises(LayoutError, match="CLKINV_1: sizes file .* is missing"):
        cells.read_sizes("CLKINV_1", CASES / "nokit.toml")


# whole builds that fail leave the committed views alone

def run_build(tmp_path, *words, env=None):
    return subprocess.run([sys.executable, "-m", "scant.build", "--build", str(tmp_path / "build"), *words], cwd=ROOT,
                          capture_output=True, text=True, env={**os.environ, **(env or {})}, timeout=300)


@pytest.mark.parametrize("case, says", [("sizes_garbled.toml", "not valid TOML"),
                                         ("sizes_too_wide.toml", "device MP has fingers of 0.87 um, outside the template's p-finger limits 0.42 to 0.865 um")])
def test_build_with_a_bad_sizes_file_stops_and_touches_nothing(tmp_path, case, says):
    before = snapshot()
    sizes = tmp_path / "sizes"
    sizes.mkdir()
    (sizes / "CLKINV_1.toml").write_text((CASES / case).read_text())
    done = run_build(tmp_path, "--sizes", str(sizes), "CLKINV_1")
    print(done.stderr)
    assert done.returncode == 1 and "CLKINV_1: " in done.stderr and says in done.stderr
    assert snapshot() == before


def test_build_without_magic_stops_and_touches_nothing(tmp_path):
    before = snapshot()
    done = run_build(tmp_path, "TIEHL", env={"MAGIC": "nokit-magic"})
    print(done.stderr)
    assert done.returncode == 1 and "TIEHL: Magic (nokit-magic) is not on PATH" in done.stderr
    assert snapshot() == before


def test_magic_that_fails_is_an_error(tmp_path):
    with pytest.raises(LayoutError, match="INV: Magic failed: exit code 3"):
        magic.run(inverter(), tmp_path, magic=fake_magic(tmp_path, "exit 3"))


def test_magic_that_writes_nothing_is_an_error(tmp_path):
    with pytest.raises(LayoutError, match="INV: Magic wrote no INV.mag"):
        magic.run(inverter(), tmp_path, magic=fake_magic(tmp_path, "echo SCANT-DONE"))


def test_an_error_inside_magic_names_the_cause(tmp_path, monkeypatch):
    plain = magic.script
    monkeypatch.setattr(magic, "script", lambda *args: plain(*args) + "paint nokit_layer_that_fails\nnokit_command\n")
    with pytest.raises(LayoutError, match="INV: Magic failed: SCANT-ERROR: .*nokit_command"):
        magic.run(inverter(), tmp_path)


def test_build_writes_views_under_build_only(tmp_path):
    before = snapshot()
    done = run_build(tmp_path, "CLKINV_1")
    assert done.returncode == 0, done.stderr
    views = tmp_path / "build" / "views"
    for path in (views / "lef/CLKINV_1.lef", views / "lef/unit7t.lef", views / "spice/CLKINV_1.spice",
                 tmp_path / "build/mag/CLKINV_1.mag"):
        assert path.is_file(), path
    lef = (views / "lef/CLKINV_1.lef").read_text()
    assert "SIZE 1.380 BY 2.380 ;" in lef and "SITE unit7t ;" in lef
    assert "string MASKHINTS_NSDM 0 0 276 231" in (tmp_path / "build/mag/CLKINV_1.mag").read_text()
    report = (tmp_path / "build/reports/layout/CLKINV_1.txt").read_text()
    print(report)
    assert "cell: CLKINV_1" in report and "width: 3 sites" in report
    assert snapshot() == before


@pytest.mark.parametrize("kind, shift", [("p", -5), ("n", -5)])
def test_tap_just_past_its_implant_band_is_refused(kind, shift):
    tap = cells.CELLS["TAP"].layout("TAP", [])
    tap.taps = [dataclasses.replace(one, box=(one.box[0], one.box[1] + shift, one.box[2], one.box[3] + shift)) if one.kind == kind else one
                for one in tap.taps]
    with pytest.raises(LayoutError, match=f"TAP: the {kind} tap .* leaves"):
        geometry.check(tap)


def test_tap_at_its_limits_is_drawn():
    geometry.check(cells.CELLS["TAP"].layout("TAP", []))
