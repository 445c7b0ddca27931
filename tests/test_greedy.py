"""Start route of the router."""

import pathlib

import pytest

from scant import cells
from scant.layout import generate, greedy, place, route
from scant.layout.form import Device
from scant.layout.solve import CONFLICTS

CASES = pathlib.Path(__file__).resolve().parents[1] / "tests" / "cases" / "layout"


def placed_cell(name):
    pins = generate.signal_ports(cells.CELLS[name].PORTS)
    return place.place(name, cells.devices(name, cells.read_sizes(name)), pins), pins


def placed_case(name):
    cell, devices, ports = generate.read_case(CASES / f"{name}.toml")
    pins = generate.signal_ports(ports)
    return place.place(cell, devices, pins), pins


@pytest.mark.parametrize("name", ["TIEHL", "CLKINV_1"])
def test_start_route_of_a_cell_is_accepted_by_the_model(name):
    placement, pins = placed_cell(name)
    model = route.Model(placement, pins)
    held, tried, note, unroutable = route.warm(model, CONFLICTS)
    print(f"{name}: {note}")
    assert held is not None and held.status == "OPTIMAL" and "the model accepts" in note
    assert held.objective == 0
    # every variable of the model is hinted
    assert sorted(model.model.proto.solution_hint.vars) == list(range(len(model.model.proto.variables)))


def test_start_gives_the_optimum_of_a_search_from_scratch():
    placement, pins = placed_case("NAND2_STACK")
    begun = greedy.start(route.Model(placement, pins))
    print(begun.line())
    _, started = route.route(placement, pins)
    _, scratch = route.route(placement, pins, start=False)
    for run in started + scratch:
        print(f"{run.what}: {run.line()}")
    assert [(run.what, run.status, run.objective) for run in started] == \
           [(run.what, run.status, run.objective) for run in scratch]
    # the start is longer than the optimum, so the search had to move from it
    assert not begun.broken and begun.wire > started[-1].objective


def test_first_pass_that_breaks_rules_is_repaired():
    placement, pins = placed_case("SPLIT_BUF")
    model = route.Model(placement, pins)
    begun = greedy.start(model)
    print(begun.line())
    assert begun.first > 0 and begun.passes > 1 and not begun.broken
    held, tried, note, unroutable = route.warm(model, CONFLICTS)
    print(note)
    assert held is not None and held.status == "OPTIMAL"


def test_crowded_cell_with_no_route_ends_infeasible():
    # four pins on four fingers, three of them N, in five sites, from the random draw of cells that do not route
    devices = [Device("M0", "n", "F", "C", "VGND", 1, 420), Device("M1", "n", "A", "C", "VGND", 1, 420),
               Device("M2", "n", "D", "A", "VGND", 1, 420), Device("M3", "p", "F", "D", "VPWR", 1, 420)]
    pins = ["A", "C", "D", "F"]
    placement = place.place("CROWD", devices, pins)
    routed, runs = route.route(placement, pins)
    for run in runs:
        print(f"{placement.sites} sites, {run.what}: {run.line()}")
    assert routed is None and runs[-1].status == "INFEASIBLE"
    # the repair's window held nothing, so the model itself has no route, and a search from scratch agrees
    assert runs[-1].what.startswith("routing start repair") and "with nothing held, has no route" in runs[-1].note
    scratch, again = route.route(placement, pins, start=False)
    assert scratch is None and again[-1].status == "INFEASIBLE" and again[-1].what == "routing access"


def test_start_that_still_breaks_rules_is_repaired_by_the_model_round_them():
    # a cell of the random draw whose start keeps breaking the keep-clear rule round access points
    devices = [Device("M0", "n", "F", "D", "VGND", 1, 420), Device("M1", "p", "C", "B", "F", 1, 420),
               Device("M2", "p", "D", "A", "VPWR", 1, 420), Device("M3", "p", "C", "D", "VPWR", 1, 420)]
    pins = ["A", "B", "C", "D", "F"]
    placement = place.place("REPAIR", devices, pins)
    model = route.Model(placement, pins)
    begun = greedy.start(model)
    print(begun.line())
    assert begun.broken
    held, tried, note, unroutable = route.warm(model, CONFLICTS)
    print(note, [run.line() for run in tried])
    assert held is not None and held.status == "OPTIMAL" and "repaired by the model within 0.46 um" in note
    _, started = route.route(placement, pins)
    _, scratch = route.route(placement, pins, start=False)
    assert started[-1].status == scratch[-1].status == "OPTIMAL" and started[-1].objective == scratch[-1].objective
