"""Routed block insertion delay against ngspice."""

import importlib.util
import math
import pathlib
import re

import pytest

from scant import cells, char, spice
from scant.char import liberty, logic, measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"
BLOCK = ROOT / "build" / "block"
EXTRACTED = ROOT / "build" / "extracted"
LIBRARY = ROOT / "build" / "views" / "lib" / f"scant_{CORNER}.lib"
SDC = ROOT / "block" / "block.sdc"
FOLDER = BLOCK / "second"
# buses whose latest path is run, the leaves' and the delay taps'
GROUPS = ("CLK_OUT", "CLK_DLY")
CASES = pathlib.Path(__file__).parent / "cases" / "block"
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "gnd", "VNB": "gnd"}
LOW, HIGH = 0.2, 0.8
START = 0.1e-9
# long enough for the delay taps' path, which ends near 1.2 ns
STOP = 3.0e-9
STEP = 1e-12
TOTAL_BOUND = 0.10
STAGE_BOUND = 0.15
CAP_UNITS = {"PF": 1.0, "FF": 1e-3}
SPEF_HEADER = {"*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
               "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*R_UNIT", "*L_UNIT"}


spec = importlib.util.spec_from_file_location("block_report", ROOT / "block" / "report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


class BlockError(Exception):
    """A block file that can't be read, named with its line."""


def say(text):
    print(f"  block delay: {text}", flush=True)


def lines_of(path, what):
    try:
        return pathlib.Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise BlockError(f"{path}: no {what}") from None


def figure(word, where, line):
    try:
        value = float(word)
    except ValueError:
        raise BlockError(f"{where}: can't read '{line.strip()}'") from None
    if not math.isfinite(value):
        raise BlockError(f"{where}: can't read '{line.strip()}'")
    return value


# path, arrivals and constraints

def read_path(path):
    """OpenSTA's path points as [(pin, arrival ns)], in order."""
    lines = lines_of(path, "path file")
    if not lines or lines[0].strip() != "# pin arrival_ns":
        raise BlockError(f"{path}:1: expected the heading '# pin arrival_ns', found '{lines[0].strip() if lines else ''}'")
    points = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise BlockError(f"{path}:{number}: can't read '{line.strip()}'")
        points.append((words[0], figure(words[1], f"{path}:{number}", line)))
    if len(points) < 2:
        raise BlockError(f"{path}: {len(points)} path points, not a path")
    return points


def read_constraint(path, command, target):
    """The one value that the SDC gives a command on a target."""
    pattern = rf"^\s*{command}\s+(\S+)\s+{re.escape(target)}\s*$"
    found = re.findall(pattern, "\n".join(lines_of(path, "constraints")), re.MULTILINE)
    if len(found) != 1:
        raise BlockError(f"{path}: {len(found)} lines '{command} <value> {target}', not one")
    return figure(found[0], path, f"{command} {found[0]} {target}")


# routed netlist

def read_netlist(path):
    """The routed module's instances {name: (cell, {pin: net})} and its output port names."""
    text = "\n".join(lines_of(path, "routed netlist"))
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.DOTALL)
    module = re.fullmatch(r"\s*module\s+\w+\s*\([^)]*\)\s*;(.*)\bendmodule\s*", text, re.DOTALL)
    if not module:
        raise BlockError(f"{path}: not one module ... endmodule")
    instances, outputs = {}, set()
    for statement in module.group(1).split(";"):
        words = " ".join(statement.split())
        if not words:
            continue
        declaration = re.fullmatch(r"(input|output|inout|wire)\s+(?:\[\d+:\d+\]\s*)?(\w+(?:\s*,\s*\w+)*)", words)
        if declaration:
            if declaration.group(1) == "output":
                outputs.update(name.strip() for name in declaration.group(2).split(","))
            continue
        instance = re.fullmatch(r"(\w+)\s+(\w+)\s*\((.*)\)", words)
        if not instance:
            raise BlockError(f"{path}: can't read '{words[:80]}'")
        cell, name, body = instance.groups()
        pins = {}
        for connection in body.split(",") if body.strip() else []:
            pin = re.fullmatch(r"\s*\.(\w+)\s*\(\s*(\w+(?:\[\d+\])?)\s*\)\s*", connection)
            if not pin or pin.group(1) in pins:
                raise BlockError(f"{path}: can't read the connection '{connection.strip()}' of {name}")
            pins[pin.group(1)] = pin.group(2)
        if name in instances:
            raise BlockError(f"{path}: instance {name} appears twice")
        instances[name] = (cell, pins)
    return instances, outputs


