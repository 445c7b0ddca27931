"""Placer and router on hand-derived cases."""

import concurrent.futures
import pathlib
import time
import tomllib

import pytest

from scant import template as t
from scant.layout import generate, geometry, route
from scant.layout.form import LayoutError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout"
NAMES = ["BALANCED_INV", "NAND2_STACK", "FOLDED_INV", "SPLIT_BUF", "CLOCKED_INV"]
# Each solve runs on one worker, so two cases at a time keep the file to two cores. The slowest
# cases start first, so that both processes finish at about the same time.
WORKERS = 2
SLOWEST_FIRST = ["CLOCKED_INV", "NAND2_STACK", "FOLDED_INV", "SPLIT_BUF", "BALANCED_INV"]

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
