"""Placer and router on hand-derived cases."""

import concurrent.futures
import itertools
import pathlib
import time
import tomllib

import pytest

from scant import template as t
from scant.layout import generate, geometry, place, route
from scant.layout.form import LayoutError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout"
NAMES = ["BALANCED_INV", "NAND2_STACK", "FOLDED_INV", "SPLIT_BUF", "CLOCKED_INV", "DELAY_CHAIN", "BUF_8",
         "CLKBUF_4_DRAW_1", "CLKBUF_4_DRAW_2", "CLKBUF_4_DRAW_3"]
# Each solve runs on one worker, so two cases at a time keep the file to two cores. The slowest
# cases start first, so that both processes finish at about the same time.
WORKERS = 2
SLOWEST_FIRST = ["DELAY_CHAIN", "BUF_8", "CLKBUF_4_DRAW_3", "CLKBUF_4_DRAW_2", "CLKBUF_4_DRAW_1", "CLOCKED_INV",
                 "NAND2_STACK", "FOLDED_INV", "SPLIT_BUF", "BALANCED_INV"]

# listed misses, with what was measured (none at present)
MISSES = {}


def solve_case(name):
    """(result or None, report text, seconds) of one case file."""
    path = CASES / f"{name}.toml"
    start = time.monotonic()
    try:
        cell, devices, ports = generate.read_case(path)
        result = generate.generate(cell, devices, ports)
    except LayoutError as error:
        # return the text, because LayoutError does not survive the trip back from the worker
        return None, "\n".join(getattr(error, "log", [f"stopped: {error}"])) + "\n", time.monotonic() - start
    return result, result.report(path.relative_to(ROOT)), time.monotonic() - start


@pytest.fixture(scope="module")
def solved(request):
    # solve only the cases whose tests were selected
    chosen = {item.callspec.params["name"] for item in request.session.items
              if getattr(item, "originalname", None) == "test_case_gives_its_hand_optimum"}
    pool = concurrent.futures.ProcessPoolExecutor(WORKERS)
    yield {name: pool.submit(solve_case, name) for name in SLOWEST_FIRST if name in chosen}
    pool.shutdown(cancel_futures=True)


def expected(name):
    return tomllib.loads((CASES / f"{name}.toml").read_text())["expect"]


def gate_nets(placement, row):
    return [finger.gate for finger, _, _ in placement.rows[row]]


def crowded_access(result):
    """Access points whose li1 comes within li.3 of another net's li1."""
    li = [shape for shape in geometry.shapes(result.layout) if shape.layer == "li"]
    out = []
    for port, points in result.routed.pins.items():
        for point in points:
            square = geometry.square(point, t.RULE["li.1"])
            near = [shape for shape in li if shape.net != port and route.chebyshev(square, shape.box) < t.RULE["li.3"]]
            out += [(port, point, shape.net, shape.box) for shape in near]
    return out


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISSES[name])) if name in MISSES else name
    for name in NAMES])
def test_case_gives_its_hand_optimum(solved, name):
    expect = expected(name)
    result, text, seconds = solved[name].result()
    print(text, end="")
    print(f"{name}: generate took {seconds:.1f} s")
    assert result is not None, f"{name} was not placed and routed"

    # width and breaks
    placement = result.placement
    measured = (placement.sites, placement.junctions["n"].count("break"), placement.junctions["p"].count("break"))
    assert measured == (expect["sites"], expect["breaks_n"], expect["breaks_p"])

    # pins
    ports = generate.signal_ports(result.layout.ports)
    counts = {port: len(result.routed.pins.get(port, [])) for port in ports}
    print(f"access points: {counts}")
    assert all(counts.values())
    if "least_access_points" in expect:
        assert min(counts.values()) >= expect["least_access_points"]
    crowded = crowded_access(result)
    assert not crowded, f"access points within li.3 of another net: {crowded}"

    # gate order
    if "gate_nets" in expect:
        rows = [gate_nets(placement, "n"), gate_nets(placement, "p")]
        print(f"gate nets: N {rows[0]}, P {rows[1]}")
        assert rows[0] == rows[1] and rows[0] in (expect["gate_nets"], expect["gate_nets"][::-1])

    geometry.check(result.layout)


@pytest.mark.parametrize("case, device", [("garbled.toml", None), ("missing_key.toml", "MP")])
def test_bad_case_file_is_refused_naming_the_file(case, device):
    path = CASES / case
    with pytest.raises(LayoutError) as error:
        cell, devices, ports = generate.read_case(path)
        generate.generate(cell, devices, ports)
    print(error.value)
    assert str(path) in str(error.value)
    if device:
        assert f"devices.{device}" in str(error.value)


# folded units against the flat model

FOLDED = ["BALANCED_INV", "FOLDED_INV"]