def library_cell(cell):
    if cell not in cells.CELLS:
        raise BlockError(f"{cell} is not a library cell (cells: {' '.join(cells.CELLS)})")
    return cells.CELLS[cell]


def loads(instances, net):
    """Every cell input on a net as [(instance, cell, pin)], in the netlist's order."""
    found = []
    for name, (cell, pins) in instances.items():
        for pin, connected in pins.items():
            if connected == net and pin not in library_cell(cell).OUTPUTS:
                found.append((name, cell, pin))
    return found


def is_port(outputs, net):
    return re.sub(r"\[\d+\]$", "", net) in outputs


# parasitics

def read_spef(path):
    """Each net's total capacitance in pF, {net: pF}, and every name the name map gives."""
    lines = lines_of(path, "SPEF")
    names, totals = {}, {}
    unit, section, net, total, summed = None, "header", None, 0.0, 0.0

    def resolve(word, where, line):
        head = word.split(":")[0] if word.startswith("*") else word
        if head.startswith("*"):
            if head not in names:
                raise BlockError(f"{where}: unknown net {head} in '{line.strip()}'")
            return names[head]
        return head

    for number, line in enumerate(lines, 1):
        words = line.split()
        where = f"{path}:{number}"
        if not words:
            continue
        key = words[0]
        garbled = BlockError(f"{where}: can't read '{line.strip()}'")

        # header and sections
        if key == "*C_UNIT":
            if section != "header" or len(words) != 3 or words[2].upper() not in CAP_UNITS:
                raise garbled
            unit = figure(words[1], where, line) * CAP_UNITS[words[2].upper()]
        elif key in SPEF_HEADER:
            if section != "header":
                raise garbled
            # a total that holds the pin capacitance too would count each load twice
            if key == "*DESIGN_FLOW" and re.search(r'"PIN_CAP\s+(?!NONE")', line):
                raise BlockError(f"{where}: the totals hold pin capacitance, not PIN_CAP NONE")
        elif key == "*NAME_MAP" and len(words) == 1 and section == "header":
            section = "names"
        elif key == "*PORTS" and len(words) == 1 and section in ("header", "names"):
            section = "ports"

        # one net
        elif key == "*D_NET":
            if net:
                raise BlockError(f"{where}: *D_NET of {net} has no *END")
            if unit is None:
                raise BlockError(f"{where}: no *C_UNIT before the first *D_NET")
            if len(words) != 3:
                raise garbled
            net, total, summed, section = resolve(words[1], where, line), figure(words[2], where, line), 0.0, "*D_NET"
            if net in totals:
                raise BlockError(f"{where}: a second *D_NET for {net}")
        elif key in ("*CONN", "*CAP", "*RES") and net and len(words) == 1:
            section = key
        elif key == "*END" and net and len(words) == 1:
            if abs(summed - total) > 1e-4 * total + 1e-9:
                raise BlockError(f"{where}: {net} totals {total:g} but its *CAP entries sum to {summed:g}")
            totals[net], net, section = total * unit, None, "nets"

        # entries
        elif section == "names" and len(words) == 2 and re.fullmatch(r"\*\d+", key):
            names[key] = words[1]
        elif section == "ports" and len(words) == 2 and words[1] in ("I", "O", "B"):
            resolve(key, where, line)
        elif section == "*CONN" and key in ("*P", "*I") and len(words) >= 3 and words[2] in ("I", "O", "B"):
            resolve(words[1], where, line)
        elif section == "*CAP" and len(words) in (3, 4) and key.isdigit():
            for word in words[1:-1]:
                resolve(word, where, line)
            value = figure(words[-1], where, line)
            if value < 0:
                raise garbled
            summed += value
        elif section == "*RES" and len(words) == 4 and key.isdigit():
            for word in words[1:3]:
                resolve(word, where, line)
            figure(words[3], where, line)
        else:
            raise garbled
    if net:
        raise BlockError(f"{path}: ends inside the *D_NET of {net}")
    return totals, set(names.values())


