"""Characteriser: crossings, tables, figures, Liberty and Verilog."""

import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

import drawn_cells
from scant import cells, char, spice
from scant.char import liberty, logic, measure, verilog
from scant.char.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
TT = spice.Corner("tt_025C_1v80", "tt", 1.8, 25)


# crossings and edges

def ramp(start, stop, low, high, step=1e-12, end=1e-9):
    time = np.arange(0, end + step / 2, step)
    return time, np.interp(time, [start, stop], [low, high])


def test_crossing_interpolates_between_points():
    time, volts = ramp(100e-12, 200e-12, 0.0, 1.8, step=7e-12)
    assert measure.crossing(time, volts, 0.9, True) == pytest.approx(150e-12, abs=1e-16)
    print("rising 50 % crossing at 150 ps between samples 7 ps apart")


def test_crossing_keeps_its_sense_and_start():
    time = np.array([0, 1, 2, 3, 4, 5]) * 1e-10
    volts = np.array([0, 1.8, 1.8, 0, 0, 1.8])
    assert measure.crossing(time, volts, 0.9, False) == pytest.approx(2.5e-10)
    assert measure.crossing(time, volts, 0.9, True) == pytest.approx(0.5e-10)
    assert measure.crossing(time, volts, 0.9, True, after=1e-10) == pytest.approx(4.5e-10)


def test_crossing_that_never_happens_fails():
    time, volts = ramp(100e-12, 200e-12, 0.0, 0.8)
    with pytest.raises(MeasureError, match="never rises through 0.9"):
        measure.crossing(time, volts, 0.9, True)
    with pytest.raises(MeasureError, match="never falls"):
        measure.crossing(time, volts, 0.4, False)


def test_crossing_of_a_garbled_waveform_fails():
    with pytest.raises(MeasureError, match="at least two points"):
        measure.crossing([0.0, 1e-9], [0.0], 0.9, True)


@pytest.mark.parametrize("rising", [True, False])
def test_edge_gives_the_middle_and_the_20_to_80_time(rising):
    low, high = (0.0, 1.8) if rising else (1.8, 0.0)
    time, volts = ramp(100e-12, 200e-12, low, high)
    middle, transition = measure.edge(time, volts, 1.8, rising)
    assert middle == pytest.approx(150e-12, abs=1e-15)
    assert transition == pytest.approx(60e-12, abs=1e-15)


def test_charge_by_trapezoid_and_window():
    time = np.linspace(0, 1e-9, 11)
    amps = np.where((time >= 2e-10) & (time <= 6e-10), 1e-6, 0.0)
    assert measure.charge(time, amps) == pytest.approx(4e-16 + 1e-16, rel=1e-9)
    assert measure.charge(time, amps, 2e-10, 6e-10) == pytest.approx(4e-16, rel=1e-9)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.charge(time, amps, 0.0, 1.1e-9)


@pytest.mark.parametrize("end, settled", [(1.8 - 0.0179, True), (1.8 - 0.0181, False), (1.8 + 0.0179, True), (1.8 + 0.0181, False)])
def test_settled_within_one_percent_of_the_rail(end, settled):
    assert measure.settled(np.array([0.0, end]), 1.8, 1.8) is settled


# runner

def test_printed_figures_and_a_garbled_print():
    assert spice.printed("leakage0 = 1.5e-12\nleakage1 = 2e-12\n", ["leakage0", "leakage1"]) == {"leakage0": 1.5e-12, "leakage1": 2e-12}
    with pytest.raises(spice.SpiceError, match="can't read 'leakage1 = 2e-1x2'"):
        spice.printed("leakage0 = 1.5e-12\nleakage1 = 2e-1x2\n", ["leakage0", "leakage1"])
    with pytest.raises(spice.SpiceError, match="printed no leakage1"):
        spice.printed("leakage0 = 1.5e-12\n", ["leakage0", "leakage1"])
    with pytest.raises(spice.SpiceError, match="can't read"):
        spice.printed("leakage0 = 1.5e-12.3\n", ["leakage0"])


