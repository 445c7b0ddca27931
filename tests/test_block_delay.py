"""Routed block insertion delay against ngspice."""

import importlib.util
import math
import pathlib
import re

import pytest

from scant import char, spice
from scant.char import liberty, measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"
CELL = "CLKINV_1"
BLOCK = ROOT / "build" / "block"
EXTRACTED = ROOT / "build" / "extracted"
LIBRARY = ROOT / "lib" / f"scant_{CORNER}.lib"
SDC = ROOT / "block" / "block.sdc"
FOLDER = BLOCK / "second"
CASES = pathlib.Path(__file__).parent / "cases" / "block"
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "gnd", "VNB": "gnd"}
LOW, HIGH = 0.2, 0.8
START = 0.1e-9
STOP = 1.5e-9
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


def loads(instances, net):
    """How many inverter inputs a net drives."""
    return sum(1 for cell, pins in instances.values() if cell == CELL and pins.get("A") == net)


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

def stages(points, instances, outputs, spef, cpin, load):
    """Each inverter on the path with its input and output nets, OpenSTA's delay and the lumped load on its output."""
    start, (port, end) = points[0], points[-1]
    pins = points[1:-1]
    if len(pins) % 2 or not pins:
        raise BlockError(f"the path has {len(pins)} instance pins, not pairs of A and Y")
    found, before, net_in = [], start[1], start[0]
    for (pin_a, _), (pin_y, arrival) in zip(pins[0::2], pins[1::2]):
        name, _, a = pin_a.partition("/")
        other, _, y = pin_y.partition("/")
        if (a, y) != ("A", "Y") or name != other:
            raise BlockError(f"the path runs {pin_a} to {pin_y}, not through one inverter's A and Y")
        cell, connections = instances.get(name, (None, {}))
        if cell != CELL:
            raise BlockError(f"the path's {name} is {cell or 'not in the netlist'}, not {CELL}")
        if connections.get("A") != net_in:
            raise BlockError(f"{name}/A is on {connections.get('A')}, not {net_in}")
        found.append({"name": name, "net": connections["Y"], "delay": arrival - before, "arrival": arrival})
        before, net_in = arrival, connections["Y"]
    if port != net_in or not is_port(outputs, port):
        raise BlockError(f"the path ends at {port}, not at the output port on {net_in}")

    # the last stage runs on to the output port
    found[-1]["delay"] += end - found[-1]["arrival"]

    # load each output, which falls after a rising CLK and then alternates
    for index, stage in enumerate(found):
        stage["falls"] = index % 2 == 0
        count = loads(instances, stage["net"])
        stage["loads"] = count
        stage["wire"] = wire(spef, stage["net"])
        if index < len(found) - 1:
            if count < 1:
                raise BlockError(f"{stage['net']} drives no {CELL} input, yet the path goes on")
            # The next path inverter is in the deck, so only the net's other inputs are lumped, at the
            # Liberty pin capacitance of the edge they see.
            edge = "fall" if stage["falls"] else "rise"
            stage["lumped"] = stage["wire"] + (count - 1) * cpin[edge]
        else:
            stage["lumped"] = stage["wire"] + load
    return found


def node(net):
    return re.sub(r"\W+", "_", net).strip("_").lower()


def deck(corner, netlist, ports, found, slew):
    """The path's inverters in a chain from a straight ramp on CLK."""
    vdd = corner.vdd
    ramp = slew * 1e-9 / (HIGH - LOW)
    lines = [f"* scant block: CLK to {found[-1]['net']} at {corner.name}", spice.models(corner), f".temp {corner.temp:g}",
             f'.include "{pathlib.Path(netlist).resolve()}"']
    lines += [f"vsupply_{port.lower()} {port.lower()} 0 {vdd if level == 'vdd' else 0:g}" for port, level in SUPPLIES.items()]
    lines.append(f"vclk clk 0 pwl(0 0 {START:.6g} 0 {START + ramp:.6g} {vdd:g})")
    net_in = "clk"
    for stage in found:
        wiring = {"A": net_in, "Y": node(stage["net"]), **{port: port.lower() for port in SUPPLIES}}
        lines.append(f"x{stage['name']} {' '.join(wiring[port] for port in ports)} {CELL}")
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