def wire(spef, net):
    totals, named = spef
    if net in totals:
        return totals[net]
    if net in named:
        raise BlockError(f"the SPEF names {net} but has no *D_NET for it")
    raise BlockError(f"the SPEF has no net {net}")


# path stages

def inverts(cell, pin, output):
    """Whether the cell's output falls when its input pin rises, from the library's function of that output."""
    functions = library_cell(cell).FUNCTIONS
    if output not in functions:
        raise BlockError(f"{cell} has no function for {output}, so the path through it has no sense")
    try:
        tree = logic.parse(functions[output])
        unate, _ = logic.sense(tree, pin, logic.pins(tree))
    except logic.FunctionError as error:
        raise BlockError(f"{cell} {output} = {functions[output]}: {error}") from None
    if unate not in ("positive_unate", "negative_unate"):
        raise BlockError(f"{cell} {output} = {functions[output]} is {unate or 'not a function'} of {pin}, so the path through it has no one sense")
    return unate == "negative_unate"


def stages(points, instances, outputs):
    """Each instance on the path with its cell, pins and nets, OpenSTA's delay through it and whether its output
    rises after a rising CLK."""
    start, (port, end) = points[0], points[-1]
    pins = points[1:-1]
    if len(pins) % 2 or not pins:
        raise BlockError(f"the path has {len(pins)} instance pins, not pairs of an input and an output")
    found, before, net_in, rises = [], start[1], start[0], True
    for (pin_in, _), (pin_out, arrival) in zip(pins[0::2], pins[1::2]):
        name, _, a = pin_in.partition("/")
        other, _, y = pin_out.partition("/")
        if not a or not y or name != other:
            raise BlockError(f"the path runs {pin_in} to {pin_out}, not through one instance's input and output")
        if name not in instances:
            raise BlockError(f"the path's {name} is not in the netlist")
        cell, connections = instances[name]
        rises = rises != inverts(cell, a, y)
        if connections.get(a) != net_in:
            raise BlockError(f"{name}/{a} is on {connections.get(a)}, not {net_in}")
        if y not in connections:
            raise BlockError(f"{name}/{y} is not connected")
        found.append({"name": name, "cell": cell, "input": a, "output": y, "net": connections[y],
                      "delay": arrival - before, "arrival": arrival, "rises": rises})
        before, net_in = arrival, connections[y]
    if port != net_in or not is_port(outputs, port):
        raise BlockError(f"the path ends at {port}, not at the output port on {net_in}")

    # the last stage runs on to the output port
    found[-1]["delay"] += end - found[-1]["arrival"]
    return found


def lump(found, instances, spef, cpin, load):
    """Each stage's output load: its wire, the Liberty pin capacitance of every input on it but the next path
    stage's, which is in the deck, and the SDC load on the last."""
    for index, stage in enumerate(found):
        edge = "rise" if stage["rises"] else "fall"
        others = loads(instances, stage["net"])
        if index < len(found) - 1:
            following = found[index + 1]
            if (following["name"], following["cell"], following["input"]) not in others:
                raise BlockError(f"{stage['net']} does not drive {following['name']}/{following['input']}, yet the path goes on")
            others.remove((following["name"], following["cell"], following["input"]))
        stage["loads"] = others
        stage["wire"] = wire(spef, stage["net"])
        stage["lumped"] = stage["wire"] + sum(cpin[(cell, pin)][edge] for _, cell, pin in others)
        if index == len(found) - 1:
            stage["lumped"] += load
    return found