@pytest.mark.parametrize("case, message", [
    ("waveform_garbled.txt", "garbled waveform"),
    ("waveform_columns.txt", "expected the columns"),
    ("waveform_backwards.txt", "time runs backwards"),
    ("waveform_missing.txt", "wrote no waveform"),
])
def test_garbled_waveforms_fail(case, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.waveform(CASES / case, ["v(a)", "v(y)"])


def test_run_names_the_deck_that_fails(tmp_path):
    deck = "* bad model\nv1 a 0 1.8\nx1 a 0 no_such_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match=r"bad\.sp"):
        spice.run(deck, tmp_path, "bad")
    print("a deck with an unknown subcircuit fails by its name")


def test_run_many_names_the_one_deck_that_fails(tmp_path):
    good = "* good\nv1 a 0 1.8\nr1 a 0 1k\n.control\nop\nlet level = v(a)\nprint level\n.endc\n.end\n"
    bad = "* bad\nv1 a 0 1.8\nx1 a 0 no_such_cell\n.control\nop\n.endc\n.end\n"
    jobs = [(good, tmp_path / "one", "deck"), (bad, tmp_path / "two", "deck"), (good, tmp_path / "three", "deck")]
    with pytest.raises(spice.SpiceError) as error:
        spice.run_many(jobs, 2)
    assert str(tmp_path / "two" / "deck.sp") in str(error.value)
    assert "one" not in str(error.value).replace(str(tmp_path), "")
    done = spice.run_many([jobs[0], jobs[2]], 2)
    assert [spice.printed(run.output, ["level"])["level"] for run in done] == [1.8, 1.8]


def test_run_fails_on_an_unknown_command(tmp_path):
    deck = "* unknown command\nv1 a 0 1.8\nr1 a 0 1k\n.control\nop\nnodeset v(a)=0\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="no such command"):
        spice.run(deck, tmp_path, "unknown")


def test_run_fails_on_a_missing_vector(tmp_path):
    deck = "* missing vector\nv1 a 0 1.8\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="not available"):
        spice.run(deck, tmp_path, "missing")


def test_corners_from_the_locked_limits():
    corners = spice.corners()
    assert set(corners) == {"tt_025C_1v80", "ss_100C_1v60"}
    slow = corners["ss_100C_1v60"]
    assert (slow.process, slow.vdd, slow.temp, slow.res, slow.cap) == ("ss", 1.6, 100, "high", "high")
    assert "parameters_res_high" in spice.models(slow) and "corners/ss.spice" in spice.models(slow)


def test_corner_without_kit_models_fails():
    with pytest.raises(spice.SpiceError, match="no kit models"):
        spice.models(spice.Corner("nokit", "xx", 1.8, 25))


def test_corners_of_a_garbled_limits_file_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\nname = \"tt\"\nvdd = 1.8\n")
    with pytest.raises(spice.SpiceError, match="has no process"):
        spice.corners(path)


# figures from known waveforms

INVERTER = char.Cell("INV", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), {"Y": "!A"}, slews=(0.06,), loads=(0.01,), nominal=(0, 0))


def synthetic(folder, leaks=(1e-12, 5e-12)):
    """One rising and one falling input edge of a made-up inverter whose every figure follows from its ramps and charges.

    The input ramps over 100 ps from 50 ps (slew 60 ps), the output ramps over 100 ps from 120 ps, so the
    50 % delay is 70 ps and the output slew 60 ps. The input source delivers 3.6 fC over its ramp (2 fF at
    1.8 V). VPWR delivers 19 fC during a rising output (10 fF load plus 1 fC inside) and 0.5 fC during a
    falling one, and VPB 0.2 fC on both edges.
    """
    picoseconds = np.arange(0, 1001)
    time = picoseconds * 1e-12
    window = lambda start: ((picoseconds >= start) & (picoseconds < start + 100)).astype(float) / 100e-12
    for index, rising in enumerate((True, False)):
        vin = np.interp(time, [50e-12, 150e-12], [0, 1.8] if rising else [1.8, 0])
        vout = np.interp(time, [120e-12, 220e-12], [1.8, 0] if rising else [0, 1.8])
        iin = -(3.6e-15 if rising else -3.6e-15) * window(50)
        ipwr = -(0.5e-15 if rising else 19e-15) * window(120)
        ipb = -0.2e-15 * window(120)
        zero = np.zeros_like(time)
        rows = np.column_stack([time, vin, vout, iin, zero, zero, ipb, ipwr])
        lines = ["time v(a) v(y) i(va) i(vsupply_vgnd) i(vsupply_vnb) i(vsupply_vpb) i(vsupply_vpwr)"]
        lines += [" ".join(f"{value:.12e}" for value in row) for row in rows]
        (folder / f"point{index}.txt").write_text("\n".join(lines) + "\n")
    (folder / "deck.sp").write_text("* made up\n")
    return f"leakage0 = {leaks[0]:e}\nlevel0_y = 1.8\nleakage1 = {leaks[1]:e}\nlevel1_y = 1e-9\n"


