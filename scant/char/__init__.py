"""Characterisation benches."""

import dataclasses
import hashlib
import itertools
import json
import pathlib
import re
import subprocess
import time

from .. import spice
from . import logic, measure
from .measure import MeasureError

# input slews (20 % to 80 %, ns) and loads of a drive-1 cell (pF); loads scale with the drive
SLEWS = (0.02, 0.05, 0.12, 0.3, 0.75)
LOADS = (0.001, 0.0025, 0.006, 0.015, 0.04)
# the table point of the library's nominal input slew and load
NOMINAL = (2, 2)
LOW, HIGH = 0.2, 0.8
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "gnd", "VNB": "gnd"}
START = 50e-12
# Leakage is kept to 1e-7 nW. Below that an operating point gives rounding noise: TIEHL, whose devices
# have no voltage across them, comes out anywhere from 1e-19 to 5e-17 W as the deck changes.
LEAKAGE_DIGITS = 7


class CharError(Exception):
    """A cell that can't be characterised, with the reason."""


@dataclasses.dataclass(frozen=True)
class Cell:
    """What the benches need of a cell: its ports in netlist order and its output functions."""
    name: str
    ports: tuple
    functions: dict
    drive: int = 1
    slews: tuple = SLEWS
    loads: tuple = ()
    nominal: tuple = NOMINAL
    latency: float = 0.0  # s added to every transient, for a cell whose inner stages hold the output back

    @property
    def load_index(self):
        """The table's loads in pF, the drive-1 loads times the drive unless given."""
        return tuple(self.loads) or tuple(round(value * self.drive, 9) for value in LOADS)

    @property
    def inputs(self):
        return tuple(port for port in self.ports if port not in SUPPLIES and port not in self.functions)

    @property
    def outputs(self):
        return tuple(port for port in self.ports if port in self.functions)

    def trees(self):
        trees = {}
        for output, text in self.functions.items():
            try:
                trees[output] = logic.parse(text)
            except logic.FunctionError as error:
                raise CharError(f"{self.name}: function of {output}: {error}") from None
            if stray := [pin for pin in logic.pins(trees[output]) if pin not in self.inputs]:
                raise CharError(f"{self.name}: function of {output} reads {', '.join(stray)}, which is not an input")
        return trees

    def arcs(self):
        """(input, output, sense, side state) of every arc, taking the first side state that passes the edge."""
        found = []
        for output, tree in self.trees().items():
            for pin in self.inputs:
                kind, passing = logic.sense(tree, pin, self.inputs)
                if kind == "non_unate":
                    raise CharError(f"{self.name}: {pin} to {output} is not unate, which the benches don't measure yet")
                if kind:
                    found.append((pin, output, kind, passing[0]))
        return found

    def states(self):
        return [dict(zip(self.inputs, values)) for values in itertools.product((0, 1), repeat=len(self.inputs))]


def drive(name):
    """The drive in a cell's name (CLKINV_4 gives 4), 1 where it has none."""
    match = re.search(r"_(\d+)$", name)
    return int(match.group(1)) if match else 1


def subckt_ports(netlist, name):
    """The ports of the named subcircuit, in order."""
    try:
        text = pathlib.Path(netlist).read_text()
    except FileNotFoundError:
        raise CharError(f"{name}: no netlist {netlist}") from None
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise CharError(f"{name}: {netlist} has no .subckt {name}")
    return tuple(match.group(1).split())


@dataclasses.dataclass(frozen=True)
class Point:
    pin: str
    output: str
    rising: bool
    slew: int
    load: int


def table_points(cell):
    points = []
    for pin, output, _, _ in cell.arcs():
        for rising in (True, False):
            for slew in range(len(cell.slews)):
                for load in range(len(cell.load_index)):
                    points.append(Point(pin, output, rising, slew, load))
    return points


def columns(cell):
    return ([f"v({port.lower()})" for port in cell.inputs + cell.outputs]
            + [f"i(v{port.lower()})" for port in cell.inputs]
            + [f"i(vsupply_{port.lower()})" for port in cell.ports if port in SUPPLIES])


