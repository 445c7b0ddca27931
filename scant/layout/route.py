"""li1 and met1 routing of a placed cell."""

import dataclasses

import numpy

from ortools.sat.python import cp_model

from .. import template as t
from . import geometry
from . import greedy
from .form import Layout, LayoutError, Wire
from .place import optimise
from .solve import CONFLICTS, SolveError, solve

HALF = t.RULE["li.1"] // 2
LANDING = (145, 115)  # half sizes of the kit's L1M1_PR met1 landing
M1_HALF = LANDING[0]  # a run between landings on neighbouring tracks is as wide as they are, so no notch is left
SPACE = {"li": t.RULE["li.3"], "m1": t.RULE["m1.2"], "mcon": 190}  # ct.2 for mcon
SIDE = {"li": t.LI_SIDE, "m1": t.RULE["m1.2"] // 2, "mcon": 95}
KEEPOUT = max(LANDING)  # a block router's landing at a pin point, in either orientation
WINDOW = 2 * t.SITE_WIDTH  # how far past its terminals a net may run
COST = {"li": 1, "m1": 2, "mcon": 500}
STEP = 20  # a cost on every edge, so that of two equal lengths the one with fewer pieces wins
# the flows' full relaxation proves the least wire in far fewer conflicts
LINEARIZATION = 2
# Presolve skips probing, because from the start route's hint the search then proves the least wire of CLKBUF_4
# sooner (6.6 s against 9.1 s). Presolve counts no conflicts, so the conflict limit bounds the same search.
SEARCH = {"cp_model_probing_level": 0}
GOAL_SEARCH = {"access": SEARCH, "wire": SEARCH}
# how far past the rules that the start breaks the model may move its route, each tried in turn
REPAIR_MARGINS = (t.SITE_WIDTH, 2 * t.SITE_WIDTH, 4 * t.SITE_WIDTH)


@dataclasses.dataclass(frozen=True)
class Element:
    layer: str
    kind: str  # node, edge or via
    ends: tuple  # the grid points it joins
    box: tuple


def chebyshev(a, b):
    """Gap between two boxes measured as Magic's corner checks do, 0 where they touch or overlap."""
    return max(a[0] - b[2], b[0] - a[2], a[1] - b[3], b[1] - a[3], 0)


@dataclasses.dataclass
class Routed:
    wires: list
    pins: dict  # port: [(x, y) access points]
    runs: list


class Grid:
    """Nodes at the placed columns and pin columns on the five li1 levels, which are also the met1 tracks."""

    def __init__(self, placement):
        width = placement.width
        xs = {x for _, x, _ in placement.contacts()} | {pad.x for pad in placement.pads}
        xs |= set(t.site_columns(placement.sites)) | {t.LI_SIDE + HALF, width - t.LI_SIDE - HALF}
        self.xs = sorted(x for x in xs if t.LI_SIDE + HALF <= x <= width - t.LI_SIDE - HALF)
        self.ys = list(t.FREE_TRACKS)
        self.width = width
        self.elements = []
        points = [(x, y) for x in self.xs for y in self.ys]
        for point in points:
            self.add("li", "node", (point,), geometry.square(point, 2 * HALF))
            self.add("mcon", "via", (point,), geometry.square(point, t.MCON))
            self.add("m1", "node", (point,), (point[0] - LANDING[0], point[1] - LANDING[1], point[0] + LANDING[0], point[1] + LANDING[1]))
        for y in self.ys:
            for a, b in zip(self.xs, self.xs[1:]):
                self.add("li", "edge", ((a, y), (b, y)), (a - HALF, y - HALF, b + HALF, y + HALF))
                self.add("m1", "edge", ((a, y), (b, y)), (a - LANDING[0], y - LANDING[1], b + LANDING[0], y + LANDING[1]))
        for x in self.xs:
            for a, b in zip(self.ys, self.ys[1:]):
                self.add("li", "edge", ((x, a), (x, b)), (x - HALF, a - HALF, x + HALF, b + HALF))
                self.add("m1", "edge", ((x, a), (x, b)), (x - M1_HALF, a - LANDING[1], x + M1_HALF, b + LANDING[1]))

    def add(self, layer, kind, ends, box):
        if box[0] < SIDE[layer] or box[2] > self.width - SIDE[layer]:
            return
        self.elements.append(Element(layer, kind, ends, box))


def fixed_shapes(placement):
    """(layer, box, net) of the rails, contact li1 and pad li1 that the placement draws, from the generator's geometry."""
    drawn = Layout(placement.name, placement.sites, [], placement.devices, strips=placement.strips,
                   contacts=placement.gate_contacts())
    return [(shape.layer, shape.box, shape.net) for shape in geometry.shapes(drawn) if shape.layer in ("li", "m1", "mcon")]


def terminals(placement):
    """{net: [grid point]} of the contacts and pads that each net must join; rails join their contacts by the rail."""
    out = {}
    level = {"n": t.FREE_TRACKS[0], "p": t.FREE_TRACKS[-1]}
    for row, x, net in placement.contacts():
        out.setdefault(net, []).append((x, level[row]))
    for pad in placement.pads:
        out.setdefault(pad.net, []).append((pad.x, t.FREE_TRACKS[1]))
    return out


class Model:
    """The CP-SAT routing model of one placed cell."""

    def __init__(self, placement, ports):
        self.placement, self.ports = placement, list(ports)
        self.grid = grid = Grid(placement)
        model = self.model = cp_model.CpModel()
        wanted = terminals(placement)
        own = {net: t.FREE_TRACKS[0] if row == "n" else t.FREE_TRACKS[-1] for row, net in geometry.RAIL_NET.items()}
        self.nets = sorted(net for net, points in wanted.items()
                           if (net in own and any(y != own[net] for _, y in points)) or
                           (net not in own and (len(set(points)) > 1 or net in self.ports)))
        missing = [port for port in self.ports if port not in wanted]
        if missing:
            raise LayoutError(placement.name, f"pins {missing} name nets that no contact or pad carries")
        fixed = fixed_shapes(placement)
        elements = grid.elements
        self.boxes = {}
        for layer in ("li", "m1", "mcon"):
            indexes = [index for index, element in enumerate(elements) if element.layer == layer]
            self.boxes[layer] = (numpy.array([elements[index].box for index in indexes]).reshape(-1, 4), indexes)

        # which elements each net may use: none within spacing of another net's fixed li1, and a notch
        # against its own only where an element of the net can fill it
        self.use, bridged = {}, []
        for net in self.nets:
            xs = [x for x, _ in wanted[net]] + ([t.COLUMN, placement.width - t.COLUMN] if net in self.ports else [])
            low, high = min(xs) - WINDOW, max(xs) + WINDOW
            for index, element in enumerate(elements):
                if element.box[2] < low or element.box[0] > high:
                    continue
                near = [(box, other) for layer, box, other in fixed
                        if layer == element.layer and chebyshev(element.box, box) < SPACE[layer]]
                if any(other != net for _, other in near):
                    continue
                notches = [box for box, _ in near if chebyshev(element.box, box) > 0 and element.layer != "mcon"]
                if any(element.layer == "mcon" for _ in near):
                    continue
                self.use[(net, index)] = model.new_bool_var(f"{net}_{index}")
                bridged += [(net, index, self.bridges(element.layer, gap_region(element.box, box))) for box in notches]

        # one net an element, and spacing between elements; the pairs that clash are kept for the start route
        self.clashes = {}
        users = {}
        for (net, index), literal in self.use.items():
            users.setdefault(index, []).append((net, literal))
        for index, members in users.items():
            if len(members) > 1:
                model.add_at_most_one(literal for _, literal in members)
                for net, _ in members:
                    for other, _ in members:
                        if other != net:
                            self.clash((net, index), (other, index))
        by_layer = {}
        for index, element in enumerate(elements):
            if index in users:
                by_layer.setdefault(element.layer, []).append(index)
        for layer, indexes in by_layer.items():
            indexes.sort(key=lambda index: elements[index].box[0])
            for position, a in enumerate(indexes):
                for b in indexes[position + 1:]:
                    if elements[b].box[0] - elements[a].box[2] >= SPACE[layer]:
                        break
                    gap = chebyshev(elements[a].box, elements[b].box)
                    if gap >= SPACE[layer]:
                        continue
                    if layer == "mcon":
                        # cuts never merge, so two mcons closer than ct.2 conflict whatever their nets
                        model.add(sum(literal for _, literal in users[a]) + sum(literal for _, literal in users[b]) <= 1)
                        for net, _ in users[a]:
                            for other, _ in users[b]:
                                self.clash((net, a), (other, b))
                        continue
                    for net, literal in users[a]:
                        others = [other for name, other in users[b] if name != net]
                        if others:
                            model.add(literal + sum(others) <= 1)
                            for name, _ in users[b]:
                                if name != net:
                                    self.clash((net, a), (name, b))
                    if gap > 0:
                        fill = self.bridges(layer, gap_region(elements[a].box, elements[b].box))
                        for net, literal in users[a]:
                            mine = self.use.get((net, b))
                            if mine is not None:
                                bridged.append((net, (a, b), fill))
        self.notches = []  # (keys that leave a notch, keys that fill it)
        for net, which, fill in bridged:
            parts = [(net, index) for index in (which if isinstance(which, tuple) else (which,))]
            fills = [(net, c) for c in fill if (net, c) in self.use]
            self.notches.append((parts, fills))
            model.add_bool_or([self.use[part].Not() for part in parts] + [self.use[key] for key in fills])

        # nodes, edges and vias of one net hang together
        self.node = {}
        for index, element in enumerate(elements):
            if element.kind in ("node", "via"):
                self.node[(element.layer, element.ends[0])] = index
        incident = {}
        for index, element in enumerate(elements):
            if element.kind == "edge":
                for point in element.ends:
                    incident.setdefault((element.layer, point), []).append(index)
            elif element.kind == "via":
                for layer in ("li", "m1"):
                    incident.setdefault((layer, element.ends[0]), []).append(index)
        self.access = {}
        self.clear = {}  # (net, access point): keys that its landing and mcon keep out
        self.lone = {}  # (net, node index): edge keys of which one must be drawn when the node is
        self.ends = {}  # net: (roots, sinks, rail)
        lacking = []
        for net in self.nets:
            literal = lambda index: self.use.get((net, index))
            for index, element in enumerate(elements):
                mine = literal(index)
                if mine is None:
                    continue
                if element.kind == "edge":
                    for point in element.ends:
                        node = literal(self.node.get((element.layer, point), -1))
                        if node is None:
                            model.add(mine == 0)
                        else:
                            model.add_implication(mine, node)
                elif element.kind == "via":
                    for layer in ("li", "m1"):
                        node = literal(self.node.get((layer, element.ends[0]), -1))
                        if node is None:
                            model.add(mine == 0)
                        else:
                            model.add_implication(mine, node)
            self.connect(net, wanted[net], incident, lacking)

        # pins with two access points first, then wire
        self.cost = {}
        for (net, index), literal in self.use.items():
            element = elements[index]
            if element.kind == "edge":
                length = max(element.box[2] - element.box[0], element.box[3] - element.box[1]) - 2 * HALF
                self.cost[(net, index)] = COST[element.layer] * (length + STEP)
            elif element.kind == "via":
                self.cost[(net, index)] = COST["mcon"]
        self.goals = [("access", sum(lacking)), ("wire", sum(cost * self.use[key] for key, cost in self.cost.items()))]

    def clash(self, one, other):
        self.clashes.setdefault(one, set()).add(other)
        self.clashes.setdefault(other, set()).add(one)

    def bridges(self, layer, region):
        """Elements of the layer whose box covers the region between two facing shapes."""
        boxes, indexes = self.boxes[layer]
        covers = (boxes[:, 0] <= region[0]) & (boxes[:, 1] <= region[1]) & (boxes[:, 2] >= region[2]) & (boxes[:, 3] >= region[3])
        return [indexes[i] for i in numpy.nonzero(covers)[0]]

    def connect(self, net, points, incident, lacking):
        """One unit of flow from a root to each other terminal and to each chosen access point, each its own commodity."""
        model, elements, placement = self.model, self.grid.elements, self.placement
        literal = lambda index: self.use.get((net, index))
        rail = net in geometry.RAIL_NET.values()
        level = t.FREE_TRACKS[0] if net == "VGND" else t.FREE_TRACKS[-1]
        if rail:
            # the rail is the root and feeds any contact of its own row; pads and contacts of the other row are sinks
            roots = sorted({point for point in points if point[1] == level})
            sinks = sorted({point for point in points if point[1] != level})
            if not roots:
                raise LayoutError(placement.name, f"{net} reaches a gate or the other row's diffusion but has no contact in "
                                                  f"its own row, so nothing joins it to its rail")
        else:
            unique = sorted(set(points), key=points.index)
            roots, sinks = unique[:1], unique[1:]
        for point in roots + sinks:
            node = literal(self.node.get(("li", point), -1))
            if node is None:
                raise LayoutError(placement.name, f"the terminal of {net} at {point} lies where the router's grid can't reach")
            if not rail or point in sinks:
                model.add(node == 1)
        # (demand, supply, on li1 only) of each commodity
        commodities = [({("li", point): 1}, 1, False) for point in sinks]
        self.ends[net] = (roots, sinks, rail)

        # a pin asks for two access points and takes one where no second fits
        if net in self.ports:
            picks = ({}, {})
            for x in t.site_columns(placement.sites):
                for y in t.FREE_TRACKS:
                    node = literal(self.node.get(("li", (x, y)), -1))
                    if node is None:
                        continue
                    access = model.new_bool_var(f"access_{net}_{x}_{y}")
                    model.add_implication(access, node)
                    self.keep_clear(net, (x, y), access)
                    self.access[(net, (x, y))] = access
                    first, second = model.new_bool_var(""), model.new_bool_var("")
                    model.add(first + second == access)
                    picks[0][("li", (x, y))], picks[1][("li", (x, y))] = first, second
            if not picks[0]:
                raise LayoutError(placement.name, f"pin {net} has no pin point that its li1 could reach")
            model.add_exactly_one(picks[0].values())
            two = model.new_bool_var(f"second_{net}")
            model.add(sum(picks[1].values()) == two)
            lacking.append(1 - two)
            # an access point is reached on li1 from a terminal, so that no li1 piece smaller than li.6 carries it;
            # the second is fed only where it is taken
            commodities += [(picks[0], 1, True), (picks[1], two, True)]

        # directed arcs of the net's edges and vias
        arcs = []
        for index, element in enumerate(elements):
            mine = literal(index)
            if mine is None or element.kind == "node":
                continue
            if element.kind == "edge":
                a, b = (element.layer, element.ends[0]), (element.layer, element.ends[1])
            else:
                a, b = ("li", element.ends[0]), ("m1", element.ends[0])
            # each edge carries the terminals' flows one way only, away from the root, which the relaxation of an
            # undirected edge does not see
            forward, backward = model.new_bool_var(""), model.new_bool_var("")
            model.add_implication(forward, mine)
            model.add_implication(backward, mine)
            model.add_at_most_one([forward, backward])
            arcs += [(a, b, mine, forward), (b, a, mine, backward)]
        nodes = [(element.layer, element.ends[0], literal(index)) for index, element in enumerate(elements)
                 if element.kind == "node" and literal(index) is not None]
        source = {("li", point) for point in roots}
        ends = {("li", point) for point in roots + sinks}
        for demand, supply, li_only in commodities:
            flow_in, flow_out = {}, {}
            for a, b, mine, way in arcs:
                if li_only and (a[0] != "li" or b[0] != "li"):
                    continue
                flow = model.new_bool_var("")
                model.add_implication(flow, mine if li_only else way)
                flow_out.setdefault(a, []).append(flow)
                flow_in.setdefault(b, []).append(flow)
            feeds = []
            for layer, point, used in nodes:
                key = (layer, point)
                balance = sum(flow_in.get(key, [])) - sum(flow_out.get(key, []))
                if li_only and key in ends:
                    # any contact or pad of the net may feed an access point
                    feed = model.new_bool_var("")
                    model.add_implication(feed, used)
                    feeds.append(feed)
                    model.add(balance + feed == demand.get(key, 0))
                elif li_only:
                    model.add(balance == demand.get(key, 0))
                elif key in source and rail:
                    feed = model.new_bool_var("")
                    model.add_implication(feed, used)
                    feeds.append(feed)
                    model.add(balance + feed == demand.get(key, 0))
                elif key in source:
                    model.add(balance + 1 == demand.get(key, 0))
                else:
                    model.add(balance == demand.get(key, 0))
            if li_only:
                model.add(sum(feeds) == supply)
            elif rail:
                model.add_exactly_one(feeds)

        # a node away from the terminals is drawn only on a wire of its own layer, so that no lone li1 square
        # under an mcon breaks li.6 and no lone landing breaks m1.6
        for layer, point, used in nodes:
            key = (layer, point)
            if key in source and not rail or key in {("li", sink) for sink in sinks}:
                continue
            touching = [other for other in incident.get(key, [])
                        if literal(other) is not None and elements[other].kind == "edge"]
            self.lone[(net, self.node[key])] = [(net, other) for other in touching]
            model.add_bool_or([literal(other) for other in touching]).only_enforce_if(used)

    def keep_clear(self, net, point, access):
        """A block router's landing and mcon at an access point keep met1 and mcon spacing to the cell's own."""
        x, y = point
        landing = (x - KEEPOUT, y - KEEPOUT, x + KEEPOUT, y + KEEPOUT)
        via = geometry.square(point, t.MCON)
        kept = self.clear[(net, point)] = []
        for (other, index), literal in self.use.items():
            element = self.grid.elements[index]
            if element.layer == "m1" and other != net and chebyshev(element.box, landing) < SPACE["m1"]:
                self.model.add_implication(access, literal.Not())
                kept.append((other, index))
            elif element.layer == "mcon" and element.ends[0] != point and chebyshev(element.box, via) < SPACE["mcon"]:
                self.model.add_implication(access, literal.Not())
                kept.append((other, index))


def warm(model, conflicts):
    """Hold the start route in a copy of the model and solve that for the access goal; where the model accepts it,
    its whole assignment hints the model: (run of the accepted solve or None, runs of every held solve, note, whether
    a window that held nothing proved the placement unroutable).

    Where the start still breaks rules, the copy frees every literal within a window round them and holds the rest,
    the window growing until the model finds a route there. A window that holds nothing is the whole model, so no
    larger one is tried, and where it finds no route the placement is unroutable.
    """
    begun = greedy.start(model)
    windows, elements, tried, stopped = repair_windows(model, begun.broken), model.grid.elements, [], ""
    for margin in REPAIR_MARGINS if begun.broken else (None,):
        held = model.model.clone()
        spans = [(low - margin, high + margin) for low, high in windows] if margin is not None else []
        free = lambda low, high: any(low <= right and high >= left for left, right in spans)
        holds = 0
        for key, literal in model.use.items():
            box = elements[key[1]].box
            if not free(box[0], box[2]):
                held.add(literal == int(key in begun.used))
                holds += 1
        for key, literal in model.access.items():
            if not free(key[1][0], key[1][0]):
                held.add(literal == int(key in begun.access))
                holds += 1
        access = model.goals[0][1]
        if not isinstance(access, int):
            held.minimize(access)
        what = "routing access" if margin is None else f"routing start repair within {margin / 1000:g} um"
        try:
            solver, run = solve(held, model.placement.name, what, conflicts, LINEARIZATION, SEARCH)
        except SolveError:
            stopped += f"; the {what} stopped at its limit"
            continue
        tried.append(run)
        if run.status == "INFEASIBLE" and margin is not None and not holds:
            return None, tried, f"{begun.line()}, and the model, with nothing held, has no route{stopped}", True
        if run.status == "INFEASIBLE":
            continue
        model.model.clear_hints()
        model.model.proto.solution_hint.vars.extend(range(len(model.model.proto.variables)))
        model.model.proto.solution_hint.values.extend(solver.response_proto.solution)
        if margin is None:
            return run, tried, f"{begun.line()}, which the model accepts and takes as its whole hint", False
        return run, tried, (f"{begun.line()}, repaired by the model within {margin / 1000:g} um of them{stopped}, "
                            f"whose route is the whole hint"), False
    if begun.broken:
        return None, tried, f"{begun.line()}, which the model could not repair round them{stopped}, so the search starts without a hint", False
    return None, tried, f"{begun.line()}, which the model refuses{stopped}, so the search starts without a hint", False


def repair_windows(model, broken):
    """(low x, high x) of what each broken rule of the start names."""
    elements, out = model.grid.elements, []
    for _, keys in broken:
        for key in keys:
            if isinstance(key, str):
                out.append((0, model.grid.width))
            elif isinstance(key[1], int):
                out.append((elements[key[1]].box[0], elements[key[1]].box[2]))
            else:
                out.append((key[1][0], key[1][0]))
    return out


def route(placement, ports, conflicts=CONFLICTS, start=True):
    """li1, mcon and met1 wires that join every net of the placement, and each pin's access points.

    start begins the search from the router's own start route; CP-SAT proves the answer either way.
    """
    name = placement.name
    model = Model(placement, ports)
    held, tried, note, unroutable = warm(model, conflicts) if start else (None, [], "", False)
    if unroutable:
        return None, tried[:-1] + [dataclasses.replace(tried[-1], note=note)]
    # the held solves stay in the record, and the accepted one stands in for the access goal where it meets its least
    before = [run for run in tried if run is not held or held.objective]
    access = model.goals[0][1]
    if held is not None and held.objective == 0 and not isinstance(access, int):
        # no pin of the start lacks a second access point, which is the access goal's least, so that goal is not searched
        note += "; access 0 is the goal's least, so it is not searched"
        solver, runs = optimise(model.model, "routing", model.goals[1:], conflicts, name, LINEARIZATION, GOAL_SEARCH,
                                held=[(access, 0)], runs=before + [dataclasses.replace(held, note=note)])
    else:
        solver, runs = optimise(model.model, "routing", model.goals, conflicts, name, LINEARIZATION, GOAL_SEARCH, runs=before)
        if note and runs:
            runs[len(before)] = dataclasses.replace(runs[len(before)], note=note)
    if solver is None:
        return None, runs
    wires, pins = [], {}
    elements = model.grid.elements
    for (net, index), literal in sorted(model.use.items(), key=lambda item: (item[0][0], item[0][1])):
        if not solver.boolean_value(literal):
            continue
        element = elements[index]
        if element.layer == "li" and element.kind == "node":
            continue
        wires.append(Wire(element.layer, element.box, net))
    for (net, point), literal in sorted(model.access.items()):
        if solver.boolean_value(literal):
            pins.setdefault(net, []).append(point)
    # li1 under every via and access point holds the mcon square
    held = {(wire.net, point) for wire in wires if wire.layer == "mcon" for point in [centre(wire.box)]}
    held |= {(net, point) for net, points in pins.items() for point in points}
    for net, point in sorted(held):
        wires.append(Wire("li", geometry.square(point, 2 * HALF), net))
    return Routed(wires, pins, runs), runs


def gap_region(a, b):
    """The box between two shapes that an element of their net must cover to close the notch."""
    x0, x1 = sorted((max(a[0], b[0]), min(a[2], b[2])))
    y0, y1 = sorted((max(a[1], b[1]), min(a[3], b[3])))
    return (x0, y0, x1, y1)


def centre(box):
    return ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
