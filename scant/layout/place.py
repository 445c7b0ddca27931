"""Device placement on the dense columns."""

import dataclasses
import math

from ortools.sat.python import cp_model

from .. import template as t
from .form import GateContact, LayoutError, Strip
from .solve import CONFLICTS, SolveError, solve

RAILS = ("VGND", "VPWR")
GATE_HALF = t.GATE_LENGTH // 2
PAD_HALF = t.BAND_PAD_HALF
POLY_SPACE = t.RULE["poly.2"]
FIRST_GATE = t.FIRST_CONTACT + t.CONTACT_TO_GATE
BREAK_PITCH = 2 * t.CONTACT_TO_GATE + t.ISLAND_PITCH  # gates either side of a diffusion break
EDGE_ROOM = t.EDGE_CROSSING_CONTACT - t.FIRST_CONTACT
# pitch from one unit's last gate to the next unit's first, by what their touching ends share
JUNCTION_PITCH = {"contact": t.CONTACTED_PITCH, "bare": t.GATE_PITCH, "break": BREAK_PITCH}
# the full relaxation of the row circuits bounds the width far sooner on a large cell
LINEARIZATION = 2
# The relaxation proves the least width at once, while the first solutions are far wider and improve a site at a
# time, so the width is searched upwards from its bound.
SEARCH = {"width": {"use_objective_lb_search": True}}
# units of the start placement stand this far apart, past the last gate of the one before
HINT_STEP = 2 * max(BREAK_PITCH // 2, t.PAD_PITCH) + 2 * 2 * t.GRID


@dataclasses.dataclass(frozen=True)
class Finger:
    device: str
    kind: str
    gate: str
    drain: str
    source: str
    width: int

    def ends(self, flipped):
        """(left net, right net) of the finger."""
        return (self.source, self.drain) if flipped else (self.drain, self.source)


@dataclasses.dataclass(frozen=True)
class Unit(Finger):
    """The fingers of one device side by side, alternating drain and source, so that they share every inner column."""

    fingers: int

    @property
    def span(self):
        """First gate to last gate."""
        return (self.fingers - 1) * t.CONTACTED_PITCH

    def ends(self, flipped):
        """(left net, right net) of the unit."""
        left, other = (self.source, self.drain) if flipped else (self.drain, self.source)
        return left, (left if self.fingers % 2 == 0 else other)

    def finger(self):
        return Finger(self.device, self.kind, self.gate, self.drain, self.source, self.width)

    def reach(self, net):
        """(first, last) offset from the first gate of the columns of net, for the unit unflipped and flipped."""
        # column k lies k contacted pitches past the first contact, and the even ones hold the left end's net
        column = lambda k: t.CONTACTED_PITCH * k - t.CONTACT_TO_GATE
        even = (column(0), column(2 * (self.fingers // 2)))
        odd = (column(1), column(2 * ((self.fingers - 1) // 2) + 1))
        # the left end is the drain unless the unit is flipped
        return (even, odd) if net == self.drain else (odd, even)


@dataclasses.dataclass(frozen=True)
class Pad:
    net: str
    x: int
    gates: tuple  # (row, x) of each gate column that its strap joins


@dataclasses.dataclass
class Placement:
    name: str
    sites: int
    rows: dict  # row: [(finger, flipped, gate x)] from left to right
    junctions: dict  # row: ["contact" | "bare" | "break"] between neighbours
    pads: list
    strips: list
    runs: list
    packed: int  # the least width in nm before rounding up to sites
    devices: list
    model: str = ""  # the placement model, in words
    solution: "Solution" = None  # the orders and least x that drew it

    @property
    def width(self):
        return self.sites * t.SITE_WIDTH

    @property
    def breaks(self):
        return sum(kinds.count("break") for kinds in self.junctions.values())

    def contacts(self):
        """(row, x, net) of every contacted diffusion column."""
        return [(strip.kind, strip.net_x(index), net) for strip in self.strips
                for index, net in enumerate(strip.nets) if strip.contacted(index)]

    def gate_contacts(self):
        return [GateContact(pad.x, pad.net, pad.gates) for pad in self.pads]


def units(devices, unfolded=()):
    """{row: [Unit]}: a device of several fingers is one folded unit, unless it is named unfolded."""
    out = {"n": [], "p": []}
    for device in devices:
        count, fingers = (device.fingers, 1) if device.name in unfolded else (1, device.fingers)
        for _ in range(count):
            out[device.kind].append(Unit(device.name, device.kind, device.gate, device.drain, device.source, device.width, fingers))
    return out


def describe(devices, unfolded=()):
    """The placement model in words, for the layout report."""
    folded = [f"{device.name} {device.fingers}" for device in devices if device.fingers > 1 and device.name not in unfolded]
    flat = [device.name for device in devices if device.fingers > 1 and device.name in unfolded]
    text = "folded units, each device of several fingers one unit whose fingers alternate drain and source"
    text += f" ({', '.join(folded)} fingers)" if folded else " (every device here has one finger)"
    if flat:
        text += f"; {', '.join(flat)} kept as separate fingers"
    return text


def bare_nets(devices, ports):
    """Nets that join exactly two one-finger device ends of one row and nothing else, which may go uncontacted."""
    ends, gates = {}, {device.gate for device in devices}
    for device in devices:
        for net in (device.drain, device.source):
            ends.setdefault(net, []).append(device)
    return {net for net, users in ends.items()
            if len(users) == 2 and net not in gates and net not in ports and net not in RAILS
            and all(one.fingers == 1 for one in users) and users[0].kind == users[1].kind and users[0] is not users[1]}


def least_islands(members):
    """Fewest islands that a row of these units can form.

    An island is a trail through the nets, each unit an edge between its end nets (a unit of an even finger
    count is a loop), so the units of one width need at least half as many islands as they have nets of odd
    degree, and at least one.
    """
    out = 0
    for width in sorted({unit.width for unit in members}):
        degree = {}
        for unit in members:
            if unit.width == width and unit.fingers % 2:
                for net in (unit.drain, unit.source):
                    degree[net] = degree.get(net, 0) + 1
        out += max(1, sum(count % 2 for count in degree.values()) // 2)
    return out


def end_counts(members):
    """{net: the most unit ends that can lie on it}; an even unit has both ends on its drain or its source."""
    out = {}
    for unit in members:
        for net in (unit.drain, unit.source):
            out[net] = out.get(net, 0) + (1 if unit.fingers % 2 else 2)
    return out


def upper_width(rows):
    """A width that every placement fits in: the start placement, every unit an island with a pad of its own."""
    return 2 * FIRST_GATE + sum(unit.span + HINT_STEP for row in rows.values() for unit in row)


class Model:
    """The CP-SAT placement model of one cell, over its units."""

    def __init__(self, name, devices, ports, least_sites=0, start=None, unfolded=()):
        self.name, self.devices = name, list(devices)
        if stray := sorted(set(unfolded) - {device.name for device in devices}):
            raise LayoutError(name, f"the devices {stray} to keep unfolded are not in the cell")
        self.rows = units(devices, unfolded)
        if not any(self.rows.values()):
            raise LayoutError(name, "the placer was given no devices")
        self.description = describe(devices, unfolded)
        self.bare = bare_nets(devices, ports)
        self.model = model = cp_model.CpModel()
        top = upper_width(self.rows)
        self.sites = model.new_int_var(max(1, least_sites), math.ceil(top / t.SITE_WIDTH), "sites")
        width = t.SITE_WIDTH * self.sites
        self.x, self.flipped, self.arcs, self.shares = {}, {}, {}, {}
        self.row_length, self.gains, self.joined, self.joined_at = {}, {}, [], {}
        spans = []

        # row orders as circuits through a depot
        for row, members in self.rows.items():
            for index, unit in enumerate(members):
                key = (row, index)
                self.x[key] = model.new_int_var(FIRST_GATE, top, f"x_{row}{index}")
                model.add(self.x[key] + unit.span + FIRST_GATE <= width)
                self.flipped[key] = model.new_bool_var(f"flip_{row}{index}")
            arcs = []
            for index in range(len(members)):
                first, last = model.new_bool_var(""), model.new_bool_var("")
                arcs += [(0, index + 1, first), (index + 1, 0, last)]
                self.arcs[(row, None, index)], self.arcs[(row, index, None)] = first, last
            for a, one in enumerate(members):
                for b, other in enumerate(members):
                    if a != b:
                        arc = model.new_bool_var(f"arc_{row}{a}_{b}")
                        arcs.append((a + 1, b + 1, arc))
                        self.arcs[(row, a, b)] = arc
                        self.junction(row, a, b, arc)
            if members:
                model.add_circuit(arcs)
                # each unit has one neighbour on each side, stated as sums for the relaxation
                for node in range(len(members) + 1):
                    model.add_exactly_one(literal for start_node, _, literal in arcs if start_node == node)
                    model.add_exactly_one(literal for _, end, literal in arcs if end == node)
                # the row's length as a sum over its arcs, which the circuit's relaxation sees
                self.row_length[row] = (sum(unit.span for unit in members) +
                                        sum(BREAK_PITCH * self.arcs[(row, a, b)] for a in range(len(members))
                                            for b in range(len(members)) if a != b) - sum(self.gains.get(row, [])))
                model.add(width >= 2 * FIRST_GATE + self.row_length[row])

        # poly in the band: every unit joins one pad of its net, and pad groups keep poly.2 to each other
        self.groups, intervals = {}, []
        gates = {}
        for row, members in self.rows.items():
            for index, unit in enumerate(members):
                gates.setdefault(unit.gate, []).append((row, index))
        self.assign = {}
        for net, members in sorted(gates.items()):
            pads = []
            for p in range(len(members)):
                present = model.new_bool_var(f"pad_{net}{p}")
                x = model.new_int_var(t.PAD_SIDE, top, f"padx_{net}{p}")
                low, high = model.new_int_var(0, top, ""), model.new_int_var(0, top, "")
                model.add(x + t.PAD_SIDE <= width).only_enforce_if(present)
                model.add(low <= x - PAD_HALF)
                model.add(high >= x + PAD_HALF)
                size = model.new_int_var(0, top + 2 * POLY_SPACE, "")
                intervals.append(model.new_optional_interval_var(low - POLY_SPACE // 2, size, high + POLY_SPACE // 2, present, ""))
                pads.append((present, x, low, high))
                if p:
                    model.add_implication(present, pads[p - 1][0])
                    model.add(x >= pads[p - 1][1] + 1).only_enforce_if(present)
            for key in members:
                span = self.rows[key[0]][key[1]].span
                choices = []
                for p, (present, x, low, high) in enumerate(pads):
                    joined = model.new_bool_var("")
                    self.assign[(key, net, p)] = joined
                    model.add_implication(joined, present)
                    model.add(low <= self.x[key] - GATE_HALF).only_enforce_if(joined)
                    model.add(high >= self.x[key] + span + GATE_HALF).only_enforce_if(joined)
                    choices.append(joined)
                model.add_exactly_one(choices)
            for p, (present, *_rest) in enumerate(pads):
                model.add_bool_or([self.assign[(key, net, p)] for key in members]).only_enforce_if(present)
            self.groups[net] = pads
        model.add_no_overlap(intervals)
        # every pad's group takes a pad and a poly space of the band
        present = [pad[0] for pads in self.groups.values() for pad in pads]
        model.add(width >= 2 * (t.PAD_SIDE - PAD_HALF - POLY_SPACE // 2) + t.PAD_PITCH * sum(present))

        # wire estimate: the x span of each routed net's columns and gates
        terminals = {}
        for row, members in self.rows.items():
            for index, unit in enumerate(members):
                key = (row, index)
                for net in (unit.drain, unit.source):
                    if net in RAILS or net in self.bare:
                        continue
                    plain, flipped = unit.reach(net)
                    for end in (0, 1):
                        offset = plain[end] + (flipped[end] - plain[end]) * self.flipped[key]
                        terminals.setdefault(net, []).append((self.x[key] + offset, None))
        # The longest-path pass puts each pad at the least x that its group allows, near the group's left end, so the
        # estimate takes the gates that the pads join and the left end of each group, not the pad's own x. With the
        # pads' x in it, every solution came in a range of equal ones a nanometre apart, and the proof of the least
        # estimate searched them all.
        for net, members in gates.items():
            if net not in RAILS:
                for key in members:
                    span = self.rows[key[0]][key[1]].span
                    terminals.setdefault(net, []).extend([(self.x[key], None), (self.x[key] + span, None)])
                terminals[net].extend((low, present) for present, x, low, high in self.groups[net])
        for net, points in sorted(terminals.items()):
            low, high = model.new_int_var(0, top, f"lo_{net}"), model.new_int_var(0, top, f"hi_{net}")
            for x, present in points:
                for constraint in (model.add(low <= x), model.add(high >= x)):
                    if present is not None:
                        constraint.only_enforce_if(present)
            spans.append(high - low)

        # each row's extent, so that a shared diffusion is not stretched
        for row, members in self.rows.items():
            if len(members) > 1 or any(unit.fingers > 1 for unit in members):
                low, high = model.new_int_var(0, top, f"first_{row}"), model.new_int_var(0, top, f"last_{row}")
                for index, unit in enumerate(members):
                    model.add(low <= self.x[(row, index)])
                    model.add(high >= self.x[(row, index)] + unit.span)
                spans.append(high - low)

        # The relaxation of a circuit can close sub-tours, so it does not see that the units of a row form at
        # least a given number of islands. These bounds hold for every order and let it prove the width soon.
        for row, members in self.rows.items():
            shares = [share for (share_row, _, _), share in self.shares.items() if share_row == row]
            if shares:
                model.add(sum(shares) <= len(members) - least_islands(members))
            for net, most in sorted(end_counts(members).items()):
                at_net = [joined for joined, (joined_row, joined_net) in self.joined_at.items() if joined_row == row and joined_net == net]
                if len(at_net) > most // 2:
                    model.add(sum(at_net) <= most // 2)

        # width first, then breaks, then the wire estimate, each proved in turn
        self.breaks = sum(len(members) - 1 for members in self.rows.values() if members) - sum(self.shares.values())
        self.goals = [("width", self.sites), ("breaks", self.breaks), ("wire", sum(spans))]

        # units of one device kept unfolded are alike, so they keep their listed order along the row
        for row, members in self.rows.items():
            for a, b in zip(range(len(members)), range(1, len(members))):
                if members[a].device == members[b].device:
                    model.add(self.x[(row, a)] < self.x[(row, b)])
        self.hint(start)
        self.cuts = 0

    def junction(self, row, a, b, arc):
        """Pitch between unit a and the unit b that follows it, by what their touching ends share."""
        model, one, other = self.model, self.rows[row][a], self.rows[row][b]
        pitch = {}
        for flip_a in (False, True):
            for flip_b in (False, True):
                net = one.ends(flip_a)[1]
                if net == other.ends(flip_b)[0] and one.width == other.width:
                    joined = model.new_bool_var("")
                    model.add_implication(joined, arc)
                    for key, flip in (((row, a), flip_a), ((row, b), flip_b)):
                        model.add_implication(joined, self.flipped[key] if flip else self.flipped[key].Not())
                    pitch[joined] = t.GATE_PITCH if net in self.bare else t.CONTACTED_PITCH
                    self.joined_at[joined] = (row, net)
        share = sum(pitch)
        self.joined += list(pitch)
        if pitch:
            model.add(share <= 1)
            self.shares[(row, a, b)] = share
        gain = sum((BREAK_PITCH - value) * joined for joined, value in pitch.items())
        self.gains.setdefault(row, []).append(gain)
        model.add(self.x[(row, b)] - self.x[(row, a)] >= one.span + BREAK_PITCH - gain).only_enforce_if(arc)

    def hint(self, start=None):
        """Start the search from a placement that always fits: every unit an island with a pad of its own, the units
        of both rows taking turns along x, in the order and orientation given for each row, or as listed."""
        model = self.model
        sequences = {row: self.sequence(row, (start or {}).get(row)) for row in self.rows}
        where, cursor = {}, FIRST_GATE
        for position in range(max(len(sequence) for sequence in sequences.values())):
            for row in ("n", "p"):
                if position < len(sequences[row]):
                    index, flipped = sequences[row][position]
                    where[(row, index)] = cursor
                    cursor += self.rows[row][index].span + HINT_STEP
                    model.add_hint(self.x[(row, index)], where[(row, index)])
                    model.add_hint(self.flipped[(row, index)], flipped)
        for row, sequence in sequences.items():
            following = {a: b for (a, _), (b, _) in zip(sequence, sequence[1:])}
            ends = (sequence[0][0], sequence[-1][0]) if sequence else (None, None)
            for (arc_row, a, b), arc in self.arcs.items():
                if arc_row == row:
                    model.add_hint(arc, (a is None and b == ends[0]) or (b is None and a == ends[1]) or
                                   (a is not None and b is not None and following.get(a) == b))
        for literal in self.joined:
            model.add_hint(literal, False)
        for net, pads in self.groups.items():
            members = sorted((key for key, name, p in self.assign if name == net and p == 0), key=lambda key: where[key])
            for p, (present, x, low, high) in enumerate(pads):
                model.add_hint(present, True)
                model.add_hint(x, max(t.PAD_SIDE, where[members[p]]))
                for key in members:
                    model.add_hint(self.assign[(key, net, p)], key == members[p])
        last = max(where[key] + self.rows[key[0]][key[1]].span for key in where)
        model.add_hint(self.sites, math.ceil((last + FIRST_GATE) / t.SITE_WIDTH))

    def warm(self, start, conflicts):
        """Place the start order itself, with the orders held, and hint the model with it: (solver, runs)."""
        held = self.model.clone()
        for row, members in self.rows.items():
            if not members:
                continue
            sequence = self.sequence(row, start.get(row))
            following = {a: b for (a, _), (b, _) in zip(sequence, sequence[1:])}
            for index, flipped in sequence:
                held.add(self.flipped[(row, index)] == flipped)
            held.add(self.arcs[(row, None, sequence[0][0])] == 1)
            for a, b in following.items():
                held.add(self.arcs[(row, a, b)] == 1)
        solver, runs = optimise(held, "start order", self.goals, conflicts, self.name, LINEARIZATION, SEARCH)
        if solver is None:
            raise LayoutError(self.name, "the start order can't be placed")
        self.model.clear_hints()
        self.model.proto.solution_hint.vars.extend(range(len(self.model.proto.variables)))
        self.model.proto.solution_hint.values.extend(solver.response_proto.solution)
        return solver, runs

    def sequence(self, row, order):
        """[(unit index, flipped)] of a row from an order of device names, one a unit, ~ marking a flipped unit."""
        members = self.rows[row]
        if order is None:
            return [(index, False) for index in range(len(members))]
        free = {}
        for index, unit in enumerate(members):
            free.setdefault(unit.device, []).append(index)
        out = []
        for word in order:
            device, flipped = word.rstrip("~"), word.endswith("~")
            if not free.get(device):
                raise LayoutError(self.name, f"the start order of the {row} row names {device} more often than it has units, "
                                             f"or a device that is not in the row")
            out.append((free[device].pop(0), flipped))
        if any(free.values()):
            raise LayoutError(self.name, f"the start order of the {row} row leaves out {sorted(d for d, rest in free.items() if rest)}")
        return out

    def cut(self, solver):
        """Exclude the orders and orientations of the last solution."""
        literals = [arc for arc in self.arcs.values() if solver.boolean_value(arc)]
        literals += [flip if solver.boolean_value(flip) else flip.Not() for flip in self.flipped.values()]
        self.model.add_bool_or([literal.Not() for literal in literals])
        self.cuts += 1


def order(model, solver, row):
    """[(index, flipped)] of the row's units from left to right."""
    members = model.rows[row]
    if not members:
        return []
    current = next(index for index in range(len(members)) if solver.boolean_value(model.arcs[(row, None, index)]))
    out = [current]
    while not solver.boolean_value(model.arcs[(row, current, None)]):
        current = next(index for index in range(len(members)) if index != current and solver.boolean_value(model.arcs[(row, current, index)]))
        out.append(current)
    return [(index, solver.boolean_value(model.flipped[(row, index)])) for index in out]


def longest_path(name, items, edges):
    """Least x of every item under x[b] >= x[a] + d for each (a, b, d), from the items' own least values."""
    x = dict(items)
    for _ in range(len(x) + 1):
        moved = False
        for a, b, d in edges:
            if x[a] + d > x[b]:
                x[b] = x[a] + d
                moved = True
        if not moved:
            return x
    raise LayoutError(name, "the placement's pitch constraints form a positive cycle")


def extract(model, solver, runs):
    """The placement that the solver found, with x from a longest-path pass over its orders."""
    name = model.name
    rows = {row: order(model, solver, row) for row in model.rows}
    unit = lambda key: model.rows[key[0]][key[1]]
    junctions, edges, items = {}, [], {}
    for row, sequence in rows.items():
        for index, _ in sequence:
            items[("gate", row, index)] = FIRST_GATE
        kinds = []
        for (a, flip_a), (b, flip_b) in zip(sequence, sequence[1:]):
            one, other = model.rows[row][a], model.rows[row][b]
            kind = junction_kind(model.bare, one, flip_a, other, flip_b)
            kinds.append(kind)
            edges.append((("gate", row, a), ("gate", row, b), one.span + JUNCTION_PITCH[kind]))
        junctions[row] = kinds

    # band groups in the solution's order along x
    groups = []
    for net, pads in model.groups.items():
        for p, (present, x, low, high) in enumerate(pads):
            if solver.boolean_value(present):
                members = [key for key in (k for k, n, q in model.assign if n == net and q == p)
                           if solver.boolean_value(model.assign[(key, net, p)])]
                groups.append((solver.value(low), net, p, members))
                items[("pad", net, p)] = t.PAD_SIDE
    groups.sort(key=lambda group: group[0])
    groups = [(net, p, members) for _, net, p, members in groups]
    reach = lambda item: (PAD_HALF, PAD_HALF) if item[0] == "pad" else (GATE_HALF, unit(item[1:]).span + GATE_HALF)
    for index, (net, p, members) in enumerate(groups):
        mine = [("pad", net, p)] + [("gate",) + key for key in members]
        for other_net, q, others in groups[index + 1:]:
            theirs = [("pad", other_net, q)] + [("gate",) + key for key in others]
            for a in mine:
                for b in theirs:
                    edges.append((a, b, reach(a)[1] + POLY_SPACE + reach(b)[0]))
        # N and P units of one group whose gates line up keep that offset, so that they stay one poly column
        for a in members:
            for b in members:
                offset = solver.value(model.x[b]) - solver.value(model.x[a])
                if a[0] != b[0] and offset % t.CONTACTED_PITCH == 0 and -unit(b).span <= offset <= unit(a).span:
                    edges.append((("gate",) + a, ("gate",) + b, offset))
    x = longest_path(name, items, edges)
    packed = extent(model, x)
    sites = solver.value(model.sites)
    if math.ceil(packed / t.SITE_WIDTH) > sites:
        raise LayoutError(name, f"the longest-path pass needs {math.ceil(packed / t.SITE_WIDTH)} sites where the model proved {sites}")
    return lay(model, Solution(rows, junctions, x, groups), sites, runs)


def junction_kind(bare, one, flip_one, other, flip_other):
    """How unit one, and other to its right, meet: a shared contact, a shared uncontacted node, or a break."""
    net = one.ends(flip_one)[1]
    if net == other.ends(flip_other)[0] and one.width == other.width:
        return "bare" if net in bare else "contact"
    return "break"


@dataclasses.dataclass
class Solution:
    """A placement before it is drawn: each row's units, the junctions between them, the least x of every gate
    and pad, and the band groups from left to right."""

    rows: dict  # row: [(unit index, flipped)] from left to right
    junctions: dict  # row: ["contact" | "bare" | "break"] between neighbours
    x: dict  # ("gate", row, index) of a unit's first gate, ("pad", net, p) of a pad
    groups: list  # [(net, p, [(row, index)])] from left to right


def extent(model, x):
    """The least width in nm that holds every unit and pad at x."""
    return max([x[key] + model.rows[key[1]][key[2]].span + FIRST_GATE for key in x if key[0] == "gate"] +
               [x[key] + t.PAD_SIDE for key in x if key[0] == "pad"])


def lay(model, solution, sites, runs):
    """The fingers, strips and pads of a solution in a cell of the given sites; model gives the name, units and
    devices."""
    name, rows, x = model.name, solution.rows, solution.x
    unit = lambda key: model.rows[key[0]][key[1]]
    packed = extent(model, x)

    # spare width inside the last site first moves the first contact out for an edge crossing
    shift = min(EDGE_ROOM, sites * t.SITE_WIDTH - packed)
    x = {key: value + shift for key, value in x.items()}

    # fingers of each unit, alternating in orientation, and the junctions between them
    placed, finger_junctions = {}, {}
    for row, sequence in rows.items():
        fingers, kinds = [], []
        for position, (index, flipped) in enumerate(sequence):
            one = model.rows[row][index]
            if position:
                kinds.append(solution.junctions[row][position - 1])
            for k in range(one.fingers):
                if k:
                    kinds.append("contact")
                fingers.append((one.finger(), flipped != (k % 2 == 1), x[("gate", row, index)] + k * t.CONTACTED_PITCH))
        placed[row], finger_junctions[row] = fingers, kinds

    strips = []
    for row, sequence in placed.items():
        start = 0
        for cut in [i + 1 for i, kind in enumerate(finger_junctions[row]) if kind == "break"] + [len(sequence)]:
            part = sequence[start:cut]
            if not part:
                continue
            nets, gates, columns, bare = [], [], [], []
            for position, (finger, flipped, gate) in enumerate(part):
                left, right = finger.ends(flipped)
                if position == 0:
                    nets.append(left)
                    columns.append(gate - t.CONTACT_TO_GATE)
                else:
                    previous = columns[-1]
                    columns.append(grid((previous + gate) // 2))
                    if finger_junctions[row][start + position - 1] == "bare":
                        bare.append(len(nets) - 1)
                columns.append(gate)
                nets.append(right)
                gates.append(finger.device)
            columns.append(columns[-1] + t.CONTACT_TO_GATE)
            strips.append(Strip(row, tuple(nets), tuple(gates), tuple(columns), tuple(bare)))
            start = cut
    pads = [Pad(net, x[("pad", net, p)], tuple(sorted((key[0], x[("gate",) + key] + k * t.CONTACTED_PITCH)
                                                      for key in members for k in range(unit(key).fingers))))
            for net, p, members in solution.groups]
    return Placement(name, sites, placed, finger_junctions, pads, strips, runs, packed, model.devices, model.description,
                     solution)


def grid(value):
    return value - value % t.GRID


def optimise(model, what, goals, conflicts, name, linearization=1, search=None, held=(), runs=()):
    """Minimise each goal in turn with the ones before it held at their optimum, each phase hinted with the last:
    (solver or None, runs).

    search maps a goal to further parameters of its solve. held gives goals already settled, with their values, and
    runs the record of the solves that settled them.
    """
    held, runs = list(held), list(runs)
    try:
        return phases(model, what, goals, conflicts, name, linearization, held, runs, search or {})
    except SolveError as error:
        # keep the record of the phases that ended before the one that stopped
        error.runs = [f"{run.what}: {run.line()}" for run in runs]
        raise


def phases(model, what, goals, conflicts, name, linearization, held, runs, search):
    solver = None
    for goal, term in goals:
        if isinstance(term, int):
            continue
        phase = model.clone()
        for before, value in held:
            phase.add(before == value)
        phase.minimize(term)
        if solver is not None:
            # start from the last phase's solution
            phase.clear_hints()
            phase.proto.solution_hint.vars.extend(range(len(phase.proto.variables)))
            phase.proto.solution_hint.values.extend(solver.response_proto.solution)
        solver, run = solve(phase, name, f"{what} {goal}", conflicts, linearization, search.get(goal))
        runs.append(run)
        if run.status == "INFEASIBLE":
            return None, runs
        held.append((term, round(solver.objective_value)))
    return solver, runs


def place(name, devices, ports=(), least_sites=0, conflicts=CONFLICTS, unfolded=()):
    """The cell's placement at its least width in sites, then fewest breaks, then least wire estimate."""
    model = Model(name, devices, ports, least_sites, unfolded=unfolded)
    solver, runs = optimise(model.model, "placement", model.goals, conflicts, name, LINEARIZATION, SEARCH)
    if solver is None:
        raise LayoutError(name, "the placement model is infeasible")
    return extract(model, solver, runs)
