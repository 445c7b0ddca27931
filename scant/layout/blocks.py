"""Cells laid out by blocks."""

import dataclasses
import itertools
import math

from .. import template as t
from . import place, route
from .form import LayoutError
from .generate import PLACEMENTS, RAILS_AND_WELLS, Result, attempts, check_devices, check_limits, drawn, signal_ports
from .route import HALF, SPACE, chebyshev
from .solve import CONFLICTS, SolveError

# devices a block may hold unless its topology says why it needs more, and the placements that a larger block
# gets to route in
BLOCK_DEVICES = 6
LARGE_BLOCK_PLACEMENTS = 2
# Orders routed whole before the search gives up. A whole route of DIV2 takes 3 to 8 minutes on one core to prove
# unroutable, so 4 orders keep its layout within about half an hour.
ORDERS = 4
# refused orders named one by one in the record; the rest are counted
REFUSALS_LOGGED = 10


@dataclasses.dataclass
class Block:
    """One block placed alone: its placement model and the placement at its least width."""

    name: str
    devices: list
    model: place.Model
    alone: Result  # its placement and its route alone

    @property
    def placement(self):
        return self.alone.placement

    @property
    def sites(self):
        return self.placement.sites


@dataclasses.dataclass
class Form:
    """A block in one orientation, rigid: every gate and pad where its placement alone put it, in the block's own
    width."""

    rows: dict  # row: [(unit index, flipped)] from left to right
    junctions: dict
    x: dict  # ("gate", row, index) and ("pad", net, p), from the block's left side
    groups: list  # [(net, p, members)] from left to right
    low: int  # left reach of the leftmost poly
    high: int  # right reach of the rightmost poly
    width: int  # the block's own width in whole sites
    ends: dict  # row: ((first column x, unit, flipped), (last column x, unit, flipped))
    spans: dict  # net: (least x, greatest x) of its contacts and pads


@dataclasses.dataclass(frozen=True)
class Boundary:
    """The nets that cross between two neighbouring blocks against the tracks there."""

    nets: tuple
    met1: int
    li1: int

    @property
    def tracks(self):
        return self.met1 + self.li1

    @property
    def fits(self):
        return len(self.nets) <= self.tracks


@dataclasses.dataclass
class Order:
    """The blocks from left to right, each as placed or mirrored, and the cell they make."""

    chain: tuple  # ((block index, mirrored), ...)
    origins: tuple  # left side of each block
    joins: tuple  # {row: junction kind} between each block and the next
    packed: int
    sites: int
    across: int  # nets across its boundaries, summed

    def words(self, blocks):
        return " ".join(f"{blocks[index].name}{'~' if mirrored else ''}" for index, mirrored in self.chain)


class Frame:
    """The units of every block in one cell, as the placer's longest-path and drawing steps read them."""

    def __init__(self, name, blocks, description):
        self.name, self.description = name, description
        self.devices = [device for block in blocks for device in block.devices]
        self.rows, self.first = {"n": [], "p": []}, []
        for block in blocks:
            self.first.append({row: len(self.rows[row]) for row in self.rows})
            for row in self.rows:
                self.rows[row] += block.model.rows[row]
        self.bare = set().union(*(block.model.bare for block in blocks))


def check_blocks(name, devices, blocks, reasons=None):
    """Refuse a partition that leaves a device out, names one twice or not at all, or holds a block too large."""
    reasons = reasons or {}
    if not isinstance(blocks, dict) or not blocks:
        raise LayoutError(name, f"blocks {blocks!r} are not a table of block names and device lists")
    known, seen = {device.name for device in devices}, {}
    for block, members in blocks.items():
        if not isinstance(block, str) or not block:
            raise LayoutError(name, f"a block has the name {block!r}")
        if not isinstance(members, (list, tuple)) or not members or not all(isinstance(member, str) for member in members):
            raise LayoutError(name, f"block {block} is not a list of device names")
        if stray := sorted(set(members) - known):
            raise LayoutError(name, f"block {block} names {stray}, which are not devices of the cell")
        for member in members:
            if member in seen:
                raise LayoutError(name, f"device {member} is in both block {seen[member]} and block {block}")
            seen[member] = block
        if len(members) > BLOCK_DEVICES and not reasons.get(block):
            raise LayoutError(name, f"block {block} has {len(members)} devices, more than {BLOCK_DEVICES}, and the "
                                    f"topology gives no reason for it")
    if left := sorted(known - set(seen)):
        raise LayoutError(name, f"the blocks leave out {left}")
    if stray := sorted(set(reasons) - set(blocks)):
        raise LayoutError(name, f"reasons are given for {stray}, which are not blocks")


