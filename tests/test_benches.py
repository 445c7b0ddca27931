"""Supply-charge bench against the characteriser and hand figures."""

import os
import pathlib
import re

import pytest

import drawn_cells
from scant import bench, cells, char, spice
from scant import template as t

CELL = "CLKINV_1"
CORNER = "tt_025C_1v80"
BUILD = "build/benches"
CASES = pathlib.Path(__file__).parent / "cases" / "supply_charge"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
EPSILON0 = 8.8541878128e-12
NOMINAL_SLEW = 0.12


def say(text):
    print(f"  supply charge: {text}", flush=True)


@pytest.fixture(scope="module")
def measured():
    """The bench's figures and the characteriser's at the bench's slew and load, each run once on one layout."""
    say(f"copying {CELL} as make library drew it into {BUILD}")
    drawn_cells.copy_built([CELL], BUILD)

    say(f"running {bench.DECK} on {CELL} at {CORNER} through signoff sim")
    figures, seconds = bench.run(CORNER, BUILD, [f"mag={BUILD}/mag"])
    say(f"bench done in {seconds:.1f} s: " + ", ".join(f"{name} {value:.5g}" for name, value in figures.items()))

    say("extracting and characterising the same point")
    paths = char.extract([CELL], build=BUILD)
    ports = char.subckt_ports(paths[CELL], CELL)
    cell = char.Cell(CELL, ports, dict(cells.CELLS[CELL].FUNCTIONS), drive=1, slews=(NOMINAL_SLEW,),
                     loads=(figures["load_ff"] / 1000,), nominal=(0, 0))
    results, seconds = char.characterise([cell], [spice.corners()[CORNER]], paths, BUILD, cores=2)
    found = results[(CELL, CORNER)]
    say(f"characteriser done in {seconds:.1f} s")
    return figures, found, paths[CELL]


def ratio(name, value, reference):
    say(f"{name}: {value:.5g} against {reference:.5g}, ratio {value / reference:.4f}")
    return value / reference


# kit models

def parameters(path):
    """The plain numbers of .param lines, {name: value}; an expression takes its leading number."""
    found = {}
    for name, word in re.findall(r"(?im)^[.+]\s*(?:param\s+)?(\w+)\s*=\s*\{?([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", path.read_text()):
        found.setdefault(name.lower(), float(word))
    return found


def model_bin(device, length, width):
    """The parameters of the kit's bin for a device at a length and width in um, with the oxide ratio applied."""
    text = (KIT / "continuous" / "models_fet.spice").read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{device}\s.*?^\.ends", text)
    assert body, f"the kit defines no subcircuit {device}"
    inner = re.search(rf"(?im)^m{device}\s+\S+\s+\S+\s+\S+\s+\S+\s+(\w+)", body.group(0))
    assert inner, f"{device} calls no model in the kit"
    nominal = parameters(KIT / "continuous" / "models_global.spice")["sw_tox_lv_nom"]
    corner = parameters(KIT / "continuous" / "parameters_fet_tt.spice")["sw_tox_lv_corner"]
    chosen = []
    for block in re.findall(rf"(?im)^\.model\s+{inner.group(1)}\.\d+\s+\w+\s*\n((?:\+.*\n)+)", body.group(0)):
        words = re.sub(r"\s*=\s*", "=", " ".join(line[1:] for line in block.splitlines()))
        values = dict(re.findall(r"(\w+)=(\{[^}]*\}|\S+)", words))
        # bins are in metres; compare in nm to keep 0.15e-6 inside a bin that starts at 1.5e-7
        if (round(float(values["lmin"]) * 1e9, 3) <= round(length * 1000, 3) < round(float(values["lmax"]) * 1e9, 3)
                and round(float(values["wmin"]) * 1e9, 3) <= round(width * 1000, 3) < round(float(values["wmax"]) * 1e9, 3)):
            chosen.append(values)
    assert len(chosen) == 1, f"{device} at L {length} um, W {width} um falls in {len(chosen)} bins"
    values = chosen[0]

    def number(key):
        word = values[key]
        if match := re.fullmatch(r"\{([-+0-9.eE]+)/sw_func_tox_lv_ratio\}", word):
            return float(match.group(1)) / (corner / nominal)
        return float(word)

    return {key: number(key) for key in ("toxe", "epsrox", "cgso", "cgdo")}