def read_capacitance(path, wanted):
    """{(cell, pin): {'rise': pF, 'fall': pF}} of the wanted input pins, from the Liberty."""
    try:
        library = liberty.read(pathlib.Path(path).read_text())
    except FileNotFoundError:
        raise BlockError(f"{path}: no Liberty") from None
    except liberty.LibertyError as error:
        raise BlockError(f"{path}: {error}") from None
    found = {}
    for cell, pin in sorted(wanted):
        try:
            attributes = library.one("cell", cell).one("pin", pin).attributes
        except liberty.LibertyError as error:
            raise BlockError(f"{path}: {error}") from None
        if any(f"{edge}_capacitance" not in attributes for edge in ("rise", "fall")):
            raise BlockError(f"{path}: {cell} pin {pin} has no rise_capacitance or fall_capacitance")
        found[(cell, pin)] = {}
        for edge in ("rise", "fall"):
            value = attributes[f"{edge}_capacitance"]
            found[(cell, pin)][edge] = figure(value, path, f"{cell} {pin} {edge}_capacitance : {value}")
    return found


def node(net):
    return re.sub(r"\W+", "_", net).strip("_").lower()


def deck(corner, netlists, ports, found, slew):
    """The path's cells in a chain from a straight ramp on CLK."""
    vdd = corner.vdd
    ramp = slew * 1e-9 / (HIGH - LOW)
    lines = [f"* scant block: CLK to {found[-1]['net']} at {corner.name}", spice.models(corner), f".temp {corner.temp:g}"]
    lines += [f'.include "{pathlib.Path(netlists[cell]).resolve()}"' for cell in sorted(netlists)]
    lines += [f"vsupply_{port.lower()} {port.lower()} 0 {vdd if level == 'vdd' else 0:g}" for port, level in SUPPLIES.items()]
    lines.append(f"vclk clk 0 pwl(0 0 {START:.6g} 0 {START + ramp:.6g} {vdd:g})")
    net_in = "clk"
    for stage in found:
        wiring = {stage["input"]: net_in, stage["output"]: node(stage["net"]), **{port: port.lower() for port in SUPPLIES}}
        lines.append(f"x{stage['name']} {' '.join(wiring[port] for port in ports[stage['cell']])} {stage['cell']}")
        lines.append(f"c{stage['name']} {node(stage['net'])} 0 {stage['lumped'] * 1e-12:.6g}")
        net_in = node(stage["net"])
    saved = " ".join(f"v({name})" for name in ["clk"] + [node(stage["net"]) for stage in found])
    lines += [".option klu method=gear reltol=1e-4 chgtol=1e-16", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP:.6g} {STOP:.6g} 0 {STEP:.6g}", f"wrdata waves.txt {saved}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def sense(volts, vdd):
    if volts[0] > 0.5 * vdd > volts[-1]:
        return "falls"
    if volts[0] < 0.5 * vdd < volts[-1]:
        return "rises"
    return "does not switch"


def wanted(stage):
    return "rises" if stage["rises"] else "falls"