def place_blocks(name, devices, ports, blocks, conflicts, placements, unfolded, log):
    """Each block placed and routed alone, its own nets that leave it as pins, at the least width whose placement
    routes; a placement that does not route is cut and the next is placed. A block larger than the limit must
    route within two placements."""
    placed = []
    for block, members in blocks.items():
        mine = [device for device in devices if device.name in members]
        others = {net for device in devices if device.name not in members for net in (device.drain, device.gate, device.source)}
        # a net that leaves the block is a pin of it, so that it keeps its contacts and can be reached
        own = {net for device in mine for net in (device.drain, device.gate, device.source)}
        edge = sorted((own & (others | set(ports))) - set(place.RAILS))
        model = place.Model(name, mine, edge, unfolded=[device for device in unfolded if device in members])
        record = []
        count = placements if len(mine) <= BLOCK_DEVICES else min(placements, LARGE_BLOCK_PLACEMENTS)
        try:
            alone = attempts(model, name, list(RAILS_AND_WELLS) + edge, edge, mine, (), conflicts, count, record)
        finally:
            log += [f"block {block} {line}" for line in record]
        log.append(f"block {block}: {len(mine)} devices, {alone.placement.sites} sites, {alone.proved}; pins {' '.join(edge)}; "
                   f"{model.description}")
        placed.append(Block(block, mine, model, alone))
    return placed


def form(block, mirrored):
    """The block's placement as a rigid form in its own width, as placed or mirrored."""
    solution, units = block.placement.solution, block.model.rows
    width = block.sites * t.SITE_WIDTH
    span = lambda key: units[key[1]][key[2]].span if key[0] == "gate" else 0
    # the least x of the placement, with the spare width of its last site on its right
    x = dict(solution.x)
    rows, junctions, groups = dict(solution.rows), dict(solution.junctions), list(solution.groups)
    if mirrored:
        x = {key: width - value - span(key) for key, value in x.items()}
        rows = {row: [(index, not flipped if units[row][index].fingers % 2 else flipped) for index, flipped in reversed(sequence)]
                for row, sequence in rows.items()}
        junctions = {row: list(reversed(kinds)) for row, kinds in junctions.items()}
        groups = list(reversed(groups))
    reach = lambda key: place.GATE_HALF if key[0] == "gate" else place.PAD_HALF
    low = min(value - reach(key) for key, value in x.items())
    high = max(value + span(key) + reach(key) for key, value in x.items())
    ends = {}
    for row, sequence in rows.items():
        if sequence:
            first, last = sequence[0], sequence[-1]
            ends[row] = ((x[("gate", row, first[0])] - t.CONTACT_TO_GATE, units[row][first[0]], first[1]),
                         (x[("gate", row, last[0])] + units[row][last[0]].span + t.CONTACT_TO_GATE, units[row][last[0]], last[1]))
    spans = {}
    for key, value in x.items():
        if key[0] == "pad":
            nets = [(key[1], value)]
        else:
            unit, flipped = units[key[1]][key[2]], dict(rows[key[1]])[key[2]]
            nets = [(net, value + offset) for net, offset in columns(unit, flipped)]
        for net, at in nets:
            if net not in place.RAILS and net not in block.model.bare:
                least, greatest = spans.get(net, (at, at))
                spans[net] = (min(least, at), max(greatest, at))
    return Form(rows, junctions, x, groups, low, high, width, ends, spans)