def wiring(netlist, pin, output):
    """The extracted capacitance on a pin in fF, its coupling to the output counted twice, since both swing."""
    total = 0.0
    for first, second, farads in re.findall(r"(?im)^c\w*\s+(\S+)\s+(\S+)\s+(\S+)", pathlib.Path(netlist).read_text()):
        if pin in (first, second):
            total += float(farads) * (2 if output in (first, second) else 1)
    return total * 1e15


def hand_capacitance(netlist):
    """Gate area times the oxide capacitance, plus overlap and wiring, in fF."""
    total, parts = 0.0, []
    for device in cells.devices(CELL, cells.read_sizes(CELL)):
        width, length = device.width / 1000, t.GATE_LENGTH / 1000
        kit = model_bin(device.model, length, width)
        cox = kit["epsrox"] * EPSILON0 / kit["toxe"]
        gate = cox * device.fingers * width * length * 1e3
        # the drain overlap sits on the output, which swings the other way, so it counts twice
        overlap = device.fingers * width * (kit["cgso"] + 2 * kit["cgdo"]) * 1e9
        parts.append(f"{device.name} {device.model} {device.fingers} x {width:g}/{length:g} um: toxe {kit['toxe']:.4g} m, "
                     f"Cox {cox * 1e3:.4g} fF/um2, gate {gate:.4g} fF, cgso {kit['cgso']:.4g} cgdo {kit['cgdo']:.4g} F/m, "
                     f"overlap {overlap:.4g} fF")
        total += gate + overlap
    wires = wiring(netlist, "A", "Y")
    parts.append(f"wiring on A {wires:.4g} fF")
    return total + wires, parts


# garbled output

@pytest.mark.parametrize("case, says", [pytest.param(case, says, id=case) for case, says in (
    ("empty", "printed no cpin_a_rise_ff"),
    ("failed", "can't read 'cpin_a_rise_ff      =  failed'"),
    ("garbled", "can't read 'energy_y_rise_fj    =  7.90#70e+00'"),
    ("truncated", "printed no energy_y_rise_fj, energy_y_fall_fj, load_ff, supply_v"),
    ("nan", "slew_a_fall_ns is nan"),
    ("twice", "cpin_a_fall_ff is printed twice"),
    ("unit", "can't read 'load_ff             =  4.00000e+01 pF'"),
)])
def test_garbled_bench_output_is_refused(case, says):
    say(f"reading the {case} case")
    with pytest.raises(bench.BenchError, match=re.escape(says)):
        bench.figures((CASES / f"{case}.txt").read_text(), case)


def test_whole_bench_output_is_read():
    figures = bench.figures((CASES / "good.txt").read_text(), "good")
    say(f"read {len(figures)} figures from the good case")
    assert figures["cpin_a_rise_ff"] == 2.69986 and figures["supply_v"] == 1.8


def test_bench_at_an_unknown_corner_fails_clearly():
    say("running the bench at a corner that the limits don't name")
    with pytest.raises(bench.BenchError, match="exited with"):
        bench.run("no_such_corner", BUILD)


# pin capacitance

def test_bench_runs_at_the_nominal_slew_and_stated_load(measured):
    figures, _, _ = measured
    assert figures["supply_v"] == spice.corners()[CORNER].vdd
    assert figures["load_ff"] == 40
    for edge in ("rise", "fall"):
        assert abs(ratio(f"A {edge} slew (ns), bench against nominal", figures[f"slew_a_{edge}_ns"], NOMINAL_SLEW) - 1) < 0.05


