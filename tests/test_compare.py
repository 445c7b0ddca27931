"""Kit comparison: FO4 load, ratios, areas, tables and one run."""

import math
import os
import pathlib
import re
import time

import pytest

import drawn_cells
from scant import build, char, compare, spice
from scant.compare import CompareError

ROOT = pathlib.Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
STOPS = CASES / "compare"
LEF = CASES / "compare_sizes.lef"
TT, SS = "tt_025C_1v80", "ss_100C_1v60"
INVERTERS = compare.Pair("CLKINV_1", "kit_inv_1", {"Y": "!A"})
DELAYS = compare.Pair("DLY4", "kit_delay", {"X": "A"}, corner_change=True)
STOP = compare.Stop(SS, "sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.5, ("Dsub", "Pclm"))
KIT_DELAY = "sky130_fd_sc_hd__dlygate4sd3_1"


def say(text):
    print(f"  compare: {text}", flush=True)


def figures(cell, corner, rise_cap=0.0027, fall_cap=0.0026, delay=0.1, energy=0.007, leakage=(0.001, 0.005)):
    """Made-up figures in the characteriser's form, one slew, FO4 and the fixed load."""
    load = compare.fo4_load({"pins": {"A": {"rise_capacitance": rise_cap, "fall_capacitance": fall_cap}}})
    row = [[delay, delay * 0.9]]
    return {"cell": cell, "corner": corner, "slews": [0.12], "loads": [load, compare.FIXED_LOAD], "nominal": [0, 0],
            "pins": {"A": {"rise_capacitance": rise_cap, "fall_capacitance": fall_cap}},
            "arcs": [{"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate", "side": {},
                      "cell_rise": row, "cell_fall": [[delay * 1.1, delay]], "rise_transition": row, "fall_transition": row,
                      "rise_energy": [[energy, energy]], "fall_energy": [[-energy / 3, -energy / 3]]}],
            "leakage": [{"when": "!A", "nw": leakage[0]}, {"when": "A", "nw": leakage[1]}]}


# FO4 load

@pytest.mark.parametrize("rise, fall", [(0.003, 0.002), (0.002, 0.003)])
def test_fo4_load_takes_the_larger_edge(rise, fall):
    load = compare.fo4_load({"pins": {"A": {"rise_capacitance": rise, "fall_capacitance": fall}}})
    assert load == pytest.approx(0.012)
    print(f"rise {rise} pF, fall {fall} pF: FO4 load {load} pF")


@pytest.mark.parametrize("first, second", [(0.002, 0.0035), (0.0035, 0.002)])
def test_fo4_load_takes_the_larger_pin(first, second):
    pins = {"A": {"rise_capacitance": first, "fall_capacitance": 0.001},
            "B": {"rise_capacitance": 0.001, "fall_capacitance": second}}
    assert compare.fo4_load({"pins": pins}) == pytest.approx(0.014)
    print(f"A {first} pF, B {second} pF: FO4 load 0.014 pF")


@pytest.mark.parametrize("pins, message", [
    ({}, "no input pin"),
    ({"A": {"rise_capacitance": 0.003}}, "no pins A fall_capacitance"),
    ({"A": {"rise_capacitance": 0.003, "fall_capacitance": "3 fF"}}, "is '3 fF', not a number"),
    ({"A": {"rise_capacitance": 0.003, "fall_capacitance": math.nan}}, "not a number"),
    ({"A": {"rise_capacitance": 0.003, "fall_capacitance": -0.001}}, "fall_capacitance of -0.001 pF"),
])
def test_fo4_load_of_missing_or_garbled_pins_fails(pins, message):
    with pytest.raises(CompareError, match=re.escape(message)):
        compare.fo4_load({"cell": "CLKINV_1", "corner": TT, "pins": pins})
    print(f"refused: {message}")


def test_fo4_load_without_pins_names_the_cell():
    with pytest.raises(CompareError, match=f"CLKINV_1 at {TT}: the figures give no input pin"):
        compare.fo4_load({"cell": "CLKINV_1", "corner": TT})


# ratios and areas

@pytest.mark.parametrize("ours, kit, expected", [(2.0, 4.0, 0.5), (4.0, 2.0, 2.0), (-1.5, -3.0, 0.5), (0.0, 2.0, 0.0)])
def test_ratio_is_ours_over_the_kits(ours, kit, expected):
    assert compare.ratio(ours, kit) == pytest.approx(expected)
    print(f"{ours} / {kit} = {expected}")


def test_ratio_over_a_zero_kit_figure_is_not_given():
    assert compare.ratio(1e-6, 0.0) is None


@pytest.mark.parametrize("ours, kit", [(math.nan, 1.0), (1.0, math.inf), (None, 1.0), (1.0, "2")])
def test_ratio_of_a_garbled_figure_fails(ours, kit):
    with pytest.raises(CompareError, match="no ratio"):
        compare.ratio(ours, kit)


def test_our_area_is_sites_on_the_row():
    assert compare.our_area("CLKINV_1") == pytest.approx(3 * 0.46 * 2.38)
    with pytest.raises(CompareError, match="no such library cell: CLKINV_9"):
        compare.our_area("CLKINV_9")


@pytest.mark.parametrize("name, size", [("demo__inv_1", (1.38, 2.72)), ("demo__inv_2", (2.3, 2.72))])
def test_lef_size_of_the_named_macro(name, size):
    assert compare.lef_size(LEF.read_text(), name, LEF.name) == pytest.approx(size)
    print(f"{name}: {size[0]} x {size[1]} um")


@pytest.mark.parametrize("name, message", [
    ("demo__garbled_1", "unreadable SIZE line 'SIZE 1.380 2.720 ;'"),
    ("demo__text_1", "unreadable SIZE line 'SIZE wide BY 2.720 ;'"),
    ("demo__unsized_1", "has 0 SIZE lines"),
    ("demo__inv_3", "has no MACRO demo__inv_3"),
    ("demo__inv", "has no MACRO demo__inv"),
])
def test_unreadable_lef_size_fails(name, message):
    with pytest.raises(CompareError, match=re.escape(message)):
        compare.lef_size(LEF.read_text(), name, LEF.name)
    print(f"{name} refused: {message}")


def test_kit_area_from_the_kits_lef():
    area = compare.kit_area("sky130_fd_sc_hd__clkinv_1")
    assert area == pytest.approx(1.38 * 2.72)
    print(f"sky130_fd_sc_hd__clkinv_1: {area:.4f} um2")


def test_kit_area_without_the_kits_lef_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CompareError, match="the kit has neither"):
        compare.kit_area("sky130_fd_sc_hd__clkinv_1")


