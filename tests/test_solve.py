"""Solver limits and input checks of the placer and router."""

import dataclasses
import pathlib
import subprocess
import sys

import pytest

import drawn_cells
from scant import cells
from scant.layout import generate, geometry, place, route
from scant.layout.form import Device, LayoutError
from scant.layout.solve import Run, SolveError

ROOT = pathlib.Path(__file__).resolve().parents[1]


def tie():
    return cells.devices("TIEHL", cells.read_sizes("TIEHL")), cells.CELLS["TIEHL"].PORTS


def test_routing_stopped_by_too_small_a_conflict_limit_names_the_cell_and_limit():
    devices, ports = tie()
    with pytest.raises(SolveError) as error:
        generate.generate("TIEHL", devices, ports, conflicts=10)
    print(error.value)
    assert str(error.value).startswith("TIEHL: the ") and "at the conflict limit of 10 (" in str(error.value)
    assert "nothing was written" in str(error.value)


def test_enough_conflicts_gives_optimal_placement_and_routing():
    devices, ports = tie()
    result = generate.generate("TIEHL", devices, ports)
    print("\n".join(result.log))
    runs = [line for line in result.log if ", try 1: " in line]
    print(runs)
    assert [line.split(",")[0] for line in runs] == ["placement width", "placement wire", "routing access", "routing wire"]
    assert all(" OPTIMAL after " in line for line in runs)


def test_unroutable_placements_stop_at_the_placement_limit(monkeypatch):
    devices, ports = tie()
    tried = []

    def refuse(placement, pins, conflicts):
        tried.append(placement.sites)
        return None, [Run("routing wire", 0, 0, "INFEASIBLE", 0, 0, 0, conflicts)]

    monkeypatch.setattr(route, "route", refuse)
    with pytest.raises(SolveError, match=r"TIEHL: no routable placement within the limit of 3 placements"):
        generate.generate("TIEHL", devices, ports, placements=3)
    print(tried)
    # each placement is routed packed and then one site wider
    assert len(tried) == 6 and all(wider == packed + 1 for packed, wider in zip(tried[::2], tried[1::2]))
    assert tried[::2] == sorted(tried[::2])


def refuse_below(monkeypatch, least):
    """Make the router prove every placement of fewer than least sites unroutable; (sites tried)."""
    plain, tried = route.route, []

    def router(placement, pins, conflicts):
        tried.append(placement.sites)
        if placement.sites < least:
            return None, [Run("routing wire", 0, 0, "INFEASIBLE", 0, 0, 0, conflicts)]
        return plain(placement, pins, conflicts)

    monkeypatch.setattr(route, "route", router)
    return tried


def test_width_one_site_wider_is_least_once_the_narrower_orders_are_all_cut(monkeypatch):
    devices, ports = tie()
    tried = refuse_below(monkeypatch, 4)
    result = generate.generate("TIEHL", devices, ports)
    text = result.report("x")
    print(text, tried)
    assert result.layout.sites == 4 and result.least
    # the first order routed one site wider; every other order of 3 sites was tried packed and cut
    assert tried[:2] == [3, 4] and set(tried[2:]) == {3}
    assert f"placements: {result.placements} tried" in text and result.placements == len(tried) - 1
    assert "the least, because the placement model has no other order of 3 sites" in text


def test_width_one_site_wider_is_only_found_when_the_count_runs_out(monkeypatch):
    devices, ports = tie()
    tried = refuse_below(monkeypatch, 4)
    result = generate.generate("TIEHL", devices, ports, placements=2)
    text = result.report("x")
    print(text, tried)
    assert result.layout.sites == 4 and not result.least and tried == [3, 4, 3]
    assert "the least found within 2 placements, not proved" in text and "placements: 2 tried" in text