def test_pin_capacitance_against_the_characteriser(measured):
    figures, found, _ = measured
    for edge in ("rise", "fall"):
        theirs = found["pins"]["A"][f"{edge}_capacitance"] * 1000
        assert abs(ratio(f"A {edge} capacitance (fF), bench against characteriser", figures[f"cpin_a_{edge}_ff"], theirs) - 1) < 0.02


def test_pin_capacitance_against_the_hand_figure(measured):
    # Read from the kit at tt, L 0.15 um (bins 48 and 40 of nshort_model and phighvt_model, oxide ratio 1):
    #   N toxe 4.148e-9 m, so Cox = 3.9 x 8.854e-12 / 4.148e-9 = 8.325 fF/um2, cgso = cgdo = 2.449e-10 F/m
    #   P toxe 4.23e-9 m, so Cox = 3.9 x 8.854e-12 / 4.23e-9 = 8.163 fF/um2, cgso = cgdo = 5.932e-11 F/m
    # gate: N 0.42 x 0.15 x 8.325 = 0.524 fF, P 2 x 0.71 x 0.15 x 8.163 = 1.739 fF
    # overlap, drain twice: N 0.42 x 3 x 0.2449 = 0.309 fF, P 1.42 x 3 x 0.05932 = 0.253 fF
    # wiring on A, A-Y twice: 0.046 + 0.190 + 0.090 + 0.047 + 2 x 0.072 = 0.518 fF
    # total 3.342 fF. A full swing moves less than Cox W L, because the channel forms only above
    # threshold, so the simulations come out near 0.81 of it.
    figures, found, netlist = measured
    hand, parts = hand_capacitance(netlist)
    for part in parts:
        say(part)
    for edge in ("rise", "fall"):
        assert abs(ratio(f"A {edge} capacitance (fF), bench against hand", figures[f"cpin_a_{edge}_ff"], hand) - 1) < 0.25
        theirs = found["pins"]["A"][f"{edge}_capacitance"] * 1000
        assert abs(ratio(f"A {edge} capacitance (fF), characteriser against hand", theirs, hand) - 1) < 0.25


# edge energy

def test_edge_energy_against_the_characteriser(measured):
    figures, found, _ = measured
    assert (found["arcs"][0]["related_pin"], found["arcs"][0]["pin"]) == ("A", "Y")
    for edge in ("rise", "fall"):
        theirs = found["arcs"][0][f"{edge}_energy"][0][0] * 1000
        assert abs(ratio(f"Y {edge} energy (fJ), bench against characteriser", figures[f"energy_y_{edge}_fj"], theirs) - 1) < 0.10
    leakage = {entry["when"]: entry["nw"] for entry in found["leakage"]}
    for state, name in (("!A", "leakage_a_low_nw"), ("A", "leakage_a_high_nw")):
        assert abs(ratio(f"leakage at {state} (nW), bench against characteriser", figures[name], leakage[state]) - 1) < 0.10


def test_raw_edge_energy_against_the_load(measured):
    # Into 40 fF the supply's charge on Y's rise is the load's C V^2 and a few percent for the cell's own
    # output and crowbar current; on Y's fall the load empties into ground, so the supply gives next to nothing.
    # A swapped edge, or a factor of 2, fails both bounds.
    figures, _, _ = measured
    load = figures["load_ff"] * figures["supply_v"] ** 2
    say(f"C V^2 = {figures['load_ff']:g} fF x {figures['supply_v']:g} V^2 = {load:.4g} fJ")
    assert 1.0 < ratio("Y rise raw energy (fJ) against C V^2", figures["energy_y_rise_raw_fj"], load) < 1.15
    assert abs(ratio("Y fall raw energy (fJ) against C V^2", figures["energy_y_fall_raw_fj"], load)) < 0.05