# figures and tables

def test_compared_figures_in_report_units():
    found = compare.compared(figures("CLKINV_1", TT), figures("CLKINV_1", TT))
    assert found["A capacitance, rise (fF)"] == pytest.approx(2.7)
    assert found["FO4 load (fF)"] == pytest.approx(10.8)
    assert found["A to Y delay, fall, FO4 (ps)"] == pytest.approx(110)
    assert found["A to Y delay, rise, 10 fF (ps)"] == pytest.approx(90)
    assert found["A to Y energy, fall, 10 fF (fJ)"] == pytest.approx(-7 / 3)
    assert found["Leakage, A (pW)"] == pytest.approx(5)
    print(f"{len(found)} figures, first {next(iter(found))}")


@pytest.mark.parametrize("rise, fall", [(0.12, 0.1), (0.1, 0.12)])
def test_worst_edge_and_rise_fall_difference_take_either_edge(rise, fall):
    loaded = figures("CLKINV_1", TT)
    loaded["arcs"][0]["cell_rise"] = [[rise, 0.05]]
    loaded["arcs"][0]["cell_fall"] = [[fall, 0.06]]
    found = compare.compared(figures("CLKINV_1", TT), loaded)
    assert found["A to Y delay, worst edge, FO4 (ps)"] == pytest.approx(120)
    assert found["A to Y rise-fall difference, FO4 (ps)"] == pytest.approx(20)
    assert found["A to Y delay, worst edge, 10 fF (ps)"] == pytest.approx(60)
    assert found["A to Y rise-fall difference, 10 fF (ps)"] == pytest.approx(10)
    print(f"rise {rise} ns, fall {fall} ns: worst edge 120 ps, difference 20 ps")


def test_compared_without_a_loaded_run_gives_capacitance_and_leakage():
    found = compare.compared(figures("TIEHL", TT))
    assert not [label for label in found if "delay" in label or "FO4" in label]


