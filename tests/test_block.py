"""Block generator, GDS stream and timing report."""

import importlib.util
import os
import pathlib
import re
import shutil
import subprocess

import pytest

from scant import cells
from scant import template as t

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block_report"
TAPS = ROOT / "tests" / "cases" / "block"
BUILT = ROOT / "build" / "block"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"


def load(name):
    spec = importlib.util.spec_from_file_location(f"block_{name}", ROOT / "block" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


generate = load("generate")
report = load("report")


def built(name):
    path = BUILT / name
    if not path.exists():
        pytest.fail(f"{path} is missing; run make block first")
    return path


# generator

def test_every_library_cell_has_a_role_in_the_block():
    found = generate.roles(list(cells.CELLS))
    assert sorted(cell for names in found.values() for cell in names) == sorted(cells.CELLS)


def test_a_built_cell_without_a_role_is_refused_by_name():
    with pytest.raises(generate.BlockError, match="CLKBUF_9 is built but has no role"):
        generate.roles(list(cells.CELLS) + ["CLKBUF_9"])


@pytest.mark.parametrize("role", ["tap", "filler", "inverter", "branch"])
def test_a_role_that_no_cell_takes_is_refused(role):
    names = [name for name in cells.CELLS if generate.ROLES[name] != role]
    with pytest.raises(generate.BlockError, match=f"no built cell takes the block's {role} role"):
        generate.roles(names)


@pytest.mark.parametrize("role, second", [("inverter", "CLKINV_2"), ("branch", "CLKBUF_8"), ("delay", "DLY8")])
def test_a_second_cell_in_a_tree_or_delay_role_is_refused_by_name(monkeypatch, role, second):
    monkeypatch.setitem(generate.ROLES, second, role)
    first = {**generate.TREE, **generate.DELAY}[role][0]
    print(f"  generator: {first} and {second} in the {role} role", flush=True)
    # either order of the two cells
    for names in (list(cells.CELLS) + [second], [second] + list(cells.CELLS)):
        found = [name for name in names if name in (first, second)]
        with pytest.raises(generate.BlockError, match=f"{found[0]} and {found[1]} take the block's {role} role"):
            generate.roles(names)


def test_swapped_tree_cells_are_refused_by_name(monkeypatch, tmp_path):
    monkeypatch.setitem(generate.ROLES, "CLKINV_1", "branch")
    monkeypatch.setitem(generate.ROLES, "CLKBUF_4", "inverter")
    found = generate.roles(list(cells.CELLS))
    with pytest.raises(generate.BlockError, match="the tree's inverter is drawn for CLKINV_1, not CLKBUF_4"):
        generate.instances(found)
    assert generate.main(["--out", str(tmp_path)]) == 1
    assert not (tmp_path / "scant_block.v").exists()


def test_another_cell_in_the_delay_role_is_refused_by_name(monkeypatch, tmp_path):
    monkeypatch.setitem(generate.ROLES, "DLY4", "tie")
    monkeypatch.setitem(generate.ROLES, "TIEHL", "delay")
    found = generate.roles(list(cells.CELLS))
    print(f"  generator: delay role {found['delay']}, tie role {found['tie']}", flush=True)
    with pytest.raises(generate.BlockError, match="the block's delay tap is drawn for DLY4, not TIEHL"):
        generate.instances(found)
    assert generate.main(["--out", str(tmp_path)]) == 1
    assert not (tmp_path / "scant_block.v").exists()


def test_without_a_delay_cell_the_block_has_no_taps():
    found = generate.roles([name for name in cells.CELLS if name != "DLY4"])
    placed, ports = generate.instances(found)
    print(f"  generator: {len(placed)} instances and ports {' '.join(ports)} without DLY4", flush=True)
    assert "delay" not in found and "CLK_DLY" not in ports
    assert not [name for name, _, _ in placed if name.startswith("delay_")]


def test_no_cells_is_refused():
    with pytest.raises(generate.BlockError, match="no built cells"):
        generate.roles([])


def test_tree_has_one_driver_for_every_net_and_fans_out_by_four():
    placed, ports = generate.instances(generate.roles(list(cells.CELLS)))
    drivers, loads = {}, {}
    for name, cell, pins in placed:
        for pin, net in pins.items():
            if pin in cells.CELLS[cell].OUTPUTS:
                assert net not in drivers, f"{net} is driven by {drivers.get(net)} and {name}"
                drivers[net] = name
            else:
                loads.setdefault(net, []).append((name, cell))
    print(f"  generator: {len(placed)} instances, {len(drivers)} driven nets", flush=True)

    # root drives the four branches, each branch four leaves and one delay tap
    assert loads["CLK"] == [("root", "CLKINV_1")]
    assert drivers["clk_root"] == "root" and loads["clk_root"] == [(f"branch_{k}", "CLKBUF_4") for k in range(4)]
    for k in range(4):
        assert drivers[f"clk_branch_{k}"] == f"branch_{k}"
        assert loads[f"clk_branch_{k}"] == [*((f"leaf_{4 * k + j}", "CLKINV_1") for j in range(4)), (f"delay_{k}", "DLY4")]

    # sixteen outputs, one from each leaf, and four from the taps
    assert ports["CLK_OUT"] == ("output", 16) and ports["CLK_DLY"] == ("output", 4)
    assert {net: drivers[net] for net in drivers if net.startswith("CLK_OUT")} == {f"CLK_OUT[{k}]": f"leaf_{k}" for k in range(16)}
    assert {net: drivers[net] for net in drivers if net.startswith("CLK_DLY")} == {f"CLK_DLY[{k}]": f"delay_{k}" for k in range(4)}
    assert set(loads) == {"CLK", "clk_root", *(f"clk_branch_{k}" for k in range(4))}


def test_delay_taps_are_dly4_from_a_to_x():
    placed, _ = generate.instances(generate.roles(list(cells.CELLS)))
    taps = [(name, cell, pins) for name, cell, pins in placed if generate.ROLES[cell] == "delay"]
    print(f"  generator: taps {', '.join(name for name, _, _ in taps)}", flush=True)
    assert taps == [(f"delay_{k}", "DLY4", {"A": f"clk_branch_{k}", "X": f"CLK_DLY[{k}]"}) for k in range(4)]
    assert sorted(taps[0][2]) == sorted(port for port in cells.CELLS["DLY4"].PORTS if not port.startswith("V"))


def test_block_places_each_row_cell_in_its_role():
    found = generate.roles(list(cells.CELLS))
    placed, _ = generate.instances(found)
    counts = {}
    for _, cell, _ in placed:
        counts[cell] = counts.get(cell, 0) + 1
    assert counts == {"CLKINV_1": 17, "CLKBUF_4": 4, "DLY4": 4, "TIEHL": 1}

    # the flow places the tap and fillers, so with them every row cell is used
    assert sorted([*counts, *found["tap"], *found["filler"]]) == sorted(cells.CELLS)


def test_netlist_declares_every_wire_and_port_once():
    placed, ports = generate.instances(generate.roles(list(cells.CELLS)))
    text = generate.verilog(placed, ports)
    assert text.startswith("// Generated by block/generate.py")
    assert "output [15:0] CLK_OUT;" in text and "output [3:0] CLK_DLY;" in text and "input CLK;" in text
    assert text.count("DLY4 delay_") == 4 and "DLY4 delay_2 (.A(clk_branch_2), .X(CLK_DLY[2]));" in text
    wires = re.findall(r"^\s*wire (\S+);", text, re.MULTILINE)
    assert len(wires) == len(set(wires)) == 1 + 4
    assert text.count("TIEHL tie (.HI(TIE_HI), .LO(TIE_LO));") == 1


def test_core_lies_on_the_site_grid_and_the_met1_tracks():
    placed, _ = generate.instances(generate.roles(list(cells.CELLS)))
    die, core, rows, sites = generate.floorplan(placed)
    x0, y0, x1, y1 = (round(value * 1000) for value in core)
    assert x0 % t.SITE_WIDTH == 0 and (x1 - x0) == sites * t.SITE_WIDTH
    assert y0 % t.PITCH == 0 and (y1 - y0) == rows * t.ROW
    area = sum(cells.area(cell) for _, cell, _ in placed)
    assert area / ((x1 - x0) * (y1 - y0) / 1e6) <= generate.UTILISATION
    assert die[0] == 0 and die[2] * 1000 == x1 + x0 and die[3] * 1000 == y1 + y0


def test_settings_name_the_tap_and_fillers(tmp_path):
    assert generate.main(["--out", str(tmp_path)]) == 0
    settings = (tmp_path / "settings.tcl").read_text()
    assert "set tap_cell TAP" in settings and "set fill_cells {FILL_1 FILL_2}" in settings
    assert (tmp_path / "scant_block.v").read_text().startswith("// Generated by block/generate.py")


def test_routed_block_uses_every_row_cell():
    masters = re.findall(r"^\s*(\w+)\s+\w+\s*\(", built("6_final.v").read_text(), re.MULTILINE)
    masters = [name for name in masters if name != "module"]
    counts = {cell: masters.count(cell) for cell in sorted(set(masters))}
    print(f"  routed: {counts}", flush=True)
    assert set(counts) == set(cells.CELLS)
    assert (counts["CLKINV_1"], counts["CLKBUF_4"], counts["DLY4"], counts["TIEHL"]) == (17, 4, 4, 1)


def test_routed_block_keeps_each_delay_tap_on_its_branch():
    text = re.sub(r"\s+", " ", built("6_final.v").read_text())
    for k in range(4):
        assert re.search(rf"DLY4 delay_{k} \( ?\.A\(clk_branch_{k}\), ?\.X\(CLK_DLY\[{k}\]\)\);", text), f"delay_{k} is not on clk_branch_{k}"
    print("  routed: delay_0 to delay_3 on clk_branch_0 to clk_branch_3", flush=True)


# timing report

def test_arrivals_are_read_by_edge_and_delay():
    arrivals = report.read_arrivals(CASES / "good.txt")
    assert arrivals[("rise", "max")] == {"OUT[0]": 0.300, "OUT[1]": 0.350}
    assert arrivals[("fall", "min")] == {"OUT[0]": 0.302, "OUT[1]": 0.301}


def test_spread_takes_the_earliest_min_and_the_latest_max_in_either_order():
    arrivals = report.read_arrivals(CASES / "good.txt")
    # rise: the latest max is the second output and the earliest min the first
    assert report.spread(arrivals, "rise") == (0.290, 0.350)
    # fall: the latest max is the first output and the earliest min the second
    assert report.spread(arrivals, "fall") == (0.301, 0.310)


@pytest.mark.parametrize("case, says", [
    ("short_line", "can't read"),
    ("bad_edge", "can't read"),
    ("not_a_number", "is not a number"),
    ("not_finite", "is not finite"),
    ("twice", "given twice"),
    ("one_missing", "cover other outputs"),
    ("empty", "holds no arrival"),
    ("absent", "is missing; run make block"),
])
def test_bad_arrivals_fail_with_the_cause(case, says):
    with pytest.raises(report.ReportError, match=says):
        report.read_arrivals(CASES / f"{case}.txt")


def test_arrivals_are_grouped_by_bus_with_each_its_own_skew():
    arrivals = report.read_arrivals(TAPS / "arrivals_taps.txt")
    found = report.buses(arrivals)
    print(f"  report: buses {found}", flush=True)
    assert found == {"CLK_OUT": ["CLK_OUT[0]", "CLK_OUT[1]"], "CLK_DLY": ["CLK_DLY[0]", "CLK_DLY[1]"]}
    assert report.spread(arrivals, "rise", found["CLK_DLY"]) == (1.118, 1.131)
    assert report.spread(arrivals, "fall", found["CLK_OUT"]) == (0.365, 0.372)
    # over every output, the taps' latest and the leaves' earliest
    assert report.spread(arrivals, "rise") == (0.369, 1.131)


@pytest.mark.parametrize("case, says", [
    ("arrivals_garbled_name", "arrivals_garbled_name.txt:17: output 'CLK_DLY[1' is neither a port nor one bit of a port"),
    ("arrivals_bit_missing", "CLK_DLY has CLK_DLY[0] CLK_DLY[2], not the bits 0 to 1 of one bus"),
    ("arrivals_bus_and_port", "CLK_DLY has CLK_DLY[0] CLK_DLY, not the bits 0 to 1 of one bus"),
    ("arrivals_no_such", "arrivals_no_such.txt is missing; run make block"),
])
def test_bad_buses_fail_with_the_cause(case, says):
    print(f"  report: reading {case}.txt", flush=True)
    with pytest.raises(report.ReportError, match=re.escape(says)):
        report.read_arrivals(TAPS / f"{case}.txt")


def test_a_path_without_its_slack_or_violation_counts_fails():
    text, counts = report.read_path(CASES / "path_good.txt")
    assert "slack" in text and counts == (0, 0)
    with pytest.raises(report.ReportError, match="no complete path"):
        report.read_path(CASES / "path_cut.txt")
    with pytest.raises(report.ReportError, match="0 lines of slew and capacitance violations"):
        report.read_path(CASES / "path_no_counts.txt")


def test_report_of_two_corners(tmp_path):
    for corner in ("tt", "ss"):
        shutil.copy(CASES / "good.txt", tmp_path / f"arrivals_{corner}.txt")
        shutil.copy(CASES / "path_good.txt", tmp_path / f"report_{corner}.txt")
    text = report.write(["tt", "ss"], tmp_path)
    assert text.startswith("<!-- Generated by block/report.py")
    assert "| tt | OUT | rise | 2 | 290.0 ps | 350.0 ps | 60.0 ps |" in text
    assert "| ss | OUT | fall | 2 | 301.0 ps | 310.0 ps | 9.0 ps |" in text
    assert "## Latest paths at ss" in text and "| tt | 0 | 0 |" in text


def test_report_gives_the_delay_taps_their_own_rows(tmp_path):
    for corner in ("tt", "ss"):
        shutil.copy(TAPS / "arrivals_taps.txt", tmp_path / f"arrivals_{corner}.txt")
        shutil.copy(CASES / "path_good.txt", tmp_path / f"report_{corner}.txt")
    text = report.write(["tt", "ss"], tmp_path)
    rows = [line for line in text.splitlines() if line.startswith("| tt |") and "ps" in line]
    print("  report: " + " / ".join(rows), flush=True)
    assert rows == ["| tt | CLK_OUT | rise | 2 | 369.0 ps | 376.0 ps | 7.0 ps |",
                    "| tt | CLK_OUT | fall | 2 | 365.0 ps | 372.0 ps | 7.0 ps |",
                    "| tt | CLK_DLY | rise | 2 | 1118.0 ps | 1131.0 ps | 13.0 ps |",
                    "| tt | CLK_DLY | fall | 2 | 1044.0 ps | 1052.0 ps | 8.0 ps |"]


def test_report_without_a_corners_files_fails(tmp_path):
    out = tmp_path / "timing.md"
    assert report.main(["--block", str(tmp_path), "--out", str(out), "tt"]) == 1
    assert not out.exists()


# GDS stream

def stream(tmp_path, gds, **changes):
    arguments = {"design": str(built("6_final.def")), "gds": str(gds), "out": str(tmp_path / "out.gds"),
                 "lefs": " ".join(str(path) for path in sorted((ROOT / "build" / "views" / "lef").glob("*.lef"))),
                 "map": str(KIT / "libs.tech" / "klayout" / "tech" / "sky130A.map")}
    arguments.update(changes)
    command = ["klayout", "-b", "-r", str(ROOT / "block" / "stream.py")]
    for name, value in arguments.items():
        if value is not None:
            command += ["-rd", f"{name}={value}"]
    return subprocess.run(command, capture_output=True, text=True, cwd=tmp_path)


def test_stream_without_a_cells_gds_fails_naming_it(tmp_path):
    folder = tmp_path / "gds"
    folder.mkdir()
    for path in built("gds").glob("*.gds"):
        if path.stem != "TIEHL":
            shutil.copy(path, folder)
    done = stream(tmp_path, folder)
    assert done.returncode != 0 and "no layout in" in done.stderr and "TIEHL" in done.stderr
    assert not (tmp_path / "out.gds").exists()


def test_stream_of_an_empty_gds_folder_or_a_missing_file_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    done = stream(tmp_path, tmp_path / "empty")
    assert done.returncode != 0 and "no cell GDS" in done.stderr
    done = stream(tmp_path, built("gds"), design=str(tmp_path / "absent.def"))
    assert done.returncode != 0 and "no such file" in done.stderr
    done = stream(tmp_path, built("gds"), map=None)
    assert done.returncode != 0 and "-rd map=... is missing" in done.stderr


def test_stream_of_the_built_block_holds_every_cell(tmp_path):
    done = stream(tmp_path, built("gds"))
    assert done.returncode == 0, done.stderr
    print(f"  stream: {done.stdout.strip()}", flush=True)
    assert "top scant_block" in done.stdout


# committed report and picture

def test_committed_report_and_picture_say_what_wrote_them():
    assert (ROOT / "reports" / "block_timing.md").read_text().startswith("<!-- Generated by block/report.py")
    picture = (ROOT / "doc" / "block.png").read_bytes()
    assert picture.startswith(b"\x89PNG") and b"Generated by block/picture.py" in picture[:200]


def test_picture_without_its_layer_properties_fails(tmp_path):
    done = subprocess.run(["klayout", "-b", "-r", str(ROOT / "block" / "picture.py"), "-rd", f"gds={built('6_final.gds')}",
                           "-rd", f"lyp={tmp_path / 'absent.lyp'}", "-rd", f"out={tmp_path / 'block.png'}"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and f"can't read {tmp_path / 'absent.lyp'}" in done.stderr
    done = subprocess.run(["klayout", "-b", "-r", str(ROOT / "block" / "picture.py")], capture_output=True, text=True)
    assert done.returncode != 0 and "-rd gds=... is missing" in done.stderr


# timing of the routed block

def test_timing_stops_where_a_delay_tap_is_not_constrained(tmp_path):
    (tmp_path / "block").mkdir()
    (tmp_path / "block" / "6_final.odb").symlink_to(built("6_final.odb"))
    shutil.copy(ROOT / "block" / "timing.tcl", tmp_path)
    sdc = (ROOT / "block" / "block.sdc").read_text()
    dropped = "set_output_delay 0 -clock vclk [get_ports CLK_DLY*]\n"
    assert dropped in sdc
    (tmp_path / "block.sdc").write_text(sdc.replace(dropped, ""))
    corner = "tt_025C_1v80"
    environment = dict(os.environ, BLOCK=str(tmp_path / "block"), VIEWS=str(ROOT / "build" / "views"), CORNER=corner,
                       RULES=str(KIT / "libs.tech" / "openlane" / "rules.openrcx.sky130A.nom.calibre"))
    done = subprocess.run(["openroad", "-exit", "-no_init", str(tmp_path / "timing.tcl")], capture_output=True, text=True,
                          env=environment, cwd=tmp_path)
    # OpenROAD prints a script's stderr to its stdout
    said = done.stdout + done.stderr
    print(f"  timing without the taps' output delay: {said.strip().splitlines()[-1]}", flush=True)
    assert done.returncode != 0 and "0 of the 4 CLK_DLY outputs have a max rise path" in said
    assert not (tmp_path / "block" / f"path_CLK_DLY_{corner}.txt").exists()
