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
# the full relaxation of the row circuits bounds the width far sooner on a large cell
LINEARIZATION = 2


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


def fingers(devices):
    out = {"n": [], "p": []}
    for device in devices:
        for _ in range(device.fingers):
            out[device.kind].append(Finger(device.name, device.kind, device.gate, device.drain, device.source, device.width))
    return out


def bare_nets(devices, ports):
    """Nets that join exactly two one-finger device ends of one row and nothing else, which may go uncontacted."""
    ends, gates = {}, {device.gate for device in devices}
    for device in devices:
        for net in (device.drain, device.source):
            ends.setdefault(net, []).append(device)
    return {net for net, users in ends.items()
            if len(users) == 2 and net not in gates and net not in ports and net not in RAILS
            and all(one.fingers == 1 for one in users) and users[0].kind == users[1].kind and users[0] is not users[1]}


def upper_width(rows):
    """A width that every placement fits in, all fingers apart and every gate with a pad of its own."""
    longest = max(len(row) for row in rows.values())
    band = sum(len(row) for row in rows.values()) * (t.PAD_PITCH + t.PAD_TO_GATE)
    return 2 * FIRST_GATE + BREAK_PITCH * longest + band


class Model:
    """The CP-SAT placement model of one cell."""

    def __init__(self, name, devices, ports, least_sites=0, start=None):
        self.name, self.devices = name, list(devices)
        self.rows = fingers(devices)
        if not any(self.rows.values()):
            raise LayoutError(name, "the placer was given no devices")
        self.bare = bare_nets(devices, ports)
        self.model = model = cp_model.CpModel()
        top = upper_width(self.rows)
        self.sites = model.new_int_var(max(1, least_sites), math.ceil(top / t.SITE_WIDTH), "sites")
        width = t.SITE_WIDTH * self.sites
        self.x, self.flipped, self.arcs, self.shares = {}, {}, {}, {}
        self.row_length, self.gains, self.joined = {}, {}, []
        spans = []

        # row orders as circuits through a depot
        for row, members in self.rows.items():
            for index, finger in enumerate(members):
                key = (row, index)
                self.x[key] = model.new_int_var(FIRST_GATE, top, f"x_{row}{index}")
                model.add(self.x[key] + FIRST_GATE <= width)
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
                # each finger has one neighbour on each side, stated as sums for the relaxation
                for node in range(len(members) + 1):
                    model.add_exactly_one(literal for start, _, literal in arcs if start == node)
                    model.add_exactly_one(literal for _, end, literal in arcs if end == node)
                # the row's length as a sum over its arcs, which the circuit's relaxation sees
                self.row_length[row] = sum(BREAK_PITCH * self.arcs[(row, a, b)] for a in range(len(members))
                                           for b in range(len(members)) if a != b) - sum(self.gains.get(row, []))
                model.add(width >= 2 * FIRST_GATE + self.row_length[row])

        # poly in the band: every gate joins one pad of its net, and pad groups keep poly.2 to each other
        self.groups, intervals = {}, []
        gates = {}
        for row, members in self.rows.items():
            for index, finger in enumerate(members):
                gates.setdefault(finger.gate, []).append((row, index))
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
                choices = []
                for p, (present, x, low, high) in enumerate(pads):
                    joined = model.new_bool_var("")
                    self.assign[(key, net, p)] = joined
                    model.add_implication(joined, present)
                    model.add(low <= self.x[key] - GATE_HALF).only_enforce_if(joined)
                    model.add(high >= self.x[key] + GATE_HALF).only_enforce_if(joined)
                    choices.append(joined)
                model.add_exactly_one(choices)
            for p, (present, *_rest) in enumerate(pads):
                model.add_bool_or([self.assign[(key, net, p)] for key in members]).only_enforce_if(present)
            self.groups[net] = pads
        model.add_no_overlap(intervals)
        # every pad's group takes a pad and a poly space of the band
        present = [pad[0] for pads in self.groups.values() for pad in pads]
        model.add(width >= 2 * (t.PAD_SIDE - PAD_HALF - POLY_SPACE // 2) + t.PAD_PITCH * sum(present))

        # wire estimate: the x span of each routed net's fingers and pads
        terminals = {}
        for row, members in self.rows.items():
            for index, finger in enumerate(members):
                key = (row, index)
                for net, sign in ((finger.drain, -1), (finger.source, 1)):
                    # the drain is on the left unless the finger is flipped
                    if net not in RAILS and net not in self.bare:
                        side = sign * t.CONTACT_TO_GATE - sign * 2 * t.CONTACT_TO_GATE * self.flipped[key]
                        terminals.setdefault(net, []).append((self.x[key] + side, None))
        for net, pads in self.groups.items():
            if net not in RAILS:
                terminals.setdefault(net, []).extend((x, present) for present, x, *_ in pads)
        for net, points in sorted(terminals.items()):
            low, high = model.new_int_var(0, top, f"lo_{net}"), model.new_int_var(0, top, f"hi_{net}")
            for x, present in points:
                for constraint in (model.add(low <= x), model.add(high >= x)):
                    if present is not None:
                        constraint.only_enforce_if(present)
            spans.append(high - low)

        # each row's extent, so that a shared diffusion is not stretched
        for row, members in self.rows.items():
            if len(members) > 1:
                low, high = model.new_int_var(0, top, f"first_{row}"), model.new_int_var(0, top, f"last_{row}")
                for index in range(len(members)):
                    model.add(low <= self.x[(row, index)])
                    model.add(high >= self.x[(row, index)])
                spans.append(high - low)

        # width first, then breaks, then the wire estimate, each proved in turn
        self.breaks = sum(len(members) - 1 for members in self.rows.values() if members) - sum(self.shares.values())
        self.goals = [("width", self.sites), ("breaks", self.breaks), ("wire", sum(spans))]

        # fingers of one device are alike, so they keep their listed order along the row
        for row, members in self.rows.items():
            for a, b in zip(range(len(members)), range(1, len(members))):
                if members[a].device == members[b].device:
                    model.add(self.x[(row, a)] < self.x[(row, b)])
        self.hint(start)
        self.cuts = 0

    def junction(self, row, a, b, arc):
        """Pitch between finger a and the finger b that follows it, by what their touching ends share."""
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
        share = sum(pitch)
        self.joined += list(pitch)
        if pitch:
            model.add(share <= 1)
            self.shares[(row, a, b)] = share
        gain = sum((BREAK_PITCH - value) * joined for joined, value in pitch.items())
        self.gains.setdefault(row, []).append(gain)
        model.add(self.x[(row, b)] - self.x[(row, a)] >= BREAK_PITCH - gain).only_enforce_if(arc)

    def hint(self, start=None):
        """Start the search from a placement that always fits: every finger an island and every gate its own pad,
        with the fingers in the order and orientation given for each row, or as listed."""
        # rows interleave, so neighbours across the band are half a step apart
        model, step = self.model, 2 * max(BREAK_PITCH // 2, t.PAD_PITCH) + 2 * 2 * t.GRID
        first = {"n": FIRST_GATE, "p": FIRST_GATE + step // 2}
        where = {}
        for row, members in self.rows.items():
            sequence = self.sequence(row, (start or {}).get(row))
            for position, (index, flipped) in enumerate(sequence):
                where[(row, index)] = first[row] + step * position
                model.add_hint(self.x[(row, index)], where[(row, index)])
                model.add_hint(self.flipped[(row, index)], flipped)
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
        model.add_hint(self.sites, math.ceil((max(where.values()) + FIRST_GATE) / t.SITE_WIDTH))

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
        solver, runs = optimise(held, "start order", self.goals, conflicts, self.name, LINEARIZATION)
        if solver is None:
            raise LayoutError(self.name, "the start order can't be placed")
        self.model.clear_hints()
        self.model.proto.solution_hint.vars.extend(range(len(self.model.proto.variables)))
        self.model.proto.solution_hint.values.extend(solver.response_proto.solution)
        return solver, runs

    def sequence(self, row, order):
        """[(finger index, flipped)] of a row from an order of device names, ~ marking a flipped finger."""
        members = self.rows[row]
        if order is None:
            return [(index, False) for index in range(len(members))]
        free = {}
        for index, finger in enumerate(members):
            free.setdefault(finger.device, []).append(index)
        out = []
        for word in order:
            device, flipped = word.rstrip("~"), word.endswith("~")
            if not free.get(device):
                raise LayoutError(self.name, f"the start order of the {row} row names {device} more often than it has fingers, "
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
    """[(index, flipped)] of the row from left to right."""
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
    junctions, edges, items = {}, [], {}
    for row, sequence in rows.items():
        for index, _ in sequence:
            items[("gate", row, index)] = FIRST_GATE
        kinds = []
        for (a, flip_a), (b, flip_b) in zip(sequence, sequence[1:]):
            one, other = model.rows[row][a], model.rows[row][b]
            net = one.ends(flip_a)[1]
            if net == other.ends(flip_b)[0] and one.width == other.width:
                kind, pitch = ("bare", t.GATE_PITCH) if net in model.bare else ("contact", t.CONTACTED_PITCH)
            else:
                kind, pitch = "break", BREAK_PITCH
            kinds.append(kind)
            edges.append((("gate", row, a), ("gate", row, b), pitch))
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
    extent = {"gate": GATE_HALF, "pad": PAD_HALF}
    for index, (_, net, p, members) in enumerate(groups):
        mine = [("pad", net, p)] + [("gate",) + key for key in members]
        for _, other_net, q, others in groups[index + 1:]:
            theirs = [("pad", other_net, q)] + [("gate",) + key for key in others]
            for a in mine:
                for b in theirs:
                    edges.append((a, b, extent[a[0]] + POLY_SPACE + extent[b[0]]))
        # aligned N and P gates of one group stay one poly column
        for a in members:
            for b in members:
                if a[0] != b[0] and solver.value(model.x[a]) == solver.value(model.x[b]):
                    edges.append((("gate",) + a, ("gate",) + b, 0))
    x = longest_path(name, items, edges)
    packed = max([x[key] + FIRST_GATE for key in x if key[0] == "gate"] + [x[key] + t.PAD_SIDE for key in x if key[0] == "pad"])
    sites = solver.value(model.sites)
    if math.ceil(packed / t.SITE_WIDTH) > sites:
        raise LayoutError(name, f"the longest-path pass needs {math.ceil(packed / t.SITE_WIDTH)} sites where the model proved {sites}")

    # spare width inside the last site first moves the first contact out for an edge crossing
    shift = min(EDGE_ROOM, sites * t.SITE_WIDTH - packed)
    x = {key: value + shift for key, value in x.items()}

    strips = []
    for row, sequence in rows.items():
        start = 0
        for cut in [i + 1 for i, kind in enumerate(junctions[row]) if kind == "break"] + [len(sequence)]:
            part = sequence[start:cut]
            if not part:
                continue
            nets, gates, columns, bare = [], [], [], []
            for position, (index, flipped) in enumerate(part):
                finger = model.rows[row][index]
                left, right = finger.ends(flipped)
                gate = x[("gate", row, index)]
                if position == 0:
                    nets.append(left)
                    columns.append(gate - t.CONTACT_TO_GATE)
                else:
                    previous = columns[-1]
                    columns.append(grid((previous + gate) // 2))
                    if junctions[row][start + position - 1] == "bare":
                        bare.append(len(nets) - 1)
                columns.append(gate)
                nets.append(right)
                gates.append(finger.device)
            columns.append(columns[-1] + t.CONTACT_TO_GATE)
            strips.append(Strip(row, tuple(nets), tuple(gates), tuple(columns), tuple(bare)))
            start = cut
    pads = [Pad(net, x[("pad", net, p)], tuple(sorted((key[0], x[("gate",) + key]) for key in members)))
            for _, net, p, members in groups]
    placed = {row: [(model.rows[row][index], flipped, x[("gate", row, index)]) for index, flipped in sequence]
              for row, sequence in rows.items()}
    return Placement(name, sites, placed, junctions, pads, strips, runs, packed, model.devices)


def grid(value):
    return value - value % t.GRID


def optimise(model, what, goals, conflicts, name, linearization=1):
    """Minimise each goal in turn with the ones before it held at their optimum: (solver or None, runs)."""
    held, runs = [], []
    try:
        return phases(model, what, goals, conflicts, name, linearization, held, runs)
    except SolveError as error:
        # keep the record of the phases that ended before the one that stopped
        error.runs = [f"{run.what}: {run.line()}" for run in runs]
        raise


def phases(model, what, goals, conflicts, name, linearization, held, runs):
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
        solver, run = solve(phase, name, f"{what} {goal}", conflicts, linearization)
        runs.append(run)
        if run.status == "INFEASIBLE":
            return None, runs
        held.append((term, round(solver.objective_value)))
    return solver, runs


def place(name, devices, ports=(), least_sites=0, conflicts=CONFLICTS):
    """The cell's placement at its least width in sites, then fewest breaks, then least wire estimate."""
    model = Model(name, devices, ports, least_sites)
    solver, runs = optimise(model.model, "placement", model.goals, conflicts, name, LINEARIZATION)
    if solver is None:
        raise LayoutError(name, "the placement model is infeasible")
    return extract(model, solver, runs)