def test_figures_of_known_waveforms(tmp_path):
    netlist = tmp_path / "INV.spice"
    netlist.write_text(".subckt INV A VGND VNB VPB VPWR Y\n.ends\n")
    found = char.figures(INVERTER, TT, netlist, tmp_path, synthetic(tmp_path))
    arc = found["arcs"][0]
    assert (arc["related_pin"], arc["pin"], arc["timing_sense"]) == ("A", "Y", "negative_unate")
    for name in ("cell_rise", "cell_fall"):
        assert arc[name][0][0] == pytest.approx(0.070, abs=1e-6)
    for name in ("rise_transition", "fall_transition"):
        assert arc[name][0][0] == pytest.approx(0.060, abs=1e-6)
    assert found["pins"]["A"]["rise_capacitance"] == pytest.approx(0.002, rel=1e-3)
    assert found["pins"]["A"]["fall_capacitance"] == pytest.approx(0.002, rel=1e-3)

    # energy: VDD times the supplies' charge, less leakage and, rising, the load's C V^2
    rise_leak = 5e-12 * 100e-12 + 1e-12 * 900e-12
    fall_leak = 1e-12 * 100e-12 + 5e-12 * 900e-12
    rise = 1.8 * (19e-15 + 0.2e-15) - rise_leak - 10e-15 * 1.8 ** 2
    fall = 1.8 * (0.5e-15 + 0.2e-15) - fall_leak
    assert arc["rise_energy"][0][0] == pytest.approx(rise * 1e12, rel=1e-3)
    assert arc["fall_energy"][0][0] == pytest.approx(fall * 1e12, rel=1e-3)
    assert [state["when"] for state in found["leakage"]] == ["!A", "A"]
    assert [state["nw"] for state in found["leakage"]] == pytest.approx([1e-3, 5e-3])
    print(f"rise energy {arc['rise_energy'][0][0] * 1e3:.3f} fJ, fall {arc['fall_energy'][0][0] * 1e3:.3f} fJ, as the charges give")


def test_figures_refuse_an_output_that_has_not_settled(tmp_path):
    netlist = tmp_path / "INV.spice"
    netlist.write_text(".subckt INV A VGND VNB VPB VPWR Y\n.ends\n")
    output = synthetic(tmp_path)
    lines = (tmp_path / "point1.txt").read_text().splitlines()
    last = lines[-1].split()
    last[2] = "1.7"
    (tmp_path / "point1.txt").write_text("\n".join(lines[:-1] + [" ".join(last)]) + "\n")
    with pytest.raises(char.CharError, match=r"deck\.sp: INV at tt_025C_1v80, A falling, .* not within 1 % of its rail"):
        char.figures(INVERTER, TT, netlist, tmp_path, output)


@pytest.mark.parametrize("level", [1.62, 1.8 - 0.181])
def test_leakage_in_the_wrong_state_is_refused(tmp_path, level):
    netlist = tmp_path / "INV.spice"
    netlist.write_text(".subckt INV A VGND VNB VPB VPWR Y\n.ends\n")
    output = synthetic(tmp_path).replace("level0_y = 1.8", f"level0_y = {level}")
    if level >= 1.62:
        char.figures(INVERTER, TT, netlist, tmp_path, output)
        return
    with pytest.raises(char.CharError, match="with !A, Y sits at 1.619 V, not within 10 % of 1.8 V"):
        char.figures(INVERTER, TT, netlist, tmp_path, output)


