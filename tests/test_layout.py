"""Layout emitter and build errors."""

import dataclasses
import hashlib
import os
import pathlib
import stat
import subprocess
import sys

import pytest

from scant import build, cells
from scant import template as t
from scant.layout import magic
from scant.layout.form import Device, GateContact, Layout, LayoutError, Strip, Wire

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
COMMITTED = ["lef", "verilog", "cells/spice", "cells/sizes"]


def inverter(n=420, p=840):
    return cells.CELLS["CLKINV_1"].layout("CLKINV_1", cells.devices("CLKINV_1", {"MN": (1, n), "MP": (1, p)}))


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
    with pytest.raises(LayoutError, match=rf"CLKINV_1: device M{kind.upper()} has fingers of .* outside the template's {kind}-finger limits"):
        magic.check(cell)


@pytest.mark.parametrize("n, p", [(t.N_MIN, t.P_MIN), (t.N_MAX, t.P_MAX)])
def test_fingers_at_the_limits_are_drawn(n, p):
    magic.check(inverter(n, p))


def test_fingers_must_match_the_strips():
    cell = inverter()
    cell.devices[0] = dataclasses.replace(cell.devices[0], fingers=2)
    with pytest.raises(LayoutError, match="MN has 2 fingers and the strips place 1"):
        magic.check(cell)


def test_strip_of_unequal_widths_is_refused():
    # a width step along a shared diffusion needs more than one gate pitch (poly.7 with poly.4)
    cell = Layout("STEP", 4, ["A", "B", "Y"], [Device("MA", "n", "Y", "A", "VGND", 1, 420), Device("MB", "n", "VGND", "B", "Y", 1, 450)],
                  strips=[Strip("n", 1, ("VGND", "Y", "VGND"), ("MA", "MB"))])
    with pytest.raises(LayoutError, match="STEP: the n strip at column 1 joins fingers of unequal widths"):
        magic.check(cell)


def test_strip_with_a_wrong_net_is_refused():
    cell = inverter()
    cell.strips[0] = Strip("n", 1, ("VGND", "A"), ("MN",))
    with pytest.raises(LayoutError, match="MN joins VGND and Y"):
        magic.check(cell)


def test_diffusion_past_the_side_is_refused():
    cell = inverter()
    cell.strips[0] = Strip("n", 0, ("VGND", "Y"), ("MN",))
    with pytest.raises(LayoutError, match="diffusion must stay 135 nm inside"):
        magic.check(cell)


def test_gate_contact_on_a_missing_or_other_gate_is_refused():
    cell = inverter()
    cell.contacts[0] = GateContact(2, "A")
    with pytest.raises(LayoutError, match="gate contact of A on site 2 joins the n row, whose gate there is missing"):
        magic.check(cell)
    cell.contacts[0] = GateContact(1, "Y")
    with pytest.raises(LayoutError, match="whose gate there is A"):
        magic.check(cell)


def test_pin_off_the_grid_is_refused():
    cell = inverter()
    cell.pins["A"] = (690, 700)
    with pytest.raises(LayoutError, match="pin A at .* is not a pin point"):
        magic.check(cell)


def test_pin_off_its_net_is_refused():
    cell = inverter()
    cell.pins["A"] = (1150, 850)
    with pytest.raises(LayoutError, match=r"pin A at \(1150, 850\): no li1 of net A holds"):
        magic.check(cell)


def test_pin_whose_li1_misses_the_access_square_by_5_nm_is_refused():
    cell = inverter()
    cell.wires[1] = Wire("li", (1070, 415, 1235, 1625), "Y")
    with pytest.raises(LayoutError, match=r"pin Y at \(1150, 850\): no li1 of net Y holds the router's mcon square \(1065, 765, 1235, 935\)"):
        magic.check(cell)


def test_wire_on_an_unknown_layer_is_refused():
    cell = inverter()
    cell.wires.append(Wire("nokit", (0, 0, 170, 170), "Y"))
    with pytest.raises(LayoutError, match="on 'nokit'"):
        magic.check(cell)