@pytest.mark.parametrize("run, damage, message", [
    ("cpin", lambda found: found["pins"].pop("A"), "no pin A, which the arc A to Y starts from"),
    ("cpin", lambda found: found["pins"]["A"].pop("fall_capacitance"), "no pins A fall_capacitance"),
    ("cpin", lambda found: found["leakage"][1].pop("nw"), "no leakage 1 nw"),
    ("cpin", lambda found: found["leakage"][0].pop("when"), "leakage state 0 has no 'when'"),
    ("cpin", lambda found: found.pop("leakage"), "have no leakage"),
    ("loaded", lambda found: found["arcs"][0].pop("cell_fall"), "no arcs 0 cell_fall 0 0"),
    ("loaded", lambda found: found["loads"].__setitem__(1, 0.015), "not FO4 and 0.01 pF"),
    ("loaded", lambda found: found["arcs"][0]["rise_energy"][0].pop(), "no arcs 0 rise_energy 0 1"),
    ("loaded", lambda found: found.pop("arcs"), "the loaded run has no arcs"),
])
def test_compared_figures_with_a_missing_entry_fail(run, damage, message):
    both = {"cpin": figures("CLKINV_1", TT), "loaded": figures("CLKINV_1", TT)}
    damage(both[run])
    with pytest.raises(CompareError, match=re.escape(message)):
        compare.compared(both["cpin"], both["loaded"])
    print(f"refused: {message}")


def pair_figures(ours, kit):
    return {corner: (compare.compared(figures(INVERTERS.ours, corner, **ours), figures(INVERTERS.ours, corner, **ours)),
                     compare.compared(figures(INVERTERS.kit, corner, **kit), figures(INVERTERS.kit, corner, **kit)))
            for corner in (TT, SS)}


def test_table_gives_every_figure_at_each_corner_with_its_ratio():
    # ours larger in capacitance and leakage, smaller in delay and energy
    ours = {"rise_cap": 0.003, "fall_cap": 0.0025, "delay": 0.08, "energy": 0.006, "leakage": (0.002, 0.004)}
    kit = {"rise_cap": 0.002, "fall_cap": 0.0025, "delay": 0.1, "energy": 0.008, "leakage": (0.001, 0.005)}
    table = compare.rows(INVERTERS, (3.2844, 3.7536), pair_figures(ours, kit))
    text = compare.table_text(INVERTERS, table)
    print(text)
    lines = text.splitlines()
    assert lines[0] == "| Figure | Corner | CLKINV_1 | kit_inv_1 | Ratio |"
    assert "| Area (um2) | all | 3.284 | 3.754 | 0.88 |" in lines
    assert f"| A capacitance, rise (fF) | {TT} | 3 | 2 | 1.50 |" in lines
    assert f"| A capacitance, fall (fF) | {SS} | 2.5 | 2.5 | 1.00 |" in lines
    assert f"| FO4 load (fF) | {TT} | 12 | 10 | 1.20 |" in lines
    assert f"| A to Y delay, rise, FO4 (ps) | {SS} | 80 | 100 | 0.80 |" in lines
    assert f"| A to Y energy, fall, 10 fF (fJ) | {TT} | -2 | -2.667 | 0.75 |" in lines
    assert f"| Leakage, !A (pW) | {TT} | 2 | 1 | 2.00 |" in lines
    assert f"| Leakage, A (pW) | {SS} | 4 | 5 | 0.80 |" in lines
    assert f"| A to Y delay, worst edge, FO4 (ps) | {TT} | 88 | 110 | 0.80 |" in lines
    assert len(lines) == 2 + 1 + 2 * 17


def test_table_of_a_zero_kit_figure_gives_no_ratio():
    table = [("Leakage, no input (pW)", TT, 1e-6, -0.0)]
    assert compare.table_text(INVERTERS, table).splitlines()[-1] == f"| Leakage, no input (pW) | {TT} | 1e-06 | 0 | n/a |"


def test_table_with_a_figure_that_one_cell_lacks_fails():
    both = pair_figures({}, {})
    del both[SS][1]["Leakage, A (pW)"]
    with pytest.raises(CompareError, match=f"kit_inv_1 at {SS} has no Leakage, A \\(pW\\), which CLKINV_1 has"):
        compare.rows(INVERTERS, (1.0, 1.0), both)
    both = pair_figures({}, {})
    del both[TT][0]["A capacitance, fall (fF)"]
    with pytest.raises(CompareError, match=f"CLKINV_1 at {TT} has no A capacitance, fall \\(fF\\), which kit_inv_1 has"):
        compare.rows(INVERTERS, (1.0, 1.0), both)