@pytest.fixture(scope="module", params=GROUPS)
def simulated(request):
    """The latest path to one bus as OpenSTA timed it and as ngspice runs it, read and run once."""
    group = request.param
    folder = FOLDER / group
    files = {"path": BLOCK / f"path_{group}_{CORNER}.txt", "arrivals": BLOCK / f"arrivals_{CORNER}.txt",
             "netlist": BLOCK / "6_final.v", "spef": BLOCK / f"6_final_{CORNER}.spef", "library": LIBRARY}
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        pytest.fail(f"no {', '.join(missing)}; run `make block` to build the routed block and its timing")
    corner = spice.corners()[CORNER]

    # read the path and the block
    say(f"reading {files['path']}")
    points = read_path(files["path"])
    say("path: " + ", ".join(f"{pin} {arrival:.6f}" for pin, arrival in points))
    say(f"reading {files['netlist']}")
    instances, outputs = read_netlist(files["netlist"])
    say(f"{len(instances)} instances")
    found = stages(points, instances, outputs)
    for stage in found:
        say(f"{stage['name']} is {stage['cell']}, {stage['output']} = {library_cell(stage['cell']).FUNCTIONS[stage['output']]}, "
            f"so {stage['net']} {wanted(stage)} after a rising CLK")
    say(f"reading {files['spef']}")
    spef = read_spef(files["spef"])
    say(f"{len(spef[0])} nets with parasitics")
    slew = read_constraint(SDC, "set_input_transition", "[get_ports CLK]")
    load = read_constraint(SDC, "set_load", "[all_outputs]")
    say(f"{SDC}: input transition {slew:g} ns, output load {load:g} pF")

    # pin capacitance of every input on the path's nets
    say(f"reading {files['library']}")
    cpin = read_capacitance(files["library"], {(cell, pin) for stage in found for _, cell, pin in loads(instances, stage["net"])})
    for (cell, pin), edges in cpin.items():
        say(f"{cell} {pin}: rise {edges['rise'] * 1000:.4g} fF, fall {edges['fall'] * 1000:.4g} fF")
    lump(found, instances, spef, cpin, load)
    for stage in found:
        counted = ", ".join(f"{name}/{pin}" for name, _, pin in stage["loads"]) or "no other input"
        say(f"{stage['name']} drives {stage['net']}: wire {stage['wire'] * 1000:.4g} fF, {counted}, lumped {stage['lumped'] * 1000:.4g} fF")

    # each cell's extracted netlist and its ports
    netlists, ports = {}, {}
    for stage in found:
        cell = stage["cell"]
        netlists[cell] = EXTRACTED / f"{cell}.spice"
        if not netlists[cell].is_file():
            pytest.fail(f"no {netlists[cell]}; run `make characterise` to extract the cells")
        ports[cell] = char.subckt_ports(netlists[cell], cell)
        if sorted(ports[cell]) != sorted([stage["input"], stage["output"], *SUPPLIES]):
            pytest.fail(f"{netlists[cell]}: {cell} has ports {' '.join(ports[cell])}, not {stage['input']}, {stage['output']} and the four supplies")

    # run the chain
    text = deck(corner, netlists, ports, found, slew)
    say(f"running {folder / 'block.sp'}")
    done = spice.run(text, folder, "block")
    say(f"ngspice done in {done.seconds:.1f} s")
    names = ["clk"] + [node(stage["net"]) for stage in found]
    wave = spice.waveform(folder / "waves.txt", [f"v({name})" for name in names])

    # measure each node's 50 % crossing
    time = wave["time"]
    clk, clk_slew = measure.edge(time, wave["v(clk)"], corner.vdd, True, 0.0, LOW, HIGH)
    say(f"CLK rises through 50 % at {clk * 1e9:.4f} ns, slew {clk_slew * 1e9:.4f} ns")
    before = clk
    for stage in found:
        volts = wave[f"v({node(stage['net'])})"]
        stage["sense"] = sense(volts, corner.vdd)
        if stage["sense"] != wanted(stage):
            continue
        middle, transition = measure.edge(time, volts, corner.vdd, stage["rises"], START, LOW, HIGH)
        if not measure.settled(volts, corner.vdd if stage["rises"] else 0.0, corner.vdd):
            pytest.fail(f"{stage['net']} has not settled by {STOP * 1e9:g} ns")
        stage["spice"], stage["slew"], before = (middle - before) * 1e9, transition * 1e9, middle
    return {"points": points, "stages": found, "clk": clk, "arrivals": report.read_arrivals(files["arrivals"])}