def test_wire_off_the_grid_is_refused():
    cell = inverter()
    cell.wires.append(Wire("li", (833, 415, 1235, 585), "Y"))
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        magic.check(cell)


# shapes

def test_shapes_stay_on_the_grid_and_inside_the_row():
    for name, module in cells.CELLS.items():
        cell = module.layout(name, cells.devices(name, cells.read_sizes(name)))
        for layer, box, _ in magic.shapes(cell):
            assert all(value % t.GRID == 0 for value in box), (name, layer, box)
            if layer not in ("nwell", "m1", "li", "mcon"):
                assert 0 <= box[0] and box[2] <= cell.width and 0 <= box[1] and box[3] <= t.ROW, (name, layer, box)


def test_no_two_nets_touch_on_li1():
    for name, module in cells.CELLS.items():
        cell = module.layout(name, cells.devices(name, cells.read_sizes(name)))
        # contacts and mcon carry li1 too
        li = [(box, net) for layer, box, net in magic.shapes(cell) if layer in ("li", "mcon", "pc", "ndc", "pdc", "nsc", "psc")]
        for box, net in li:
            for other, other_net in li:
                if net != other_net:
                    assert box[2] < other[0] or other[2] < box[0] or box[3] < other[1] or other[3] < box[1], (name, net, box, other_net, other)


def test_implants_meet_at_the_template_boundary():
    hints = magic.implants(inverter())
    assert hints["NSDM"] == [(0, 0, 1380, t.IMPLANT)] and hints["PSDM"] == [(0, t.IMPLANT, 1380, t.ROW)]


def test_tap_implant_bands_and_necks_are_a_full_width():
    tap = cells.CELLS["TAP"].layout("TAP", [])
    hints = magic.implants(tap)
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
    with pytest.raises(LayoutError, match="CLKINV_1: Magic failed: exit code 3"):
        magic.run(inverter(), tmp_path, magic=fake_magic(tmp_path, "exit 3"))


def test_magic_that_writes_nothing_is_an_error(tmp_path):
    with pytest.raises(LayoutError, match="CLKINV_1: Magic wrote no CLKINV_1.mag"):
        magic.run(inverter(), tmp_path, magic=fake_magic(tmp_path, "echo SCANT-DONE"))


def test_an_error_inside_magic_names_the_cause(tmp_path, monkeypatch):
    plain = magic.script
    monkeypatch.setattr(magic, "script", lambda *args: plain(*args) + "paint nokit_layer_that_fails\nnokit_command\n")
    with pytest.raises(LayoutError, match="CLKINV_1: Magic failed: SCANT-ERROR: .*nokit_command"):
        magic.run(inverter(), tmp_path)


def test_build_writes_views_under_build_only(tmp_path):
    before = snapshot()
    done = run_build(tmp_path, "CLKINV_1")
    assert done.returncode == 0, done.stderr
    views = tmp_path / "build" / "views"
    for path in (views / "lef/CLKINV_1.lef", views / "lef/unit7t.lef", views / "spice/CLKINV_1.spice", views / "verilog/CLKINV_1.v",
                 tmp_path / "build/mag/CLKINV_1.mag"):
        assert path.is_file(), path
    lef = (views / "lef/CLKINV_1.lef").read_text()
    assert "SIZE 1.380 BY 2.380 ;" in lef and "SITE unit7t ;" in lef
    assert "string MASKHINTS_NSDM 0 0 276 231" in (tmp_path / "build/mag/CLKINV_1.mag").read_text()
    assert snapshot() == before


@pytest.mark.parametrize("kind, shift", [("p", -5), ("n", -5)])
def test_tap_just_past_its_implant_band_is_refused(kind, shift):
    tap = cells.CELLS["TAP"].layout("TAP", [])
    tap.taps = [dataclasses.replace(one, box=(one.box[0], one.box[1] + shift, one.box[2], one.box[3] + shift)) if one.kind == kind else one
                for one in tap.taps]
    with pytest.raises(LayoutError, match=f"TAP: the {kind} tap .* leaves"):
        magic.check(tap)


def test_tap_at_its_limits_is_drawn():
    magic.check(cells.CELLS["TAP"].layout("TAP", []))