def test_report_begins_with_its_generator_and_states_the_run():
    run = {"corners": [TT, SS], "cpin_load": 0.006, "extract": "signoff extract signoff/scant.toml CLKINV_1 kit_inv_1",
           "signoff": "signoff 0", "ngspice": "ngspice-45", "runs": 8, "commit": "commit 0000000", "date": "today",
           "seconds": 1.0, "cores": 2}
    table = compare.rows(INVERTERS, (3.2844, 3.7536), pair_figures({}, {"delay": 0.2}))
    text = compare.report_text([(INVERTERS, table), (INVERTERS, [("Area (um2)", "all", 1.0, 0.0)])], run)
    print(text)
    assert text.splitlines()[0] == "<!-- Generated by scant.compare; do not edit. -->"
    for fact in (f"{TT}, {SS}", "0.12 ns from 20 % to 80 %", "ngspice-45", "`signoff extract signoff/scant.toml CLKINV_1 kit_inv_1`",
                 "10 fF on every cell", "The ratio is n/a where the kit's figure is zero.", "## CLKINV_1 and kit_inv_1"):
        assert fact in text, fact


def test_run_outside_the_project_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert compare.main(["--build", str(tmp_path / "compare"), "--report", str(tmp_path / "report.md")]) == 1
    assert "no signoff/scant.toml here, so run from the project's root" in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists()
    print("refused outside the project's root")


def test_a_cell_without_a_kit_pair_is_refused(tmp_path, capsys):
    report = tmp_path / "report.md"
    assert compare.main(["CLKINV_1", "FILL_1", "--build", str(tmp_path / "compare"), "--report", str(report)]) == 1
    assert "no kit cell is paired with FILL_1" in capsys.readouterr().err
    assert not report.exists()
    assert [pair.ours for pair in compare.chosen(["TIEHL", "CLKINV_1"])] == ["CLKINV_1", "TIEHL"]
    assert [pair.ours for pair in compare.chosen([])] == [pair.ours for pair in compare.PAIRS]


# delay change from tt to ss

def timed(corner, rise, fall):
    """compared() figures of a buffer at one corner whose FO4 delays are rise and fall (ns)."""
    loaded = figures("DLY4", corner)
    loaded["arcs"][0]["pin"] = "X"
    loaded["arcs"][0]["cell_rise"] = [[rise, rise * 0.98]]
    loaded["arcs"][0]["cell_fall"] = [[fall, fall * 0.98]]
    return compare.compared(figures("DLY4", corner), loaded)


@pytest.mark.parametrize("tt, ss", [((0.4, 0.5), (0.75, 0.6)), ((0.5, 0.4), (0.6, 0.75))])
def test_delay_change_of_each_edge_and_of_the_worst_edge(tt, ss):
    found = compare.delay_change(timed(TT, *tt), timed(SS, *ss))
    rise, fall = (100 * (slow / typical - 1) for typical, slow in zip(tt, ss))
    assert found["A to X delay change, rise, FO4 (%)"] == pytest.approx(rise)
    assert found["A to X delay change, fall, FO4 (%)"] == pytest.approx(fall)
    # the worst edge is the rise at one corner and the fall at the other, 0.5 ns at tt and 0.75 ns at ss
    assert found["A to X delay change, worst edge, FO4 (%)"] == pytest.approx(50)
    assert found["A to X delay change, worst edge, 10 fF (%)"] == pytest.approx(50)
    assert not [label for label in found if "difference" in label or "energy" in label]
    assert len(found) == 6
    say(f"tt {tt} ns, ss {ss} ns: rise {rise:+.1f} %, fall {fall:+.1f} %, worst edge +50 %")


@pytest.mark.parametrize("damage, message", [
    (lambda typical, slow: slow.pop("A to X delay, fall, FO4 (ps)"), f"the figures at {SS} have no A to X delay, fall, FO4 (ps)"),
    (lambda typical, slow: typical.__setitem__("A to X delay, rise, 10 fF (ps)", 0.0), "no change of A to X delay, rise, 10 fF (ps) from 0.0"),
    (lambda typical, slow: typical.__setitem__("A to X delay, rise, FO4 (ps)", -400.0), "from -400.0"),
    (lambda typical, slow: slow.__setitem__("A to X delay, worst edge, FO4 (ps)", math.nan), "to nan at"),
    (lambda typical, slow: slow.__setitem__("A to X delay, rise, FO4 (ps)", "750 ps"), "to '750 ps' at"),
    (lambda typical, slow: [typical.pop(label) for label in list(typical) if " delay, " in label], f"have no delay, so there is no change to {SS}"),
])
def test_delay_change_of_missing_or_garbled_delays_fails(damage, message):
    typical, slow = timed(TT, 0.4, 0.5), timed(SS, 0.75, 0.6)
    damage(typical, slow)
    with pytest.raises(CompareError, match=re.escape(message)):
        compare.delay_change(typical, slow)
    say(f"refused: {message}")