@pytest.fixture(scope="module")
def simulated():
    """The path as OpenSTA timed it and as ngspice runs it, read and run once."""
    files = {"path": BLOCK / f"path_{CORNER}.txt", "arrivals": BLOCK / f"arrivals_{CORNER}.txt",
             "netlist": BLOCK / "6_final.v", "spef": BLOCK / f"6_final_{CORNER}.spef", "cell": EXTRACTED / f"{CELL}.spice"}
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
    say(f"{len(instances)} instances, {sum(cell == CELL for cell, _ in instances.values())} of {CELL}")
    say(f"reading {files['spef']}")
    spef = read_spef(files["spef"])
    say(f"{len(spef[0])} nets with parasitics")
    slew = read_constraint(SDC, "set_input_transition", "[get_ports CLK]")
    load = read_constraint(SDC, "set_load", "[all_outputs]")
    say(f"{SDC}: input transition {slew:g} ns, output load {load:g} pF")

    # pin capacitance
    say(f"reading {LIBRARY}")
    try:
        pin = liberty.read(LIBRARY.read_text()).one("cell", CELL).one("pin", "A")
    except FileNotFoundError:
        pytest.fail(f"no {LIBRARY}")
    if any(f"{edge}_capacitance" not in pin.attributes for edge in ("rise", "fall")):
        pytest.fail(f"{LIBRARY}: {CELL} pin A has no rise_capacitance or fall_capacitance")
    cpin = {edge: figure(pin.attributes[f"{edge}_capacitance"], LIBRARY, f"{edge}_capacitance") for edge in ("rise", "fall")}
    say(f"{CELL} A: rise {cpin['rise'] * 1000:.4g} fF, fall {cpin['fall'] * 1000:.4g} fF")

    found = stages(points, instances, outputs, spef, cpin, load)
    for stage in found:
        say(f"{stage['name']} drives {stage['net']}: {stage['loads']} {CELL} inputs, wire {stage['wire'] * 1000:.4g} fF, "
            f"lumped {stage['lumped'] * 1000:.4g} fF")

    # run the chain
    ports = char.subckt_ports(files["cell"], CELL)
    if sorted(ports) != sorted(["A", "Y", *SUPPLIES]):
        pytest.fail(f"{files['cell']}: {CELL} has ports {' '.join(ports)}, not A, Y and the four supplies")
    text = deck(corner, files["cell"], ports, found, slew)
    say(f"running {FOLDER / 'block.sp'}")
    done = spice.run(text, FOLDER, "block")
    say(f"ngspice done in {done.seconds:.1f} s")
    names = ["clk"] + [node(stage["net"]) for stage in found]
    wave = spice.waveform(FOLDER / "waves.txt", [f"v({name})" for name in names])

    # measure each node's 50 % crossing
    time = wave["time"]
    clk, clk_slew = measure.edge(time, wave["v(clk)"], corner.vdd, True, 0.0, LOW, HIGH)
    say(f"CLK rises through 50 % at {clk * 1e9:.4f} ns, slew {clk_slew * 1e9:.4f} ns")
    before = clk
    for stage in found:
        volts = wave[f"v({node(stage['net'])})"]
        stage["sense"] = sense(volts, corner.vdd)
        if stage["sense"] != ("falls" if stage["falls"] else "rises"):
            continue
        middle, transition = measure.edge(time, volts, corner.vdd, not stage["falls"], START, LOW, HIGH)
        if not measure.settled(volts, 0.0 if stage["falls"] else corner.vdd, corner.vdd):
            pytest.fail(f"{stage['net']} has not settled by {STOP * 1e9:g} ns")
        stage["spice"], stage["slew"], before = (middle - before) * 1e9, transition * 1e9, middle
    return {"points": points, "stages": found, "clk": clk, "arrivals": report.read_arrivals(files["arrivals"])}


def ratio(name, value, reference):
    say(f"{name}: ngspice {value * 1000:.2f} ps, OpenSTA {reference * 1000:.2f} ps, ratio {value / reference:.4f}")
    return value / reference


# edges

def test_path_ends_on_a_falling_output(simulated):
    port, arrival = simulated["points"][-1]
    arrivals = simulated["arrivals"]
    fall, rise = arrivals[("fall", "max")].get(port), arrivals[("rise", "max")].get(port)
    say(f"OpenSTA's latest arrivals at {port}: fall {fall} ns, rise {rise} ns, path {arrival} ns")
    assert fall is not None and abs(arrival - fall) < 1e-6, f"the path's {arrival} ns is not OpenSTA's falling arrival at {port}"


def test_each_node_switches_the_right_way(simulated):
    for stage in simulated["stages"]:
        wanted = "falls" if stage["falls"] else "rises"
        say(f"{stage['net']} {stage['sense']}")
        assert stage["sense"] == wanted, f"{stage['net']} {stage['sense']} but should fall and rise in turn from a rising CLK"
    assert simulated["stages"][-1]["sense"] == "falls", "the output rises after a rising CLK, so an edge is swapped"


# delays

def test_each_stage_against_opensta(simulated):
    for stage in simulated["stages"]:
        assert "spice" in stage, f"{stage['net']} {stage['sense']}, so it has no delay"
        say(f"{stage['name']} output slew {stage['slew'] * 1000:.1f} ps")
        value = ratio(f"{stage['name']} to {stage['net']}", stage["spice"], stage["delay"])
        assert abs(value - 1) < STAGE_BOUND, f"{stage['name']}: ngspice and OpenSTA differ by {abs(value - 1):.1%}"


def test_insertion_delay_against_opensta(simulated):
    found = simulated["stages"]
    assert all("spice" in stage for stage in found), "a node on the path never switched"
    points = simulated["points"]
    theirs = points[-1][1] - points[0][1]
    value = ratio(f"CLK to {points[-1][0]}", sum(stage["spice"] for stage in found), theirs)
    assert abs(value - 1) < TOTAL_BOUND, f"ngspice and OpenSTA differ by {abs(value - 1):.1%}"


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
    assert loads(instances, "clk_1_0") == 2 and is_port(outputs, "CLK_OUT[1]") and not is_port(outputs, "clk_1_0")
    with pytest.raises(BlockError, match=re.escape("can't read the connection '.Y clk_1_0' of root")):
        read_netlist(CASES / "netlist_garbled.v")
    with pytest.raises(BlockError, match=re.escape("no_such.v: no routed netlist")):
        read_netlist(CASES / "no_such.v")
