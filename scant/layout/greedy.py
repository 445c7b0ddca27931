"""Start route for the routing search."""

import dataclasses
import heapq

# negotiation passes before the start gives up, passes without progress that end it early, and passes that
# shorten a legal start
PASSES = 30
STALL = 5
ROUNDS = 4
# price of one broken rule on each pass, about two mcons, and what a rule adds for good on each pass it stays broken
PRESENT = 1000
HISTORY = 1500
# grid steps of a path searched back for a notch with its next step
BEHIND = 4
# A pin's access points are reached before its tree is grown, so that the tree keeps its mcons clear of them.
PINS_FIRST = True


@dataclasses.dataclass
class Start:
    """A route of every net that the model's rules allow, or the rules it still breaks."""

    used: set  # (net, element index) keys drawn
    access: set  # (net, point) access points taken
    wire: int  # the model's wire goal of the route
    lacking: int  # pins with one access point
    passes: int  # negotiation passes run
    first: int  # rules broken after the first pass
    broken: list  # (rule, keys) still broken

    def line(self):
        if self.broken:
            return (f"start route breaks {plural(len(self.broken), 'rule')} after {plural(self.passes, 'pass')} "
                    f"({', '.join(sorted({rule for rule, _ in self.broken}))})")
        return (f"start route after {plural(self.passes, 'pass')} ({plural(self.first, 'rule')} broken after the first), "
                f"access {self.lacking}, wire {self.wire}")


def plural(count, word):
    return f"{count} {word}" + ("" if count == 1 else "es" if word.endswith("s") else "s")