def ratio(name, value, reference):
    say(f"{name}: ngspice {value * 1000:.2f} ps, OpenSTA {reference * 1000:.2f} ps, ratio {value / reference:.4f}")
    return value / reference


# edges

def test_path_ends_on_the_output_edge_that_its_cells_give(simulated):
    port, arrival = simulated["points"][-1]
    arrivals = simulated["arrivals"]
    edge = "rise" if simulated["stages"][-1]["rises"] else "fall"
    theirs = {one: arrivals[(one, "max")].get(port) for one in ("rise", "fall")}
    say(f"OpenSTA's latest arrivals at {port}: rise {theirs['rise']} ns, fall {theirs['fall']} ns, path {arrival} ns, "
        f"the cells' functions give a {edge}")
    assert theirs[edge] is not None and abs(arrival - theirs[edge]) < 1e-6, \
        f"the path's {arrival} ns is not OpenSTA's latest {edge} at {port}, the edge that the path's cells give"


def test_each_node_switches_as_its_cells_function_gives(simulated):
    for stage in simulated["stages"]:
        say(f"{stage['net']} {stage['sense']} in ngspice, and by {stage['cell']} {stage['output']} = "
            f"{library_cell(stage['cell']).FUNCTIONS[stage['output']]} it {wanted(stage)}")
        assert stage["sense"] == wanted(stage), \
            f"{stage['net']} {stage['sense']}, but after a rising CLK the path's functions make it {wanted(stage).removesuffix('s')}"


# delays

def test_each_stage_against_opensta(simulated):
    for stage in simulated["stages"]:
        assert "spice" in stage, f"{stage['net']} {stage['sense']}, so it has no delay"
        say(f"{stage['name']} ({stage['cell']}) output slew {stage['slew'] * 1000:.1f} ps")
        value = ratio(f"{stage['name']} to {stage['net']}", stage["spice"], stage["delay"])
        assert abs(value - 1) < STAGE_BOUND, f"{stage['name']}: ngspice and OpenSTA differ by {abs(value - 1):.1%}"


def test_insertion_delay_against_opensta(simulated):
    found = simulated["stages"]
    assert all("spice" in stage for stage in found), "a node on the path never switched"
    points = simulated["points"]
    theirs = points[-1][1] - points[0][1]
    value = ratio(f"CLK to {points[-1][0]}", sum(stage["spice"] for stage in found), theirs)
    assert abs(value - 1) < TOTAL_BOUND, f"ngspice and OpenSTA differ by {abs(value - 1):.1%}"


# stages from the library's functions

def test_function_gives_each_cells_sense():
    assert inverts("CLKINV_1", "A", "Y") is True
    assert inverts("CLKBUF_4", "A", "X") is False
    assert inverts("DLY4", "A", "X") is False
    with pytest.raises(BlockError, match=re.escape("TIEHL HI = 1 is not a function of A")):
        inverts("TIEHL", "A", "HI")


def test_path_through_the_tree_follows_each_cells_function():
    instances, outputs = read_netlist(CASES / "netlist_tree.v")
    found = stages(read_path(CASES / "path_tree.txt"), instances, outputs)
    say("tree case: " + ", ".join(f"{stage['name']} {stage['cell']} {wanted(stage)}" for stage in found))
    assert [(stage["cell"], stage["output"], stage["net"], stage["rises"]) for stage in found] == [
        ("CLKINV_1", "Y", "clk_root", False), ("CLKBUF_4", "X", "clk_branch_0", False), ("CLKINV_1", "Y", "CLK_OUT[0]", True)]
    assert [round(stage["delay"], 6) for stage in found] == [0.13228, 0.173789, 0.068753]