def columns(unit, flipped):
    """(net, offset from the first gate) of each diffusion column of a unit."""
    left, right = unit.ends(flipped)
    nets = [left if k % 2 == 0 else (unit.source if left == unit.drain else unit.drain) for k in range(unit.fingers + 1)]
    return [(net, k * t.CONTACTED_PITCH - t.CONTACT_TO_GATE) for k, net in enumerate(nets)]


def join(one, other, bare):
    """(overlap, {row: junction kind}) of block other abutted to the right of block one.

    The blocks abut side to side, which keeps the room that each was routed in alone. Where both have the same rows
    and their touching columns carry the same net in every row, each at one x, other moves left so that the two share
    those columns, as long as their poly keeps poly.2.
    """
    rows = {row: "break" for row in one.ends if row in other.ends}
    if not rows or set(one.ends) != set(other.ends):
        return 0, rows
    lasts = {one.ends[row][1][0] for row in rows}
    firsts = {other.ends[row][0][0] for row in rows}
    if len(lasts) > 1 or len(firsts) > 1:
        return 0, rows
    kinds = {row: place.junction_kind(bare, one.ends[row][1][1], one.ends[row][1][2], other.ends[row][0][1], other.ends[row][0][2])
             for row in rows}
    overlap = one.width - lasts.pop() + firsts.pop()
    if any(kind != "contact" for kind in kinds.values()) or one.high + place.POLY_SPACE > one.width - overlap + other.low:
        return 0, rows
    return overlap, kinds


def chain_origins(chain, forms, pair):
    """(left side of each block, junctions between neighbours, packed width) of the blocks along the chain."""
    origins, joins, at = [], [], 0
    for position, key in enumerate(chain):
        if position:
            overlap, kinds = pair(chain[position - 1], key)
            at -= overlap
            joins.append(kinds)
        origins.append(at)
        at += forms[key].width
    return origins, joins, at


def assemble(frame, forms, chain, origins, joins, packed, runs=()):
    """The cell's placement from its blocks along the chain, each from its left side, as wide as the last reaches."""
    solution = place.Solution({"n": [], "p": []}, {"n": [], "p": []}, {}, [])
    count, previous = {}, {}
    for position, ((index, mirrored), origin) in enumerate(zip(chain, origins)):
        one = forms[(index, mirrored)]
        first = frame.first[index]
        for row, sequence in one.rows.items():
            if not sequence:
                continue
            if row in previous:
                # a row that the last block shares joins as that pair allows, and any other row has a break
                beside = previous[row] == position - 1
                solution.junctions[row].append(joins[position - 1].get(row, "break") if beside else "break")
            solution.junctions[row] += one.junctions[row]
            solution.rows[row] += [(first[row] + unit, flipped) for unit, flipped in sequence]
            previous[row] = position
            for unit, _ in sequence:
                solution.x[("gate", row, first[row] + unit)] = one.x[("gate", row, unit)] + origin
        for net, p, members in one.groups:
            q = count[net] = count.get(net, -1) + 1
            solution.x[("pad", net, q)] = one.x[("pad", net, p)] + origin
            solution.groups.append((net, q, [(row, first[row] + unit) for row, unit in members]))
    return place.lay(frame, solution, math.ceil(packed / t.SITE_WIDTH), list(runs))