class Router:
    """Shortest paths net by net on the model's grid, with broken rules priced up pass by pass until none is left."""

    def __init__(self, model):
        self.model = model
        elements = model.grid.elements
        self.node = {}  # (net, (layer, point)): key
        for (net, index) in model.use:
            element = elements[index]
            if element.kind == "node":
                self.node[(net, (element.layer, element.ends[0]))] = (net, index)

        # arcs of each net's edges and vias whose both ends it may draw
        self.graph = {net: {} for net in model.nets}
        for key in sorted(model.use):
            net, index = key
            element = elements[index]
            if element.kind == "edge":
                a, b = (element.layer, element.ends[0]), (element.layer, element.ends[1])
            elif element.kind == "via":
                a, b = ("li", element.ends[0]), ("m1", element.ends[0])
            else:
                continue
            if (net, a) in self.node and (net, b) in self.node:
                self.graph[net].setdefault(a, []).append((b, key))
                self.graph[net].setdefault(b, []).append((a, key))

        # rules by the keys they name
        self.forbid = {}
        for access, keys in model.clear.items():
            for key in keys:
                self.forbid.setdefault(key, []).append(access)
        self.pairs, self.banned, self.notched = {}, set(), {}
        for number, (parts, fills) in enumerate(model.notches):
            for part in parts:
                self.notched.setdefault(part, []).append(number)
            if len(parts) == 1 and not fills:
                self.banned.add(parts[0])
            elif len(parts) == 2:
                closing = min(model.cost.get(fill, 0) for fill in fills) if fills else None
                self.pairs.setdefault(parts[0], []).append((parts[1], fills, closing))
                self.pairs.setdefault(parts[1], []).append((parts[0], fills, closing))
        self.candidates = {}
        for (net, point) in sorted(model.access):
            self.candidates.setdefault(net, []).append(point)

        self.used, self.chosen = set(), set()
        self.pressure, self.blocked = {}, {}  # key: drawn keys that clash with it, taken access points that keep it out
        self.routes = {net: set() for net in model.nets}
        self.exposed = {net: {} for net in model.nets}  # key: (cost of the dearest fill, notches no fill closes)
        self.picks = {net: [] for net in model.nets}
        self.history = {}
        self.present = 0
        self.hard = False
        self.points = 2  # access points that each pin asks for
        self.pins_first = PINS_FIRST

    # prices

    def penalty(self, key):
        """Rules that drawing key would break against what is drawn, priced at the present factor plus its history."""
        if key in self.banned:
            return None
        # a notch that an element can close costs that element, which the net's fill step draws
        closing, notches = self.exposed[key[0]].get(key, (0, 0))
        count = self.pressure.get(key, 0) + self.blocked.get(key, 0) + notches
        if count and self.hard:
            return None
        return self.present * count + self.history.get(key, 0) + closing

    def access_penalty(self, net, point):
        count = sum(1 for key in self.model.clear[(net, point)] if key in self.used)
        if count and self.hard:
            return None
        return self.present * count + self.history.get((net, point), 0)

    # search

    def search(self, net, sources, targets, mine, li_only=False, finish=None):
        """Cheapest path from any source node to a target node: (target, [keys]) or None."""
        graph = self.graph[net]
        distance = {node: 0 for node in sources}
        before = {}
        heap = [(0, 0, node) for node in sorted(sources)]
        heapq.heapify(heap)
        done, prices = set(), {}
        while heap:
            cost, ending, node = heapq.heappop(heap)
            if node in done:
                continue
            done.add(node)
            if ending:
                return self.path(net, node, before)
            if node in targets:
                if finish is None:
                    return self.path(net, node, before)
                extra = finish(node)
                if extra is not None:
                    heapq.heappush(heap, (cost + extra, 1, ("end",) + node))
                    before[("end",) + node] = (node, None)
            for neighbour, arc in graph.get(node, ()):
                if neighbour in done or (li_only and neighbour[0] != "li"):
                    continue
                step = 0
                for key in (arc, self.node[(net, neighbour)]):
                    if key in mine:
                        continue
                    if key not in prices:
                        price = self.penalty(key)
                        prices[key] = None if price is None else self.model.cost.get(key, 0) + price
                    if prices[key] is None:
                        step = None
                        break
                    step += prices[key]
                    # a notch that no element closes against the path just behind, which the price above can't see
                    if key in self.pairs:
                        behind = self.behind(net, node, before)
                        count = sum(1 for other, fills, cost in self.pairs[key] if cost is None and other in behind)
                        if count and self.hard:
                            step = None
                            break
                        step += self.present * count
                if step is None:
                    continue
                if cost + step < distance.get(neighbour, cost + step + 1):
                    distance[neighbour] = cost + step
                    before[neighbour] = (node, arc)
                    heapq.heappush(heap, (cost + step, 0, neighbour))
        return None

    def behind(self, net, node, before):
        """Keys of the last few steps of the path that ends at node."""
        keys = [self.node[(net, node)]]
        for _ in range(BEHIND):
            if node not in before:
                break
            node, arc = before[node]
            keys += [arc, self.node[(net, node)]]
        return keys

    def path(self, net, node, before):
        if node[0] == "end":
            node = node[1:]
        target, keys = node, [self.node[(net, node)]]
        while node in before:
            node, arc = before[node]
            keys += [arc, self.node[(net, node)]]
        return target, keys

    # one net

    def draw(self, net, keys):
        mine, exposed = self.routes[net], self.exposed[net]
        for key in keys:
            if key not in self.used:
                self.used.add(key)
                for other in self.model.clashes.get(key, ()):
                    self.pressure[other] = self.pressure.get(other, 0) + 1
                mine.add(key)
                # notches that the key leaves against what the net draws next, unless a fill is already drawn
                for other, fills, cost in self.pairs.get(key, ()):
                    if not any(fill in mine for fill in fills):
                        closing, notches = exposed.get(other, (0, 0))
                        exposed[other] = (closing, notches + 1) if cost is None else (max(closing, cost), notches)

    def take(self, access):
        self.chosen.add(access)
        for key in self.model.clear[access]:
            self.blocked[key] = self.blocked.get(key, 0) + 1

    def rip(self, net):
        for key in self.routes[net]:
            self.used.discard(key)
            for other in self.model.clashes.get(key, ()):
                self.pressure[other] -= 1
        for point in self.picks[net]:
            self.chosen.discard((net, point))
            for key in self.model.clear[(net, point)]:
                self.blocked[key] -= 1
        self.routes[net], self.picks[net], self.exposed[net] = set(), [], {}

    def route(self, net, seed=0, pins_first=None):
        """Join the net's terminals by a tree grown from its seed terminal and reach its access points on li1 from a
        terminal, the access points first or last; False where it can't."""
        self.rip(net)
        roots, sinks, rail = self.model.ends[net]
        mine = self.routes[net]
        pins_first = self.pins_first if pins_first is None else pins_first
        ends = {("li", point) for point in roots + sinks}
        if net in self.model.ports and pins_first:
            self.draw(net, [self.node[(net, end)] for end in sorted(ends)])
            if not self.pins(net, ends):
                return False
        if rail:
            sources = {("li", point) for point in roots}
        else:
            # the tree may grow from any terminal, because the model's flows only ask that every terminal be joined
            grown = (roots + sinks)[seed]
            sources = {("li", grown)}
            self.draw(net, [self.node[(net, ("li", grown))]])
        tree = set() if rail else set(sources)
        remaining = {("li", point) for point in roots + sinks if not rail} | {("li", point) for point in sinks}
        remaining -= tree
        while remaining:
            found = self.search(net, tree or sources, remaining, mine)
            if found is None:
                return False
            _, keys = found
            self.draw(net, keys)
            tree |= self.nodes(net, keys)
            remaining -= tree
        self.fill(net)
        return pins_first or net not in self.model.ports or self.pins(net, ends)

    def pins(self, net, ends):
        """Reach the pin's access points on li1 from li1 that joins a terminal; False where none can be reached."""
        mine = self.routes[net]
        for _ in range(self.points):
            reach = self.li_reach(net, ends)
            targets = {("li", point) for point in self.candidates.get(net, ()) if point not in self.picks[net]}
            found = self.search(net, reach, targets, mine, li_only=True, finish=lambda node: self.access_penalty(net, node[1]))
            if found is None:
                break
            target, keys = found
            self.draw(net, keys)
            self.picks[net].append(target[1])
            self.take((net, target[1]))
        return bool(self.picks[net])

    def nodes(self, net, keys):
        elements = self.model.grid.elements
        return {(elements[index].layer, elements[index].ends[0]) for _, index in keys if elements[index].kind == "node"}

    def li_reach(self, net, ends):
        """li1 nodes of the net joined by its drawn li1 edges to a drawn terminal."""
        mine = self.routes[net]
        start = {node for node in ends if self.node.get((net, node)) in mine}
        reach, stack = set(start), sorted(start)
        while stack:
            node = stack.pop()
            for neighbour, arc in self.graph[net].get(node, ()):
                if neighbour[0] == "li" and arc in mine and neighbour not in reach:
                    reach.add(neighbour)
                    stack.append(neighbour)
        return reach

    def fill(self, net):
        """Close each notch that the net's wires leave by the cheapest element that covers it and keeps to the grid."""
        elements = self.model.grid.elements
        mine = self.routes[net]
        for parts, fills in self.notches(mine):
            if any(fill in mine for fill in fills):
                continue
            best = None
            for fill in fills:
                element = elements[fill[1]]
                if element.kind == "node":
                    # a node alone must sit on an edge of the net already drawn
                    if not any(edge in mine for edge in self.model.lone.get(fill, [])):
                        continue
                    extra = [fill]
                else:
                    ends = [(element.layer, point) for point in element.ends]
                    if any((net, end) not in self.node for end in ends):
                        continue
                    extra = [fill] + [self.node[(net, end)] for end in ends]
                price = 0
                for key in extra:
                    if key in mine:
                        continue
                    penalty = self.penalty(key)
                    if penalty is None:
                        price = None
                        break
                    price += self.model.cost.get(key, 0) + penalty
                if price is not None and (best is None or price < best[0]):
                    best = (price, extra)
            if best is not None:
                self.draw(net, best[1])

    # rules

    def notches(self, keys):
        """(parts, fills) of the notches whose parts are all among the keys."""
        numbers = sorted({number for key in keys for number in self.notched.get(key, ())})
        return [self.model.notches[number] for number in numbers
                if all(part in keys for part in self.model.notches[number][0])]

    def broken(self):
        """(rule, keys) of every rule that the drawn route and taken access points break."""
        out = []
        for key in sorted(self.used):
            if self.pressure.get(key, 0):
                out += [("spacing", (key, other)) for other in sorted(self.model.clashes[key]) if other in self.used and key < other]
            if self.blocked.get(key, 0):
                out += [("keep clear", (key, access)) for access in self.forbid[key] if access in self.chosen]
            if key in self.model.lone and not any(edge in self.used for edge in self.model.lone[key]):
                out.append(("lone node", (key,)))
        for parts, fills in self.notches(self.used):
            if not any(fill in self.used for fill in fills):
                out.append(("notch", tuple(parts)))
        return out

    def wire(self):
        return sum(self.model.cost.get(key, 0) for key in self.used)

    def lacking(self):
        return sum(1 for net in self.model.ports if len(self.picks.get(net, ())) < 2)

    def state(self):
        return ({net: set(keys) for net, keys in self.routes.items()}, {net: list(points) for net, points in self.picks.items()})

    def restore(self, state):
        routes, picks = state
        for net in self.model.nets:
            self.rip(net)
        for net in self.model.nets:
            self.draw(net, sorted(routes[net]))
            for point in picks[net]:
                self.picks[net].append(point)
                self.take((net, point))