@pytest.mark.parametrize("name", FOLDED)
def test_folding_costs_no_width_against_the_flat_model(name):
    cell, devices, ports = generate.read_case(CASES / f"{name}.toml")
    pins = generate.signal_ports(ports)
    widths = {}
    for model, unfolded in (("folded", ()), ("flat", [device.name for device in devices])):
        built = place.Model(cell, devices, pins, unfolded=unfolded)
        solver, runs = place.optimise(built.model, model, built.goals[:1], 200_000, cell, place.LINEARIZATION, place.SEARCH)
        print(runs[-1].line())
        widths[model] = runs[-1].objective
    print(f"{name}: {widths}")
    assert widths["folded"] == widths["flat"] == expected(name)["sites"]


def test_report_names_the_folded_model():
    cell, devices, ports = generate.read_case(CASES / "FOLDED_INV.toml")
    text = generate.generate(cell, devices, ports).report("FOLDED_INV.toml")
    print(text)
    assert "model: folded units, each device of several fingers one unit whose fingers alternate drain and source (MN 2, MP 4 fingers)" in text
    assert "placements: 1 tried" in text


# island and shared-column bounds of the placement model

def islands(sequence):
    """Islands of a row order: (unit, flipped) pairs, split where the touching ends differ or the widths do."""
    count = 1
    for (one, flip_one), (other, flip_other) in zip(sequence, sequence[1:]):
        if one.ends(flip_one)[1] != other.ends(flip_other)[0] or one.width != other.width:
            count += 1
    return count


def shares_at(sequence):
    out = {}
    for (one, flip_one), (other, flip_other) in zip(sequence, sequence[1:]):
        net = one.ends(flip_one)[1]
        if net == other.ends(flip_other)[0] and one.width == other.width:
            out[net] = out.get(net, 0) + 1
    return out


def every_order(members):
    for order in itertools.permutations(members):
        for flips in itertools.product((False, True), repeat=len(order)):
            yield list(zip(order, flips))


def small_rows():
    """Every row of one to three units on three nets, two widths and one or two fingers, each set of units once."""
    kinds = [(drain, source, width, fingers) for drain, source in itertools.permutations(("a", "b", "VGND"), 2)
             for width in (420, 450) for fingers in (1, 2)]
    for count in (1, 2, 3):
        for chosen in itertools.combinations_with_replacement(kinds, count):
            yield [place.Unit(f"M{index}", "n", "g", *kind) for index, kind in enumerate(chosen)]


def test_least_islands_never_exceeds_the_islands_of_any_order():
    rows = tight = 0
    for row in small_rows():
        fewest = min(islands(sequence) for sequence in every_order(row))
        bound = place.least_islands(row)
        assert bound <= fewest, (row, bound, fewest)
        rows, tight = rows + 1, tight + (bound == fewest)
    print(f"the bound is the fewest islands in {tight} of {rows} rows")


def test_shares_at_a_net_never_exceed_half_its_ends():
    for row in small_rows():
        most = place.end_counts(row)
        for sequence in every_order(row):
            for net, count in shares_at(sequence).items():
                assert count <= most[net] // 2, (row, sequence, net)


@pytest.mark.parametrize("row, islands_wanted", [
    # d1, d2, d3 and X each end one finger: two islands at least
    ([("d1", "VGND", 1), ("d2", "s1", 1), ("s1", "s2", 1), ("s2", "VGND", 1), ("d3", "t1", 1), ("t1", "t2", 1),
      ("t2", "VGND", 1), ("X", "VGND", 1)], 2),
    # one net of odd degree short of that: one island
    ([("d1", "VGND", 1), ("d2", "s1", 1), ("s1", "VGND", 1)], 1),
    # an even unit is a loop and changes no degree
    ([("Y", "VPWR", 2), ("Y", "VPWR", 4)], 1),
])
def test_least_islands_of_worked_rows(row, islands_wanted):
    members = [place.Unit(f"M{index}", "n", "g", drain, source, 420, fingers) for index, (drain, source, fingers) in enumerate(row)]
    assert place.least_islands(members) == islands_wanted


def test_two_widths_are_two_islands_in_either_order():
    narrow, wide = place.Unit("MA", "p", "g", "Y", "VPWR", 420, 1), place.Unit("MB", "p", "g", "Y", "VPWR", 710, 1)
    assert place.least_islands([narrow, wide]) == place.least_islands([wide, narrow]) == 2


@pytest.mark.parametrize("fingers", [1, 2, 3, 4, 5])
def test_reach_of_a_unit_is_where_its_fingers_put_each_net(fingers):
    unit = place.Unit("M", "n", "g", "D", "S", 420, fingers)
    for flipped in (False, True):
        # the columns that the unit's fingers give, finger k flipped every other time, as the extraction lays them
        columns = {}
        for k in range(fingers):
            left, right = unit.finger().ends(flipped != (k % 2 == 1))
            gate = k * t.CONTACTED_PITCH
            columns.setdefault(left, []).append(gate - t.CONTACT_TO_GATE)
            columns.setdefault(right, []).append(gate + t.CONTACT_TO_GATE)
        for net in ("D", "S"):
            expected = (min(columns[net]), max(columns[net]))
            assert unit.reach(net)[flipped] == expected, (fingers, flipped, net)