def delay_figures(kit_at_ss):
    return {TT: (timed(TT, 0.8, 0.75), timed(TT, 0.65, 0.67)), SS: (timed(SS, 1.38, 1.27), kit_at_ss)}


def test_table_gives_the_delay_change_of_both_cells():
    table = compare.rows(DELAYS, (12.04, 10.01), delay_figures(timed(SS, 1.1, 1.2)))
    text = compare.table_text(DELAYS, table)
    print(text)
    lines = text.splitlines()
    assert f"| A to X delay change, rise, FO4 (%) | {TT} to {SS} | 72.5 | 69.23 | 1.05 |" in lines
    assert f"| A to X delay change, fall, FO4 (%) | {TT} to {SS} | 69.33 | 79.1 | 0.88 |" in lines
    assert f"| A to X delay change, worst edge, FO4 (%) | {TT} to {SS} | 72.5 | 79.1 | 0.92 |" in lines
    assert len(lines) == 2 + 1 + 2 * 17 + 6
    assert compare.rows(INVERTERS, (1.0, 1.0), pair_figures({}, {}))[-1][1] == SS


def test_table_of_a_stopped_kit_run_says_not_simulated():
    reason = compare.stop_reason((STOPS / "stop_ss.txt").read_text(), (STOPS / "kit_delay.spice").read_text(), STOP)
    table = compare.rows(DELAYS, (12.04, 10.01), delay_figures(reason))
    lines = compare.table_text(DELAYS, table).splitlines()
    assert f"| A to X delay, rise, FO4 (ps) | {TT} | 800 | 650 | 1.23 |" in lines
    assert f"| A to X delay, rise, FO4 (ps) | {SS} | 1380 | not simulated | n/a |" in lines
    assert f"| Leakage, A (pW) | {SS} | 5 | not simulated | n/a |" in lines
    assert f"| A to X delay change, worst edge, FO4 (%) | {TT} to {SS} | 72.5 | not simulated | n/a |" in lines
    assert len(lines) == 2 + 1 + 2 * 17 + 6
    run = {"corners": [TT, SS], "cpin_load": 0.006, "extract": "signoff extract", "signoff": "signoff 0", "ngspice": "ngspice-45",
           "runs": 7, "commit": "commit 0000000", "date": "today", "seconds": 1.0, "cores": 2}
    text = compare.report_text([(DELAYS, table)], run, {("kit_delay", SS): reason})
    print(text)
    assert (f"kit_delay was not simulated at {SS}, because ngspice stops at BSIM4's parameter check of sky130_fd_pr__pfet_01v8_hvt "
            f"at W 0.42 um, L 0.5 um (model phighvt_model.46), where Dsub = -0.139631 is negative and Pclm = -0.186547 is not positive. "
            f"Its figures at {SS} and its delay change from {TT} to {SS} say not simulated, and their ratio is n/a.") in text
    assert f"The delay change from {TT} to {SS} is 100 (ss / tt - 1) in percent" in text
    assert "where the kit's figure is zero" not in text


@pytest.mark.parametrize("sides, message", [
    ((None, "a reason"), "None is neither figures nor a reason"),
    (("a reason", "another reason"), f"neither DLY4 nor kit_delay was simulated at {SS}"),
])
def test_table_of_a_corner_without_figures_fails(sides, message):
    figures = delay_figures(None)
    figures[SS] = sides
    with pytest.raises(CompareError, match=re.escape(message)):
        compare.rows(DELAYS, (1.0, 1.0), figures)
    say(f"refused: {message}")


def test_table_without_the_slow_corner_gives_no_change():
    figures = delay_figures(None)
    del figures[SS]
    with pytest.raises(CompareError, match=f"no figures at {SS}, so no change from {TT} to {SS}"):
        compare.rows(DELAYS, (1.0, 1.0), figures)