def seeds(model, net):
    roots, sinks, rail = model.ends[net]
    return 1 if rail else len(roots + sinks)


def negotiate(router, passes, begun=0):
    """Route every net pass by pass, each rule that stays broken costing more on every later pass, the price of a
    broken rule rising from where begun passes left it: (passes run, rules broken after the first pass, rules still
    broken)."""
    nets = router.model.nets
    first, best, since = None, None, 0
    for attempt in range(passes):
        router.present = PRESENT * (begun + attempt)
        failed = [net for net in nets if not router.route(net)]
        broken = router.broken() + [("unreachable", (net,)) for net in failed]
        if first is None:
            first = len(broken)
        if not broken:
            break
        for _, keys in broken:
            for key in keys:
                router.history[key] = router.history.get(key, 0) + HISTORY
        # stop where the count of broken rules has not fallen by a twentieth for a while, as on a placement that
        # can't be routed
        if best is None or len(broken) <= best - max(1, best // 20):
            best, since = len(broken), 0
        else:
            since += 1
            if since == STALL:
                break
    return attempt + 1, first, broken


def start(model, passes=PASSES, rounds=ROUNDS):
    """A start route of the model's nets by negotiated shortest paths, then shortened net by net: Start."""
    router = Router(model)
    nets = list(model.nets)
    ran, first, broken = negotiate(router, passes)

    # where the pins can't all have two access points, ask for one each and let the shortening passes add the second
    if broken and model.ports:
        router.points = 1
        more, _, broken = negotiate(router, passes, ran)
        ran += more
        router.points = 2

    # Reroute each net from each of its terminals with its pins first and last, and each pair of nets in either
    # order, against the others held. A legal route with fewer pins lacking a second access point, or less wire, is kept.
    if not broken:
        router.hard, router.history = True, {}
        trials = [[(net, seed, order)] for net in nets for seed in range(seeds(model, net)) for order in (False, True)]
        trials += [[(one, 0, None), (other, 0, None)] for one in nets for other in nets if one != other]
        for _ in range(rounds):
            better = False
            for trial in trials:
                before, wire, lacking = router.state(), router.wire(), router.lacking()
                for net, _, _ in trial:
                    router.rip(net)
                if all(router.route(net, seed, order) for net, seed, order in trial) and not router.broken() and \
                        (router.lacking(), router.wire()) < (lacking, wire):
                    better = True
                else:
                    router.restore(before)
            if not better:
                break
    return Start(set(router.used), set(router.chosen), router.wire(), router.lacking(), ran, first, broken)