def boundary(frame, blocks, forms, pair, left, right, nets):
    """The crossing of two neighbouring blocks: the nets given, less any that a shared column joins, against the
    five met1 tracks and the li1 tracks that no other net's contact or pad closes at the cut."""
    chain = (left, right)
    placement = assemble(frame, forms, chain, *chain_origins(chain, forms, pair))
    mine = {device.name for device in blocks[left[0]].devices}
    # the cut lies midway between the left block's last diffusion column and the right block's first
    ends = {True: [], False: []}
    for strip in placement.strips:
        for index, device in enumerate(strip.gates):
            ends[device in mine].append(strip.x[2 * index + 2] if device in mine else strip.x[2 * index])
    cut = (max(ends[True]) + min(ends[False])) // 2
    # a shared column at the cut joins its net across
    shared = {strip.nets[index] for strip in placement.strips for index in range(len(strip.nets))
              if strip.net_x(index) == cut and strip.contacted(index)}
    crossing = tuple(sorted(set(nets) - shared))
    fixed = route.fixed_shapes(placement)
    li1 = 0
    for y in t.FREE_TRACKS:
        sliver = (cut, y - HALF, cut, y + HALF)
        owners = {net for layer, box, net in fixed if layer == "li" and chebyshev(box, sliver) < SPACE["li"]}
        # a lane beside one net's own li1 is still open to that net
        if not owners or (len(owners) == 1 and owners <= set(crossing)):
            li1 += 1
    return Boundary(crossing, len(t.FREE_TRACKS), li1)


def terminal_nets(block):
    """Nets of the block's contacts and pads, less the rails."""
    nets = {net for strip in block.placement.strips for index, net in enumerate(strip.nets) if strip.contacted(index)}
    nets |= {pad.net for pad in block.placement.pads}
    return nets - set(place.RAILS)


def generate(name, devices, ports, blocks, outputs=(), conflicts=CONFLICTS, placements=PLACEMENTS, unfolded=(),
             reasons=None, orders=ORDERS):
    """Place each block alone, abut them in the order and orientations that give the narrowest cell whose
    boundaries hold their crossing nets, and route the cell whole; an order that does not route is cut and the
    next is tried."""
    check_devices(name, devices, ports, outputs, conflicts, placements)
    check_limits(name, orders=orders)
    check_blocks(name, devices, blocks, reasons)
    pins = signal_ports(ports)
    log = []
    try:
        placed = place_blocks(name, devices, pins, blocks, conflicts, placements, unfolded, log)
        return top(name, ports, pins, devices, outputs, conflicts, orders, placed, log)
    except LayoutError as error:
        error.log = log + getattr(error, "runs", []) + [f"stopped: {error}"]
        raise