# the kit cell that ngspice stops at ss

@pytest.mark.parametrize("word, value", [("0.42", 0.42), ("420000u", 0.42), ("500000U", 0.5), ("1.5e-1", 0.15), ("2meg", 2e6)])
def test_spice_number_with_its_scale(word, value):
    assert compare.spice_number(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["0.42um", "w", "", "0.4.2"])
def test_spice_number_that_is_garbled_fails(word):
    with pytest.raises(CompareError, match="is not a SPICE number"):
        compare.spice_number(word)


def kit_schematic():
    """The kit's own netlist of its delay cell, whose sizes carry the u suffix."""
    text = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice").read_text()
    match = re.search(rf"^\.subckt {KIT_DELAY} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    assert match, f"the kit's netlist has no .subckt {KIT_DELAY}"
    return match.group(0)


@pytest.mark.parametrize("netlist", ["kit_delay.spice", "the kit's schematic"])
def test_the_known_stop_gives_its_reason(netlist):
    text = kit_schematic() if netlist == "the kit's schematic" else (STOPS / netlist).read_text()
    reason = compare.stop_reason((STOPS / "stop_ss.txt").read_text(), text, STOP)
    assert reason == ("ngspice stops at BSIM4's parameter check of sky130_fd_pr__pfet_01v8_hvt at W 0.42 um, L 0.5 um "
                      "(model phighvt_model.46), where Dsub = -0.139631 is negative and Pclm = -0.186547 is not positive")
    say(f"{netlist}: {reason}")


@pytest.mark.parametrize("log, netlist, stop", [
    ("stop_other_parameter.txt", "kit_delay.spice", STOP),
    ("stop_nfet.txt", "kit_delay.spice", STOP),
    ("stop_after_error.txt", "kit_delay.spice", STOP),
    ("timestep.txt", "kit_delay.spice", STOP),
    ("stop_ss.txt", "kit_delay_short.spice", STOP),
    ("stop_ss.txt", "kit_delay.spice", compare.Stop(SS, "sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.5, ("Dsub",))),
    ("stop_ss.txt", "kit_delay.spice", compare.Stop(SS, "sky130_fd_pr__pfet_01v8", 0.42, 0.5, ("Dsub", "Pclm"))),
    ("stop_ss.txt", "kit_delay.spice", compare.Stop(SS, "sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.15, ("Dsub", "Pclm"))),
])
def test_another_stop_is_not_the_known_one(log, netlist, stop):
    assert compare.stop_reason((STOPS / log).read_text(), (STOPS / netlist).read_text(), stop) is None
    say(f"{log} on {netlist}, {stop.model} at L {stop.length} um: not the known stop")


def fake_runs(monkeypatch, log):
    """char.characterise that stops kit_delay at ss with the given ngspice log and gives figures of every other run."""
    def characterise(cells, corners, paths, build, cores=None):
        found = {}
        for cell in cells:
            for corner in corners:
                if (cell.name, corner.name) == ("kit_delay", SS):
                    folder = pathlib.Path(build) / "char" / cell.name / corner.name
                    if log:
                        folder.mkdir(parents=True, exist_ok=True)
                        (folder / "deck.log").write_text((STOPS / log).read_text())
                    raise spice.SpiceError(f"{folder / 'deck.sp'}: ngspice says 'Fatal: ...'")
                found[(cell.name, corner.name)] = figures(cell.name, corner.name)
        return found, 0.1
    monkeypatch.setattr(char, "characterise", characterise)


def delay_run(tmp_path, corner_name):
    cells = [char.Cell(name, ("A", "VGND", "VNB", "VPB", "VPWR", "X"), {"X": "A"}) for name in ("DLY4", "kit_delay")]
    corner = spice.corners()[corner_name]
    return compare.characterise(cells, corner, {"DLY4": STOPS / "kit_delay.spice", "kit_delay": STOPS / "kit_delay.spice"},
                                tmp_path, 2, {("kit_delay", SS): STOP}, log=say)


def test_a_known_stop_is_reported_with_its_reason(tmp_path, monkeypatch):
    fake_runs(monkeypatch, "stop_ss.txt")
    found, stopped = delay_run(tmp_path, SS)
    assert list(found) == [("DLY4", SS)]
    assert list(stopped) == [("kit_delay", SS)]
    assert "Dsub = -0.139631 is negative" in stopped[("kit_delay", SS)]
    found, stopped = delay_run(tmp_path, TT)
    assert list(found) == [("DLY4", TT), ("kit_delay", TT)] and not stopped


@pytest.mark.parametrize("log, error, message", [
    ("timestep.txt", spice.SpiceError, "ngspice says"),
    ("stop_nfet.txt", spice.SpiceError, "ngspice says"),
    (None, CompareError, "there is no .*deck.log to tell whether it is the known stop"),
])
def test_another_failure_of_the_watched_run_fails(tmp_path, monkeypatch, log, error, message):
    fake_runs(monkeypatch, log)
    with pytest.raises(error, match=message):
        delay_run(tmp_path, SS)
    say(f"{log or 'no log'}: refused with {error.__name__}")


# one run

def test_end_to_end_into_a_tmp_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    start = time.monotonic()
    print("drawing CLKINV_1 and TIEHL", flush=True)
    assert build.main(["--build", str(tmp_path / "library"), "CLKINV_1", "TIEHL"]) == 0
    report = tmp_path / "kit_comparison.md"
    status = compare.main(["CLKINV_1", "TIEHL", "--build", str(tmp_path / "compare"), "--report", str(report), "--cores", "2",
                           "-D", f"mag={tmp_path / 'library' / 'mag'}"])
    seconds = time.monotonic() - start
    print(f"finished in {seconds:.1f} s", flush=True)
    assert status == 0
    assert seconds < 60

    text = report.read_text()
    assert text.startswith("<!-- Generated by scant.compare; do not edit. -->\n")
    assert re.search(r"\| Simulator \| ngspice-\d+, 12 runs", text)
    for pair in compare.PAIRS:
        assert (f"## {pair.ours} and {pair.kit}" in text) == (pair.ours in ("CLKINV_1", "TIEHL"))
    rows = [line.strip("| ").split(" | ") for line in text.splitlines()
            if line.startswith("| ") and line.split(" | ")[1:2] in (["all"], [TT], [SS])]
    assert all(len(row) == 5 for row in rows)
    for label in ("Area (um2)", "A capacitance, rise (fF)", "A to Y delay, fall, FO4 (ps)", "A to Y energy, rise, 10 fF (fJ)", "Leakage, !A (pW)"):
        found = [row for row in rows if row[0] == label]
        # two pairs of areas, two corners of every other figure
        assert len(found) == 2, label
        for row in found:
            assert all(math.isfinite(float(value)) for value in row[2:]), row
    print(f"{len(rows)} figure rows in {report.name}")


def test_delay_pair_with_the_kit_cell_stopped_at_ss(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    drawn_cells.drawn("DLY4")
    report = tmp_path / "kit_comparison.md"
    say(f"comparing DLY4 as make library drew it with {KIT_DELAY}")
    start = time.monotonic()
    status = compare.main(["DLY4", "--build", str(tmp_path / "compare"), "--report", str(report), "--cores", "2",
                           "-D", f"mag={drawn_cells.BUILD / 'mag'}"])
    say(f"finished in {time.monotonic() - start:.1f} s")
    assert status == 0

    text = report.read_text()
    assert re.search(rf"{KIT_DELAY} was not simulated at {SS}, because ngspice stops at BSIM4's parameter check of "
                     r"sky130_fd_pr__pfet_01v8_hvt at W 0.42 um, L 0.5 um \(model phighvt_model\.\d+\), where Dsub = \S+ is negative "
                     r"and Pclm = \S+ is not positive\.", text)
    rows = [line.strip("| ").split(" | ") for line in text.splitlines() if line.startswith("| ") and " delay" in line]
    for label in ("A to X delay, rise, FO4 (ps)", "A to X delay, fall, FO4 (ps)"):
        (typical,), (slow,) = ([row for row in rows if row[0] == label and row[1] == corner] for corner in (TT, SS))
        assert all(float(value) > 0 for value in (typical[2], typical[3], slow[2])), (typical, slow)
        assert slow[3:] == ["not simulated", "n/a"]
        say(f"{label}: DLY4 {typical[2]} and {slow[2]} ps, kit {typical[3]} ps at {TT}")
    changes = [row for row in rows if row[1] == f"{TT} to {SS}"]
    assert len(changes) == 6
    for row in changes:
        assert 0 < float(row[2]) < 200 and row[3:] == ["not simulated", "n/a"], row