def test_wider_placement_after_cuts_is_the_least_of_the_model_under_them(monkeypatch):
    name, devices, ports = generate.read_case(ROOT / "tests" / "cases" / "layout" / "CLOCKED_INV.toml")
    plain, tried = route.route, []

    def router(placement, pins, conflicts):
        # every order that packs into 4 sites is unroutable, however wide it is drawn
        tried.append((placement.sites, placement.packed))
        if placement.packed <= 4 * 460:
            return None, [Run("routing wire", 0, 0, "INFEASIBLE", 0, 0, 0, conflicts)]
        return plain(placement, pins, conflicts)

    monkeypatch.setattr(route, "route", router)
    result = generate.generate(name, devices, ports)
    text = result.report("x")
    print(text, tried)
    assert result.least and result.layout.sites == 5 and tried[-1] == (5, result.placement.packed)
    # each cut order was tried packed and one site wider
    assert [sites for sites, _ in tried[:-1]] == [4, 5] * (result.placements - 1)
    assert f"the least that the placement model allows once the {result.placements - 1} placements proved unroutable are cut" in text


def test_build_stopped_by_its_limit_writes_nothing(tmp_path):
    build = tmp_path / "build"
    done = subprocess.run([sys.executable, "-m", "scant.build", "--build", str(build), "--conflicts", "10", "TIEHL"],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(done.stderr)
    assert done.returncode == 1 and "TIEHL: the " in done.stderr and "conflict limit of 10 (" in done.stderr
    assert not list(build.glob("mag/*")) and not list(build.glob("reports/**/*.txt"))
    assert not (build / "views" / "lef" / "TIEHL.lef").exists() and not (build / "views" / "spice" / "TIEHL.spice").exists()


def test_build_asked_for_the_record_of_a_stopped_layout_writes_only_that(tmp_path):
    build = tmp_path / "build"
    done = subprocess.run([sys.executable, "-m", "scant.build", "--build", str(build), "--conflicts", "10", "--record-stopped", "TIEHL"],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(done.stderr)
    assert done.returncode == 1 and "conflict limit of 10 (" in done.stderr
    text = (build / "reports" / "layout" / "TIEHL.txt").read_text()
    print(text)
    assert "width: not proved" in text and "stopped: TIEHL: the " in text
    assert not list(build.glob("mag/*")) and not list(build.glob("layout/*.json"))
    assert not (build / "views" / "lef" / "TIEHL.lef").exists() and not (build / "views" / "spice" / "TIEHL.spice").exists()


def test_study_command_reports_where_its_search_stopped(tmp_path):
    report = tmp_path / "TIEHL.txt"
    case = tmp_path / "TIEHL.toml"
    case.write_text('ports = ["HI", "LO"]\n'
                    '[devices.MN]\nkind = "n"\ndrain = "LO"\ngate = "HI"\nsource = "VGND"\nfingers = 1\nwidth = 0.42\n'
                    '[devices.MP]\nkind = "p"\ndrain = "HI"\ngate = "LO"\nsource = "VPWR"\nfingers = 1\nwidth = 0.42\n')
    done = subprocess.run([sys.executable, "-m", "scant.layout.generate", str(case), "--report", str(report), "--conflicts", "10"],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(done.stderr)
    assert done.returncode == 1 and "TIEHL: the " in done.stderr and "conflict limit" in done.stderr
    text = report.read_text()
    print(text)
    assert "width: not proved" in text and "stopped: TIEHL: the " in text and "conflict limit of 10 (" in text


DEVICE = '[devices.MN]\nkind = "n"\ndrain = "Y"\ngate = "A"\nsource = "VGND"\nfingers = 1\n'


@pytest.mark.parametrize("text, says", [
    ("ports = [\n", "not valid TOML"),
    ('ports = ["A"]\n', "names no devices"),
    ('ports = "AY"\n', "ports = 'AY' is not a list of names"),
    ('devices = [1, 2]\n', "devices must be tables"),
    (DEVICE + 'width = "0.42"\n', "width = '0.42' is not a number of um"),
    (DEVICE + 'width = nan\n', "width = nan is not a number of um"),
    (DEVICE + 'width = true\n', "width = True is not a number of um"),
    (DEVICE + 'width = 0.4215\n', "width = 0.4215 um is not a whole number of nm"),
])
def test_bad_case_file_is_refused(tmp_path, text, says):
    case = tmp_path / "BROKEN.toml"
    case.write_text(text)
    with pytest.raises(LayoutError, match=f"BROKEN: case file .*{says}"):
        generate.read_case(case)


PLACED = [name for name, module in cells.CELLS.items() if not hasattr(module, "layout")]


@pytest.mark.parametrize("name", PLACED)
def test_committed_layout_report_is_what_the_placer_and_router_give(name):
    _, fresh = drawn_cells.drawn(name)
    print(fresh)
    assert fresh == (ROOT / "reports" / "layout" / f"{name}.txt").read_text()


# device lists the placer refuses

def inverter(**change):
    devices = [Device("MN", "n", "Y", "A", "VGND", 1, 420), Device("MP", "p", "Y", "A", "VPWR", 2, 710)]
    devices[0] = dataclasses.replace(devices[0], **change.get("n", {}))
    devices[1] = dataclasses.replace(devices[1], **change.get("p", {}))
    return devices


@pytest.mark.parametrize("change, says", [
    ({"n": {"kind": "x"}}, "device MN has kind 'x'"),
    ({"n": {"fingers": 0}}, "device MN has 0 fingers"),
    ({"p": {"fingers": 1.5}}, "device MP has 1.5 fingers"),
    ({"p": {"fingers": True}}, "device MP has True fingers"),
    ({"n": {"width": 415}}, "device MN has fingers of 0.415 um, outside the template's n-finger limits 0.42 to 0.45 um"),
    ({"n": {"width": 455}}, "device MN has fingers of 0.455 um, outside"),
    ({"p": {"width": 870}}, "device MP has fingers of 0.87 um, outside the template's p-finger limits 0.42 to 0.865 um"),
    ({"p": {"width": 712}}, "device MP has fingers of 712 nm, off the 5 nm grid"),
    ({"p": {"width": 710.5}}, "device MP has fingers of 710.5 nm, not a whole number of nm"),
    ({"n": {"source": "Y"}}, "device MN has its drain and source both on Y"),
    ({"n": {"gate": "VNB"}}, "device MN uses the body net VNB as a terminal"),
    ({"p": {"name": "MN"}}, "device MN is named twice"),
    ({"n": {"gate": ""}}, "device MN has a net '' that is not a name"),
])
def test_bad_device_is_refused_naming_the_cell(change, says):
    with pytest.raises(LayoutError) as error:
        generate.check_devices("INV", inverter(**change), ["VGND", "VNB", "VPB", "VPWR", "A", "Y"])
    print(error.value)
    assert str(error.value).startswith("INV: ") and says in str(error.value)


@pytest.mark.parametrize("change", [{"n": {"width": 420}}, {"n": {"width": 450}}, {"p": {"width": 420}}, {"p": {"width": 865}}])
def test_fingers_at_the_limits_are_accepted(change):
    generate.check_devices("INV", inverter(**change), ["VGND", "VNB", "VPB", "VPWR", "A", "Y"])


RAILS = ["VGND", "VNB", "VPB", "VPWR"]


@pytest.mark.parametrize("arguments, says", [
    ({"ports": RAILS + ["A", "Y", "A"]}, "name a port twice"),
    ({"ports": ["A", "Y"]}, r"leave out the rails \['VGND', 'VPWR'\]"),
    ({"ports": "AY"}, "are not a list of names"),
    ({"outputs": ("Q",)}, r"outputs \['Q'\] are not ports"),
    ({"conflicts": 0}, "the limit conflicts = 0 is not a whole number of at least 1"),
    ({"conflicts": True}, "the limit conflicts = True"),
    ({"conflicts": 2.5}, "the limit conflicts = 2.5"),
    ({"placements": 0}, "the limit placements = 0"),
])
def test_bad_ports_outputs_and_limits_are_refused(arguments, says):
    with pytest.raises(LayoutError, match=f"INV: .*{says}"):
        generate.check_devices("INV", inverter(), arguments.get("ports", RAILS + ["A", "Y"]), arguments.get("outputs", ()),
                               arguments.get("conflicts", 10), arguments.get("placements", 1))


def test_cell_without_a_name_is_refused():
    with pytest.raises(LayoutError, match="a cell needs a name"):
        generate.check_devices("", inverter(), ["VGND", "VPWR", "A", "Y"])


def test_port_on_no_device_and_no_devices_are_refused():
    with pytest.raises(LayoutError, match=r"INV: ports \['B'\] touch no device"):
        generate.check_devices("INV", inverter(), ["VGND", "VPWR", "A", "B", "Y"])
    with pytest.raises(LayoutError, match="INV: the placer was given no devices"):
        generate.generate("INV", [], ["VGND", "VPWR", "A"])


# a start order that the search begins from

def test_start_order_is_only_a_start():
    devices, ports = inverter(), ["VGND", "VNB", "VPB", "VPWR", "A", "Y"]
    result = generate.generate("INV", devices, ports, start={"n": ["MN~"], "p": ["MP"]})
    print("\n".join(result.log))
    assert result.log[0].startswith("start order width: ") and result.layout.sites == 3


def test_start_order_names_each_finger_of_a_device_kept_unfolded():
    devices, ports = inverter(), ["VGND", "VNB", "VPB", "VPWR", "A", "Y"]
    result = generate.generate("INV", devices, ports, start={"n": ["MN~"], "p": ["MP", "MP~"]}, unfolded=["MP"])
    print(result.report("x"))
    assert "MP kept as separate fingers" in result.report("x") and result.layout.sites == 3


@pytest.mark.parametrize("start, unfolded, says", [
    ({"n": ["MN"], "p": ["MP", "MP"]}, (), "names MP more often than it has units"),
    ({"n": ["MN"], "p": ["MP", "MP", "MP"]}, ("MP",), "names MP more often than it has units"),
    ({"n": ["MN"], "p": ["MX"]}, (), "names MX more often than it has units, or a device that is not in the row"),
    ({"n": ["MN"], "p": []}, (), r"the start order of the p row leaves out \['MP'\]"),
    ({"n": ["MN"], "p": ["MP"]}, ("MP",), r"the start order of the p row leaves out \['MP'\]"),
])
def test_bad_start_order_is_refused(start, unfolded, says):
    with pytest.raises(LayoutError, match=f"INV: .*{says}"):
        generate.generate("INV", inverter(), ["VGND", "VPWR", "A", "Y"], start=start, unfolded=unfolded)


def test_unfolded_device_that_is_not_in_the_cell_is_refused():
    with pytest.raises(LayoutError, match=r"INV: the devices \['MX'\] to keep unfolded are not in the cell"):
        generate.generate("INV", inverter(), ["VGND", "VPWR", "A", "Y"], unfolded=["MX"])


@pytest.mark.parametrize("text", ['[start]\nn = "MN"\n', '[start]\nq = ["MN"]\n'])
def test_garbled_start_table_is_refused(tmp_path, text):
    case = tmp_path / "INV.toml"
    case.write_text(text)
    with pytest.raises(LayoutError, match=r"INV: case file .*\[start\] needs lists n and p"):
        generate.read_start(case)


def test_case_path_that_is_a_folder_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="case file .* is missing"):
        generate.read_case(tmp_path)


# rails the router must reach

def test_rail_on_the_other_rows_diffusion_is_routed_to_its_rail():
    devices = [Device("MN", "n", "Y", "A", "VPWR", 1, 420), Device("MP", "p", "Y", "A", "VPWR", 1, 420)]
    result = generate.generate("PULL", devices, ["VGND", "VNB", "VPB", "VPWR", "A", "Y"])
    wires = [wire for wire in result.layout.wires if wire.net == "VPWR"]
    print(result.report("x"), wires)
    contact = next(x for row, x, net in result.placement.contacts() if row == "n" and net == "VPWR")
    # something of VPWR meets the N contact's li1 column
    assert any(wire.layer == "li" and wire.box[0] <= contact + 85 and wire.box[2] >= contact - 85 and wire.box[1] <= 585
               for wire in wires)


def test_gate_on_a_rail_with_no_contact_in_its_row_is_refused():
    devices = [Device("MN", "n", "LO", "VPWR", "VGND", 1, 420)]
    with pytest.raises(LayoutError, match="TLO: VPWR reaches a gate or the other row's diffusion but has no contact in its own row"):
        generate.generate("TLO", devices, ["VGND", "VNB", "VPB", "VPWR", "LO"])


def test_access_points_sit_on_li1_that_reaches_a_terminal():
    devices = [Device("MN", "n", "LO", "VPWR", "VGND", 1, 420), Device("MP", "p", "HI", "VGND", "VPWR", 1, 420)]
    result = generate.generate("TIE", devices, ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"])
    shapes = [shape for shape in geometry.shapes(result.layout) if shape.layer == "li"]
    print(result.report("x"))
    # no li1 square of a route stands alone, where it would break li.6
    for square in (wire for wire in result.layout.wires if wire.layer == "li" and wire.box[2] - wire.box[0] == 170
                   and wire.box[3] - wire.box[1] == 170):
        assert any(other.net == square.net and other.box != square.box and geometry.gap(other.box, square.box) == 0
                   and (other.box[2] - other.box[0]) * (other.box[3] - other.box[1]) > 170 * 230 for other in shapes), square


def test_least_sites_of_the_placer_is_kept():
    placed = place.place("INV", inverter(), ["A", "Y"], least_sites=5)
    print(placed.sites, placed.packed)
    assert placed.sites == 5 and placed.packed <= 3 * 460


# access points the router may give a pin

def access_only(placement, ports, pin, points):
    """The routing model of the placement with pin's access points held to the given points; (status, objective) of its access goal."""
    model = route.Model(placement, ports)
    for (net, point), literal in model.access.items():
        if net == pin and point not in points:
            model.model.add(literal == 0)
    solver, runs = place.optimise(model.model, "routing", model.goals[:1], 200_000, placement.name)
    print(runs[-1].line())
    return runs[-1].status, runs[-1].objective


def test_pin_takes_one_access_point_where_no_second_fits():
    placed = place.place("INV", inverter(), ["A", "Y"])
    routed, _ = route.route(placed, ["A", "Y"])
    points = routed.pins["A"]
    print(f"A's access points: {points}")
    assert len(points) == 2
    assert access_only(placed, ["A", "Y"], "A", points) == ("OPTIMAL", 0)
    # one point left: the pin takes it and the access goal counts the missing second
    assert access_only(placed, ["A", "Y"], "A", points[:1]) == ("OPTIMAL", 1)


def test_access_point_may_be_fed_from_a_contact_that_is_not_the_nets_first():
    devices = cells.devices("CLKBUF_4", cells.read_sizes("CLKBUF_4"))
    placed = place.place("CLKBUF_4", devices, ["A", "X"])
    first = next((x, row) for row, x, net in placed.contacts() if net == "X")
    print(f"X's first terminal: {first}")
    assert first[1] == "n"
    # beside X's P contact at 1.56 um, which li1 can't join to the N row across the band
    assert access_only(placed, ["A", "X"], "X", [(1610, 1870)]) == ("OPTIMAL", 1)


@pytest.mark.parametrize("text", ['unfolded = "MP"\n', 'unfolded = [1]\n'])
def test_garbled_unfolded_list_is_refused(tmp_path, text):
    case = tmp_path / "INV.toml"
    case.write_text(text)
    with pytest.raises(LayoutError, match=r"INV: case file .*unfolded = .* is not a list of device names"):
        generate.read_unfolded(case)


def test_build_in_the_callers_process_leaves_no_watcher(tmp_path, capsys):
    from scant import build
    from scant.layout import solve
    assert build.main(["--build", str(tmp_path / "build"), "--jobs", "1", "TIEHL"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "  TIEHL: placement width OPTIMAL in " in out and "built TIEHL: 3 sites" in out
    assert solve.WATCHERS == []