def top(name, ports, pins, devices, outputs, conflicts, count, placed, log):
    """Orders and orientations of the placed blocks, narrowest first, each routed whole until one routes."""
    frame = Frame(name, placed, f"blocks placed alone and abutted, routed whole ({len(placed)} blocks: "
                                f"{', '.join(f'{block.name} {len(block.devices)}' for block in placed)} devices)")
    forms = {(index, mirrored): form(block, mirrored) for index, block in enumerate(placed) for mirrored in (False, True)}
    pairs = {}

    def pair(one, other):
        if (one, other) not in pairs:
            pairs[(one, other)] = join(forms[one], forms[other], frame.bare)
        return pairs[(one, other)]

    # every order and orientation, narrowest first, and of one width those with the fewest nets across their
    # boundaries, which keeps the blocks that share nets together
    nets = [terminal_nets(block) for block in placed]
    orders = []
    for sequence in itertools.permutations(range(len(placed))):
        across = sum(len(set().union(*(nets[index] for index in sequence[:position])) &
                         set().union(*(nets[index] for index in sequence[position:]))) for position in range(1, len(sequence)))
        for turns in itertools.product((False, True), repeat=len(placed)):
            chain = tuple(zip(sequence, turns))
            origins, joins, packed = chain_origins(chain, forms, pair)
            orders.append(Order(chain, tuple(origins), tuple(joins), packed, math.ceil(packed / t.SITE_WIDTH), across))
    orders.sort(key=lambda one: (one.sites, one.across, one.packed, one.chain))
    log.append(f"orders: {len(orders)} orders and orientations of {len(placed)} blocks, {orders[0].sites} to "
               f"{orders[-1].sites} sites")

    # an order with a boundary that more nets cross than it has tracks is refused without a solve
    crossings, refused, tried = {}, [], 0
    for one in orders:
        lines = []
        for position in range(1, len(one.chain)):
            left = set().union(*(nets[index] for index, _ in one.chain[:position]))
            right = set().union(*(nets[index] for index, _ in one.chain[position:]))
            key = (one.chain[position - 1], one.chain[position], frozenset(left & right))
            if key not in crossings:
                crossings[key] = boundary(frame, placed, forms, pair, one.chain[position - 1], one.chain[position], left & right)
            lines.append(crossings[key])
        if over := [line for line in lines if not line.fits]:
            refused.append((one, over[0]))
            if len(refused) <= REFUSALS_LOGGED:
                log.append(f"order {one.words(placed)} at {one.sites} sites refused: {len(over[0].nets)} nets cross a "
                           f"boundary of {over[0].tracks} tracks ({over[0].met1} met1, {over[0].li1} li1), "
                           f"{' '.join(over[0].nets)}")
            continue
        if tried == count:
            break
        tried += 1
        placement = assemble(frame, forms, one.chain, one.origins, one.joins, one.packed)
        if placement.sites != one.sites:
            raise LayoutError(name, f"the blocks in order {one.words(placed)} need {placement.sites} sites where their "
                                    f"origins gave {one.sites}")
        load = ", ".join(f"{len(line.nets)} of {line.tracks}" for line in lines)
        log.append(f"order {tried}: {one.words(placed)} at {one.sites} sites, nets across its boundaries {load}")
        routed, runs = route.route(placement, pins, conflicts)
        log += [f"{run.what}, order {tried}: {run.line()}" for run in runs]
        log.append(f"order {tried} at {placement.sites} sites: {'routed' if routed else 'proved unroutable'}")
        if routed:
            layout = drawn(name, placement, routed, ports, pins, devices, outputs)
            return BlockResult(layout, placement, routed, log, proof(placed, orders, one, tried), tried,
                               all(block.alone.least for block in placed), placed, one, len(refused))
    if len(refused) > REFUSALS_LOGGED:
        log.append(f"and {len(refused) - REFUSALS_LOGGED} more orders refused by their crossings")
    if tried:
        stopped = (f"no order of the blocks routed within the limit of {count} orders (widths "
                   f"{orders[0].sites} sites and up, {len(refused)} orders refused by their crossings)")
    else:
        stopped = f"every order of the blocks has a boundary that more nets cross than it has tracks ({len(refused)} refused)"
    error = SolveError(name, f"{stopped}; nothing was written")
    error.boundaries = [line for _, line in refused]
    raise error


def proof(placed, orders, routed, tried):
    """Whether the cell's width is the least within its partition or the least found."""
    narrower = sum(1 for one in orders if one.sites < routed.sites)
    text = ("no order and orientation of the blocks is narrower" if not narrower else
            f"the {narrower} narrower orders and orientations were each refused by their crossings or proved unroutable")
    found = [block.name for block in placed if not block.alone.least]
    if found:
        return (f"the least found, not proved: {text}, but the widths of blocks {', '.join(found)} are the least "
                f"found within their count of placements")
    return f"the least within the partition: {text}, and every block is at its least width"


class BlockResult(Result):
    """A cell laid out by blocks, with each block's record."""

    def __init__(self, layout, placement, routed, log, proved, placements, least, blocks, order, refused):
        super().__init__(layout, placement, routed, log, proved, placements, least)
        self.blocks, self.order, self.refused = blocks, order, refused

    def report(self, source):
        text = super().report(source)
        lines = [f"blocks: {' '.join(f'{block.name} {block.sites}' for block in self.blocks)} sites alone"]
        lines.append(f"block order: {self.order.words(self.blocks)}, ~ where a block is mirrored")
        lines.append(f"orders refused by their crossings before a solve: {self.refused}")
        head, _, tail = text.partition("placements:")
        return head + "\n".join(lines) + "\nplacements:" + tail