def test_figures_refuse_a_missing_leakage_print(tmp_path):
    netlist = tmp_path / "INV.spice"
    netlist.write_text(".subckt INV A VGND VNB VPB VPWR Y\n.ends\n")
    synthetic(tmp_path)
    with pytest.raises(spice.SpiceError, match="printed no leakage1"):
        char.figures(INVERTER, TT, netlist, tmp_path, "leakage0 = 1e-12\nlevel0_y = 1.8\n")


# cells and functions

def test_arcs_and_senses_of_a_function():
    cell = char.Cell("AND", ("A", "B", "VGND", "VPWR", "X"), {"X": "A&!B"})
    assert [(pin, output, kind) for pin, output, kind, _ in cell.arcs()] == [("A", "X", "positive_unate"), ("B", "X", "negative_unate")]
    assert cell.arcs()[0][3] == {"B": 0}


def test_non_unate_and_stray_pins_are_refused():
    with pytest.raises(char.CharError, match="not unate"):
        char.Cell("XOR", ("A", "B", "X"), {"X": "A^B"}).arcs()
    with pytest.raises(char.CharError, match="reads C"):
        char.Cell("BAD", ("A", "X"), {"X": "A&C"}).arcs()


@pytest.mark.parametrize("text", ["A&", "(A", "A $ B", ""])
def test_garbled_functions_fail(text):
    with pytest.raises(logic.FunctionError):
        logic.parse(text)


def test_functions_in_verilog():
    assert logic.verilog(logic.parse("!A")) == "~A"
    assert logic.verilog(logic.parse("1")) == "1'b1"
    assert logic.verilog(logic.parse("(A&B)|!C")) == "((A & B) | ~C)"


def test_drive_from_the_name():
    assert char.drive("CLKINV_4") == 4
    assert char.drive("TIEHL") == 1


def test_missing_netlist_or_subcircuit_fails(tmp_path):
    with pytest.raises(char.CharError, match="no netlist"):
        char.subckt_ports(tmp_path / "none.spice", "CLKINV_1")
    (tmp_path / "other.spice").write_text(".subckt OTHER A Y\n.ends\n")
    with pytest.raises(char.CharError, match="has no .subckt CLKINV_1"):
        char.subckt_ports(tmp_path / "other.spice", "CLKINV_1")


# Liberty and Verilog

def figures(rise_cap, fall_cap):
    table = [[0.05, 0.1], [0.07, 0.12]]
    return {"cell": "CLKINV_1", "corner": TT.name, "slews": [0.02, 0.12], "loads": [0.001, 0.006], "nominal": [1, 1],
            "pins": {"A": {"rise_capacitance": rise_cap, "fall_capacitance": fall_cap}},
            "arcs": [{"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate", "side": {},
                      "cell_rise": table, "cell_fall": table, "rise_transition": table, "fall_transition": table,
                      "rise_energy": table, "fall_energy": table}],
            "leakage": [{"when": "!A", "nw": 0.001}, {"when": "A", "nw": 0.005}]}


@pytest.mark.parametrize("rise, fall", [(0.0027, 0.0025), (0.0025, 0.0027)])
def test_liberty_capacitance_is_the_larger_edge(rise, fall):
    library = liberty.read(liberty.write(TT, ["CLKINV_1"], {"CLKINV_1": figures(rise, fall)}))
    pin = library.one("cell", "CLKINV_1").one("pin", "A")
    assert float(pin.attributes["capacitance"]) == 0.0027
    assert (float(pin.attributes["rise_capacitance"]), float(pin.attributes["fall_capacitance"])) == (rise, fall)


def test_liberty_round_trip_and_leakage():
    text = liberty.write(TT, ["CLKINV_1", "TAP"], {"CLKINV_1": figures(0.0027, 0.0025)})
    library = liberty.read(text)
    cell = library.one("cell", "CLKINV_1")
    assert float(cell.attributes["area"]) == pytest.approx(3.2844)
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(0.003)
    first, second, rows = liberty.values(cell.one("pin", "Y").one("timing").one("cell_rise"))
    assert (first, second, rows) == ([0.02, 0.12], [0.001, 0.006], [[0.05, 0.1], [0.07, 0.12]])
    tap = library.one("cell", "TAP")
    assert [group.args[0] for group in tap.groups] == ["VGND", "VPWR"] and set(tap.attributes) == {"area"}


