"""Cells laid out by blocks."""

import pathlib
import tomllib

import pytest

from scant import cells
from scant import template as t
from scant.layout import blocks, generate, geometry, route
from scant.layout.form import Device, LayoutError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout"


def case(name, **limits):
    """(cell, devices, ports, blocks, reasons) of a case file."""
    path = CASES / f"{name}.toml"
    cell, devices, ports = generate.read_case(path)
    partition, reasons = generate.read_blocks(path)
    return cell, devices, ports, partition, reasons


def whole_routes(monkeypatch, devices):
    """Record every placement that is routed with all of the cell's devices, which only the whole route is."""
    routed, real, every = [], route.route, {device.name for device in devices}

    def watch(placement, ports, conflicts=route.CONFLICTS, start=True):
        if {finger.device for row in placement.rows.values() for finger, _, _ in row} == every:
            routed.append(placement)
        return real(placement, ports, conflicts, start)
    monkeypatch.setattr(blocks.route, "route", watch)
    return routed


# hand cases

def test_two_inverters_abut_on_their_shared_rails_at_the_hand_optimum():
    cell, devices, ports, partition, reasons = case("BLOCK_PAIR")
    result = blocks.generate(cell, devices, ports, partition, reasons=reasons)
    print(result.report("BLOCK_PAIR"))
    expect = tomllib.loads((CASES / "BLOCK_PAIR.toml").read_text())["expect"]
    placement = result.placement
    assert (placement.sites, placement.junctions["n"].count("break"), placement.junctions["p"].count("break")) == \
        (expect["sites"], expect["breaks_n"], expect["breaks_p"])
    assert [block.sites for block in result.blocks] == [3, 3]
    assert "the least within the partition" in result.proved
    geometry.check(result.layout)


def test_the_narrowest_order_wins_whichever_block_is_listed_first():
    cell, devices, ports, partition, reasons = case("BLOCK_PAIR")
    turned = dict(reversed(list(partition.items())))
    widths = [blocks.generate(cell, devices, ports, table).placement.sites for table in (partition, turned)]
    print(f"widths with the blocks listed either way: {widths}")
    assert widths == [3, 3]


def test_a_boundary_one_net_over_its_tracks_is_refused_without_a_solve(monkeypatch):
    cell, devices, ports, partition, reasons = case("CROSSING_OVER")
    routed = whole_routes(monkeypatch, devices)
    with pytest.raises(LayoutError) as error:
        blocks.generate(cell, devices, ports, partition, reasons=reasons)
    print("\n".join(error.value.log))
    assert error.value.cell == "CROSSING_OVER"
    assert "more nets cross than it has tracks (8 refused)" in str(error.value)
    assert not routed, "an order was routed whole although its boundary holds too few tracks"

    # the hand count: eleven nets for ten tracks, or ten for nine where a column is shared
    counts = {(len(line.nets), line.tracks) for line in error.value.boundaries}
    print(f"nets and tracks at the refused boundaries: {sorted(counts)}")
    assert counts <= {(11, 10), (10, 9)}


def test_blocks_that_do_not_route_whole_fail_naming_the_cell(monkeypatch, tmp_path):
    cell, devices, ports, partition, reasons = case("CROSSING_FULL")
    routed = whole_routes(monkeypatch, devices)
    with pytest.raises(LayoutError) as error:
        blocks.generate(cell, devices, ports, partition, reasons=reasons, orders=1)
    print("\n".join(error.value.log))
    assert error.value.cell == "CROSSING_FULL"
    assert "nothing was written" in str(error.value)
    assert len(routed) == 1
    assert any(line.startswith("order 1 at ") and line.endswith(" sites: proved unroutable") for line in error.value.log)


# crossing count

@pytest.mark.parametrize("count, fits", [(10, True), (11, False)])
def test_a_boundary_holds_as_many_nets_as_its_tracks(count, fits):
    line = blocks.Boundary(tuple(f"n{k}" for k in range(count)), 5, 5)
    assert line.tracks == 10
    assert line.fits is fits