def test_each_stage_is_loaded_by_the_other_inputs_at_its_own_edge():
    instances, outputs = read_netlist(CASES / "netlist_tree.v")
    found = stages(read_path(CASES / "path_tree.txt"), instances, outputs)
    cpin = {("CLKINV_1", "A"): {"rise": 1e-3, "fall": 2e-3}, ("CLKBUF_4", "A"): {"rise": 3e-3, "fall": 5e-3}}
    lump(found, instances, read_spef(CASES / "spef_tree.spef"), cpin, 6e-3)
    say("tree case lumped: " + ", ".join(f"{stage['net']} {stage['lumped'] * 1000:.4g} fF" for stage in found))
    # clk_root and clk_branch_0 fall, so the other branch and leaf count at their falling capacitance
    assert [stage["loads"] for stage in found] == [[("branch_1", "CLKBUF_4", "A")], [("leaf_1", "CLKINV_1", "A")], []]
    assert [stage["lumped"] for stage in found] == pytest.approx([2e-3 + 5e-3, 1e-3 + 2e-3, 0.5e-3 + 6e-3], rel=1e-9)


def test_path_through_a_delay_tap_follows_each_cells_function():
    instances, outputs = read_netlist(CASES / "netlist_taps.v")
    found = stages(read_path(CASES / "path_taps.txt"), instances, outputs)
    say("tap case: " + ", ".join(f"{stage['name']} {stage['cell']} {wanted(stage)}" for stage in found))
    # DLY4 does not invert, so the tap's output falls after a rising CLK, as its branch does
    assert [(stage["cell"], stage["output"], stage["net"], stage["rises"]) for stage in found] == [
        ("CLKINV_1", "Y", "clk_root", False), ("CLKBUF_4", "X", "clk_branch_0", False), ("DLY4", "X", "CLK_DLY[0]", False)]
    assert [round(stage["delay"], 6) for stage in found] == [0.13228, 0.173789, 0.666214]


def test_a_delay_tap_loads_its_branch_on_either_path():
    instances, outputs = read_netlist(CASES / "netlist_taps.v")
    spef = read_spef(CASES / "spef_taps.spef")
    cpin = {("CLKINV_1", "A"): {"rise": 1e-3, "fall": 2e-3}, ("CLKBUF_4", "A"): {"rise": 3e-3, "fall": 5e-3},
            ("DLY4", "A"): {"rise": 4e-3, "fall": 7e-3}}

    # to a leaf, the tap is one of the branch's other loads
    found = lump(stages(read_path(CASES / "path_tree.txt"), instances, outputs), instances, spef, cpin, 6e-3)
    say("leaf path lumped: " + ", ".join(f"{stage['net']} {stage['lumped'] * 1000:.4g} fF" for stage in found))
    assert found[1]["loads"] == [("leaf_1", "CLKINV_1", "A"), ("delay_0", "DLY4", "A")]
    assert found[1]["lumped"] == pytest.approx(1.25e-3 + 2e-3 + 7e-3, rel=1e-9)

    # to the tap, both leaves are
    found = lump(stages(read_path(CASES / "path_taps.txt"), instances, outputs), instances, spef, cpin, 6e-3)
    say("tap path lumped: " + ", ".join(f"{stage['net']} {stage['lumped'] * 1000:.4g} fF" for stage in found))
    assert [stage["loads"] for stage in found] == [
        [("branch_1", "CLKBUF_4", "A")], [("leaf_0", "CLKINV_1", "A"), ("leaf_1", "CLKINV_1", "A")], []]
    assert [stage["lumped"] for stage in found] == pytest.approx([2e-3 + 5e-3, 1.25e-3 + 4e-3, 0.7e-3 + 6e-3], rel=1e-9)


def test_pin_capacitance_is_read_by_cell_and_edge():
    found = read_capacitance(CASES / "liberty_tree.lib", {("CLKINV_1", "A")})
    say(f"read {found} from liberty_tree.lib")
    assert found == {("CLKINV_1", "A"): {"rise": 0.0027, "fall": 0.0029}}


