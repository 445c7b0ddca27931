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
    held, note = route.warm(model, CONFLICTS)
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
    held, note = route.warm(model, CONFLICTS)
    print(note)
    assert held is not None and held.status == "OPTIMAL"


def test_crowded_cell_with_no_route_ends_infeasible():
    # five pins on four fingers in three sites
    devices = [Device("MN0", "n", "D", "B", "F", 1, 420), Device("MN1", "n", "E", "C", "D", 1, 420),
               Device("MP0", "p", "D", "C", "VPWR", 1, 420), Device("MP1", "p", "C", "B", "VPWR", 1, 420)]
    pins = ["B", "C", "D", "E", "F"]
    placement = place.place("CROWD", devices, pins)
    routed, runs = route.route(placement, pins)
    for run in runs:
        print(f"{placement.sites} sites, {run.what}: {run.line()}")
    assert placement.sites == 3 and routed is None
    assert runs[-1].status == "INFEASIBLE" and "so the search starts without a hint" in runs[0].note