@pytest.mark.parametrize("orders", [0, -1, 1.5, True])
def test_a_count_of_orders_that_is_not_a_whole_number_is_refused(orders):
    cell, devices, ports, partition, reasons = case("BLOCK_PAIR")
    with pytest.raises(LayoutError, match="the limit orders = .* is not a whole number of at least 1"):
        blocks.generate(cell, devices, ports, partition, orders=orders)


# partitions

def devices_of(*names):
    return [Device(name, "n", f"d{name}", f"g{name}", "VGND", 1, 420) for name in names]


@pytest.mark.parametrize("partition, reasons, words", [
    ({"a": ["M1"]}, None, "leave out ['M2']"),
    ({"a": ["M1", "M2"], "b": ["M2"]}, None, "in both block a and block b"),
    ({"a": ["M1", "M2", "M9"]}, None, "names ['M9']"),
    ({"a": []}, None, "not a list of device names"),
    ({}, None, "not a table"),
    ({"a": ["M1", "M2"]}, {"z": "because"}, "not blocks"),
])
def test_a_bad_partition_is_refused(partition, reasons, words):
    with pytest.raises(LayoutError) as error:
        blocks.check_blocks("nokit_cell", devices_of("M1", "M2"), partition, reasons)
    print(error.value)
    assert words in str(error.value)


def test_a_block_past_six_devices_needs_its_reason():
    names = [f"M{k}" for k in range(1, 8)]
    with pytest.raises(LayoutError, match="7 devices, more than 6"):
        blocks.check_blocks("big", devices_of(*names), {"all": names})
    blocks.check_blocks("big", devices_of(*names), {"all": names}, {"all": "routes at its first placement"})
    blocks.check_blocks("big", devices_of(*names[:6]), {"all": names[:6]})


@pytest.mark.parametrize("text, words", [
    ('[blocks]\na = "MN1"\n', "a list of device names"),
    ('[reasons]\na = "why"\n', "gives [reasons] but no [blocks]"),
    ('[blocks]\na = ["MN1"]\n[reasons]\na = 3\n', "a sentence for each block"),
])
def test_a_garbled_blocks_table_is_refused_naming_the_file(tmp_path, text, words):
    path = tmp_path / "GARBLED_BLOCKS.toml"
    path.write_text('ports = ["A"]\n' + text)
    with pytest.raises(LayoutError) as error:
        generate.read_blocks(path)
    assert str(path) in str(error.value) and words in str(error.value)


# DIV2's topology

def test_div2_blocks_hold_every_device_once_and_six_at_most():
    module = cells.DRAWN["DIV2"]
    devices = cells.devices("DIV2", cells.read_sizes("DIV2"))
    blocks.check_blocks("DIV2", devices, module.BLOCKS)
    assert max(len(members) for members in module.BLOCKS.values()) <= 6
    assert len(devices) == 28


def test_div2_output_inverter_has_clkinv_1_sizes_and_the_rest_one_finger():
    div2, clkinv = cells.read_sizes("DIV2"), cells.read_sizes("CLKINV_1")
    assert (div2["MN14"], div2["MP14"]) == (clkinv["MN"], clkinv["MP"])
    rest = {size for name, size in div2.items() if name not in ("MN14", "MP14")}
    assert rest == {(1, t.N_MIN), (1, 840)}


def test_a_block_past_six_devices_gets_two_placements_and_a_small_one_the_count(monkeypatch):
    counts = {}

    def attempts(model, name, ports, pins, devices, outputs, conflicts, placements, log):
        counts[len(devices)] = placements
        raise LayoutError(name, "stopped here by the test")
    monkeypatch.setattr(blocks, "attempts", attempts)
    names = [f"M{k}" for k in range(1, 8)]
    for partition, reasons in (({"big": names}, {"big": "routes at its first placement"}), ({"small": names[:6], "one": names[6:]}, None)):
        with pytest.raises(LayoutError, match="stopped here by the test"):
            blocks.place_blocks("nokit_cell", devices_of(*names), [], partition, 100, 12, (), [])
    print(f"placements by block size: {counts}")
    assert counts == {7: 2, 6: 12}