def deck(cell, corner, netlist):
    """One deck for every table point and leakage state of the cell at the corner."""
    vdd = corner.vdd
    level = {"vdd": vdd, "gnd": 0.0}
    supplies = [port for port in cell.ports if port in SUPPLIES]
    arcs = {(pin, output): side for pin, output, _, side in cell.arcs()}
    lines = [f"* {cell.name} characterisation at {corner.name}", spice.models(corner), f".temp {corner.temp:g}",
             f'.include "{pathlib.Path(netlist).resolve()}"',
             f"xdut {' '.join(port.lower() for port in cell.ports)} {cell.name}"]
    lines += [f"vsupply_{port.lower()} {port.lower()} 0 {level[SUPPLIES[port]]:g}" for port in supplies]
    lines += [f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    lines += [f"cload_{output.lower()} {output.lower()} 0 1e-18" for output in cell.outputs]

    # a constant output may hold itself either way, as the tie cell's two devices do, so start it at its level
    trees = cell.trees()
    lines += [f".nodeset v({output.lower()})={logic.evaluate(tree, {}) * vdd:g}" for output, tree in trees.items() if not logic.pins(tree)]
    lines += [".option klu method=gear reltol=1e-4 chgtol=1e-16", ".control", "set wr_singlescale", "set wr_vecnames"]
    saved = " ".join(columns(cell))
    for index, point in enumerate(table_points(cell)):
        side = arcs[(point.pin, point.output)]
        ramp = cell.slews[point.slew] * 1e-9 / (HIGH - LOW)
        load = cell.load_index[point.load] * 1e-12
        stop = START + 2 * ramp + 0.3e-9 + 1e5 * load / cell.drive + cell.latency
        step = max(min(ramp / 25, 10e-12), 0.5e-12)
        start, end = (0.0, vdd) if point.rising else (vdd, 0.0)
        for pin in cell.inputs:
            if pin == point.pin:
                lines.append(f"alter @v{pin.lower()}[pwl] = [ 0 {start:g} {START:.6g} {start:g} {START + ramp:.6g} {end:g} 1 {end:g} ]")
            else:
                lines.append(f"alter @v{pin.lower()}[pwl] = [ 0 {side[pin] * vdd:g} 1 {side[pin] * vdd:g} ]")
        for output in cell.outputs:
            lines.append(f"alter cload_{output.lower()} = {load if output == point.output else 1e-18:.6g}")
        lines += [f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", f"wrdata point{index}.txt {saved}", "destroy all"]

    # leakage with gmin far below the devices' own leakage
    lines.append("option gmin=1e-15")
    for index, state in enumerate(cell.states()):
        for pin in cell.inputs:
            lines.append(f"alter @v{pin.lower()}[pwl] = [ 0 {state[pin] * vdd:g} 1 {state[pin] * vdd:g} ]")
        drawn = [f"{vdd:g} * i(vsupply_{port.lower()})" for port in supplies if SUPPLIES[port] == "vdd"]
        drawn += [f"{state[pin] * vdd:g} * i(v{pin.lower()})" for pin in cell.inputs]
        lines += ["op", f"let leakage{index} = -({' + '.join(drawn)})", f"print leakage{index}"]
        for output in cell.outputs:
            lines += [f"let level{index}_{output.lower()} = v({output.lower()})", f"print level{index}_{output.lower()}"]
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def figures(cell, corner, netlist, folder, output):
    """Delay, transition, energy, pin capacitance and leakage from the waveforms and prints of one run."""
    vdd = corner.vdd
    names = columns(cell)
    states = cell.states()
    leakage = spice.printed(output, [f"leakage{index}" for index in range(len(states))], folder / "deck.sp")
    leaks = [leakage[f"leakage{index}"] for index in range(len(states))]

    # leakage counts only where every output sits at its function's level
    trees = cell.trees()
    for index, state in enumerate(states):
        levels = spice.printed(output, [f"level{index}_{name.lower()}" for name in cell.outputs], folder / "deck.sp")
        for name, tree in trees.items():
            level, wanted = levels[f"level{index}_{name.lower()}"], logic.evaluate(tree, state) * vdd
            if abs(level - wanted) > 0.1 * vdd:
                raise CharError(f"{folder / 'deck.sp'}: {cell.name} at {corner.name}: with {logic.when(state) or 'no input'}, {name} sits at "
                                f"{level:.4g} V, not within 10 % of {wanted:g} V, so its leakage is not that state's")
    arcs = {(pin, output): (kind, side) for pin, output, kind, side in cell.arcs()}
    tables = {}
    charges = {}
    for index, point in enumerate(table_points(cell)):
        wave = spice.waveform(folder / f"point{index}.txt", names)
        kind, side = arcs[(point.pin, point.output)]
        rises = point.rising != (kind == "negative_unate")
        where = (f"{folder / 'deck.sp'}: {cell.name} at {corner.name}, {point.pin} {'rising' if point.rising else 'falling'}, "
                 f"slew {cell.slews[point.slew]:g} ns, load {cell.load_index[point.load]:g} pF")
        t, vin, vout = wave["time"], wave[f"v({point.pin.lower()})"], wave[f"v({point.output.lower()})"]
        try:
            into, _ = measure.edge(t, vin, vdd, point.rising, 0.0, LOW, HIGH)
            out, transition = measure.edge(t, vout, vdd, rises, START, LOW, HIGH)
        except MeasureError as error:
            raise CharError(f"{where}: {error}") from None
        if not measure.settled(vout, vdd if rises else 0.0, vdd):
            raise CharError(f"{where}: {point.output} ends at {vout[-1]:.4g} V, not within 1 % of its rail; the run is too short")

        # energy from the supplies less leakage and, on a rising output, the load's C V^2
        before = {**side, point.pin: int(not point.rising)}
        after = {**side, point.pin: int(point.rising)}
        leak = leaks[states.index(before)] * into + leaks[states.index(after)] * (t[-1] - into)
        drawn = sum(vdd * -measure.charge(t, wave[f"i(vsupply_{port.lower()})"])
                    for port in cell.ports if SUPPLIES.get(port) == "vdd")
        load = cell.load_index[point.load] * 1e-12
        energy = drawn - leak - (load * vdd ** 2 if rises else 0.0)
        swing = -measure.charge(t, wave[f"i(v{point.pin.lower()})"]) / (vdd if point.rising else -vdd)

        key = (point.pin, point.output)
        table = tables.setdefault(key, {name: [[None] * len(cell.load_index) for _ in cell.slews] for name in
                                        ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy")})
        edge = "rise" if rises else "fall"
        table[f"cell_{edge}"][point.slew][point.load] = (out - into) * 1e9
        table[f"{edge}_transition"][point.slew][point.load] = transition * 1e9
        table[f"{edge}_energy"][point.slew][point.load] = energy * 1e12
        charges.setdefault(point.pin, {"rise": {}, "fall": {}})["rise" if point.rising else "fall"][(point.slew, point.load)] = swing * 1e12

    pins = {}
    for pin, edges in charges.items():
        values = [value for edge in edges.values() for value in edge.values()]
        if min(values) <= 0:
            raise CharError(f"{folder / 'deck.sp'}: {cell.name} at {corner.name}: {pin} takes a charge of the wrong sign, {min(values):.4g} pF over its swing")
        pins[pin] = {"rise_capacitance": edges["rise"][cell.nominal], "fall_capacitance": edges["fall"][cell.nominal],
                     "least": min(values), "greatest": max(values)}
    return {
        "cell": cell.name, "corner": corner.name, "vdd": vdd, "temp": corner.temp,
        "netlist": str(netlist), "netlist_sha256": hashlib.sha256(pathlib.Path(netlist).read_bytes()).hexdigest(),
        "slews": list(cell.slews),
        "loads": list(cell.load_index),
        "nominal": list(cell.nominal),
        "pins": pins,
        "arcs": [{"related_pin": pin, "pin": output, "timing_sense": arcs[(pin, output)][0],
                  "side": arcs[(pin, output)][1], **table} for (pin, output), table in tables.items()],
        "leakage": [{"when": logic.when(state), "nw": round(value * 1e9, LEAKAGE_DIGITS)} for state, value in zip(states, leaks)],
    }


def characterise(cells, corners, netlists, build, cores=None):
    """Every cell at every corner, one ngspice process each, in parallel; returns {(cell, corner): figures}."""
    jobs, keys = [], []
    for cell in cells:
        for corner in corners:
            folder = pathlib.Path(build) / "char" / cell.name / corner.name
            jobs.append((deck(cell, corner, netlists[cell.name]), folder, "deck"))
            keys.append((cell, corner, folder))
    start = time.monotonic()
    runs = spice.run_many(jobs, cores)
    results = {}
    for (cell, corner, folder), run in zip(keys, runs):
        found = figures(cell, corner, netlists[cell.name], folder, run.output)
        found["seconds"] = round(run.seconds, 1)
        (folder / "figures.json").write_text(json.dumps(found, indent=1) + "\n")
        results[(cell.name, corner.name)] = found
    return results, time.monotonic() - start


def extract(names, config="signoff/scant.toml", build="build", cores=None, defines=()):
    """Extract the named cells, the library's as drawn under build/mag (or the mag= of defines) or the kit's,
    by `signoff extract` into build/extracted; returns their paths."""
    folder = pathlib.Path(build) / "extracted"
    command = ["signoff", "extract", config, *names, "--to", str(folder), "--out", str(pathlib.Path(build) / "char" / "extract")]
    if not any(define.startswith("mag=") for define in defines):
        # the build's own layouts against the build's own schematics, so a cell not yet committed extracts too
        defines = [f"mag={pathlib.Path(build) / 'mag'}", f"spice={pathlib.Path(build) / 'views' / 'spice'}", *defines]
    command += [f"-D{define}" for define in defines] + (["-j", str(cores)] if cores else [])
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise CharError("signoff is not on PATH, so no cell can be extracted") from None
    paths = {name: folder / f"{name}.spice" for name in names}
    if done.returncode or any(not path.is_file() for path in paths.values()):
        raise CharError(f"signoff extract {' '.join(names)} failed: {spice.tail(done.stdout + done.stderr, 6)}")
    return paths


def library_cell(name, netlist):
    """A library cell as the benches see it, its ports read from the extracted netlist."""
    from .. import cells
    if name not in cells.CELLS:
        raise CharError(f"no such cell: {name} (cells: {' '.join(cells.CELLS)})")
    module = cells.CELLS[name]
    return Cell(name, subckt_ports(netlist, name), dict(module.FUNCTIONS), drive(name),
                latency=getattr(module, "LATENCY_NS", 0.0) * 1e-9)