@pytest.mark.parametrize("case, pin, says", [
    ("liberty_tree.lib", ("CLKBUF_4", "A"), "CLKBUF_4 pin A has no rise_capacitance or fall_capacitance"),
    ("liberty_tree.lib", ("TIEHL", "A"), "can't read 'TIEHL A fall_capacitance : 0.00x8'"),
    ("liberty_tree.lib", ("CLKBUF_9", "A"), "holds 0 groups cell (CLKBUF_9), not one"),
    ("no_such.lib", ("CLKINV_1", "A"), "no_such.lib: no Liberty"),
])
def test_bad_pin_capacitance_is_refused(case, pin, says):
    say(f"reading {pin[0]} {pin[1]} from {case}")
    with pytest.raises(BlockError, match=re.escape(says)):
        read_capacitance(CASES / case, {pin})


@pytest.mark.parametrize("case, says", [
    ("netlist_not_library.v", "CLKBUF_9 is not a library cell (cells: "),
    ("netlist_no_function.v", "TAP has no function for X, so the path through it has no sense"),
])
def test_a_stage_without_a_library_function_is_refused(case, says):
    say(f"reading {case}")
    instances, outputs = read_netlist(CASES / case)
    with pytest.raises(BlockError, match=re.escape(says)):
        stages(read_path(CASES / "path_tree.txt"), instances, outputs)


# readers

@pytest.mark.parametrize("case, says", [
    ("path_garbled.txt", "path_garbled.txt:4: can't read 'root/Y 0.1195.44'"),
    ("path_fields.txt", "path_fields.txt:3: can't read 'root/A'"),
    ("path_heading.txt", "path_heading.txt:1: expected the heading"),
    ("no_such_path.txt", "no_such_path.txt: no path file"),
])
def test_bad_path_is_refused(case, says):
    say(f"reading {case}")
    with pytest.raises(BlockError, match=re.escape(says)):
        read_path(CASES / case)


@pytest.mark.parametrize("case, says", [
    ("spef_unknown.spef", "spef_unknown.spef:17: unknown net *9 in '*D_NET *9 0.00128415'"),
    ("spef_garbled.spef", "spef_garbled.spef:25: can't read '2 *2:A 0.00009.5'"),
    ("spef_open.spef", "spef_open.spef: ends inside the *D_NET of clk_1_0"),
    ("spef_sum.spef", "spef_sum.spef:41: clk_1_0 totals 0.00128415 but its *CAP entries sum to 0.00028415"),
    ("no_such.spef", "no_such.spef: no SPEF"),
])
def test_bad_spef_is_refused(case, says):
    say(f"reading {case}")
    with pytest.raises(BlockError, match=re.escape(says)):
        read_spef(CASES / case)


def test_spef_net_lookup():
    spef = read_spef(CASES / "spef_good.spef")
    say(f"read {spef[0]} from spef_good.spef")
    assert wire(spef, "clk_1_0") == pytest.approx(1.28415e-3, rel=1e-9)
    assert wire(spef, "CLK") == pytest.approx(0.1e-3, rel=1e-9)
    with pytest.raises(BlockError, match=re.escape("the SPEF names stage2_2 but has no *D_NET for it")):
        wire(spef, "stage2_2")
    with pytest.raises(BlockError, match=re.escape("the SPEF has no net clk_9_9")):
        wire(spef, "clk_9_9")


def test_netlist_is_read_strictly():
    instances, outputs = read_netlist(CASES / "netlist_good.v")
    say(f"read {len(instances)} instances and outputs {sorted(outputs)} from netlist_good.v")
    assert loads(instances, "clk_1_0") == [("stage2_0", "CLKINV_1", "A"), ("stage2_1", "CLKINV_1", "A")]
    assert is_port(outputs, "CLK_OUT[1]") and not is_port(outputs, "clk_1_0")
    with pytest.raises(BlockError, match=re.escape("can't read the connection '.Y clk_1_0' of root")):
        read_netlist(CASES / "netlist_garbled.v")
    with pytest.raises(BlockError, match=re.escape("no_such.v: no routed netlist")):
        read_netlist(CASES / "no_such.v")