def test_liberty_without_a_capacitance_fails():
    broken = figures(0.0027, 0.0025)
    broken["pins"] = {}
    with pytest.raises(liberty.LibertyError, match="no capacitance measured for input A"):
        liberty.write(TT, ["CLKINV_1"], {"CLKINV_1": broken})


@pytest.mark.parametrize("text, message", [
    ("library (\"x\") {\n  cell (\"A\") {\n    area : 1;\n", "expected '}'"),
    ("library (\"x\") { }\nextra : 1;\n", "text after the library group"),
    ("cell (\"x\") { }\n", "does not hold a library group"),
])
def test_garbled_liberty_fails(text, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.read(text)


def test_verilog_delay_is_the_stated_table_point():
    text = liberty.write(TT, ["CLKINV_1"], {"CLKINV_1": figures(0.0027, 0.0025)})
    model = verilog.write(text, "CLKINV_1", (1, 0), "lib/test.lib")
    assert "(A => Y) = (0.070, 0.070);" in model
    assert "input slew 0.12 ns and load 0.001 pF" in model
    for outside in ((2, 0), (0, 2), (-1, 0), (0, -1)):
        with pytest.raises(liberty.LibertyError, match="has no point"):
            verilog.write(text, "CLKINV_1", outside, "lib/test.lib")


@pytest.mark.parametrize("name", ["CLKINV_1", "TIEHL", "TAP"])
def test_committed_verilog_compiles_with_and_without_power_pins(name, tmp_path):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    path = pathlib.Path(__file__).parents[1] / "verilog" / f"{name}.v"
    for defines in ([], ["-DUSE_POWER_PINS"]):
        done = subprocess.run([iverilog, "-g2012", *defines, "-o", str(tmp_path / "out.vvp"), str(path)], capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
    print(f"{name}.v compiles with and without USE_POWER_PINS")


# the whole run

def run(module, build, *words):
    return subprocess.run([sys.executable, "-m", module, "--build", str(build), *words], cwd=ROOT, capture_output=True, text=True)


def committed():
    return {path: path.read_bytes() for folder in ("lef", "lib", "verilog", "cells/spice") for path in sorted((ROOT / folder).glob("*"))}


def test_characterise_writes_views_under_build_only(tmp_path):
    before = committed()
    build = tmp_path / "build"
    drawn_cells.copy_built(cells.CELLS, build)
    print("copied the cells as make library drew them; characterising them")
    done = run("scant.char", build, "-j", "2")
    assert done.returncode == 0, done.stderr
    for name in ("scant_tt_025C_1v80.lib", "scant_ss_100C_1v60.lib"):
        library = liberty.read((build / "views/lib" / name).read_text())
        assert [cell.args[0] for cell in library.find("cell")] == list(cells.CELLS)
    assert "specify" in (build / "views/verilog/CLKINV_1.v").read_text()
    assert committed() == before
    print(done.stdout.strip())


def test_characterise_without_a_layout_fails(tmp_path):
    build = tmp_path / "build"
    assert run("scant.build", build, "TAP").returncode == 0
    done = run("scant.char", build)
    assert done.returncode == 1
    measured = " ".join(name for name, module in cells.CELLS.items() if module.DEVICES)
    assert f"scant.char: signoff extract {measured} failed" in done.stderr
    assert not (build / "views/lib").exists()


def test_liberty_driver_is_a_straight_ramp_of_the_stated_slew():
    library = liberty.read(liberty.write(TT, ["CLKINV_1"], {"CLKINV_1": figures(0.0027, 0.0025)}))
    slews, voltages, times = liberty.values(library.one("normalized_driver_waveform"))
    assert slews == [0.02, 0.12]
    for slew, row in zip(slews, times):
        low, high = np.interp([0.2, 0.8], voltages, row)
        assert high - low == pytest.approx(slew)
    print("the default driver rises from 20 % to 80 % in exactly the input slew")
