"""Cell geometry on the row template."""

import itertools
import math
import typing

from .. import template as t
from .form import LayoutError

RAIL_NET = {"n": "VGND", "p": "VPWR"}
TAP_ENCLOSURE = t.RULE["licon.7"]


class Shape(typing.NamedTuple):
    layer: str  # scant's names: li, mcon, m1, nwell, poly, pc, ndiff, pdiff, ndc, pdc, scnfet, scpfethvt, ...
    box: tuple  # x0, y0, x1, y1 in nm
    net: str  # '' where none applies
    role: str  # rail, well, diffusion, gate, device, contact, pad, strap, tap or wire


DIFF = {"n": "ndiff", "p": "pdiff"}
DIFF_CONTACT = {"n": "ndc", "p": "pdc"}
FET = {"n": "scnfet", "p": "scpfethvt"}
TAP = {"n": "nsubdiff", "p": "psubdiff"}
TAP_CONTACT = {"n": "nsc", "p": "psc"}


def um(value):
    return f"{value / 1000:g}"


def square(point, size):
    x, y = point
    return (x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def column(x, width, y0, y1):
    return (x - width // 2, y0, x + width // 2, y1)


def holds(box, inner):
    """Whether box holds inner whole."""
    return box[0] <= inner[0] and box[1] <= inner[1] and inner[2] <= box[2] and inner[3] <= box[3]


def gap(a, b):
    """Euclidean distance between two boxes, 0 where they touch or overlap."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return math.hypot(dx, dy)


# rows, contacts and pads

def diffusion_rows(kind, width):
    """(bottom, top) of a finger of the given width."""
    return (t.N_BOTTOM, t.N_BOTTOM + width) if kind == "n" else (t.P_TOP - width, t.P_TOP)


def contact_row(kind, width):
    """(bottom, top) of the one licon of a finger, on its row-edge side.

    One contact a finger keeps li1 free between the band and the P contacts for wiring along the row.
    """
    if kind == "n":
        bottom = max(t.N_CONTACT_START, t.N_BOTTOM + t.CONTACT_ENCLOSURE)
        fits = bottom + t.RULE["licon.1"] <= t.N_BOTTOM + width - t.CONTACT_ENCLOSURE
        row = (bottom, bottom + t.RULE["licon.1"])
    else:
        top = min(t.P_CONTACT_START, t.P_TOP - t.CONTACT_ENCLOSURE)
        fits = top - t.RULE["licon.1"] >= t.P_TOP - width + t.CONTACT_ENCLOSURE
        row = (top - t.RULE["licon.1"], top)
    if not fits:
        raise ValueError(f"a {width} nm {kind} finger holds no contact")
    return row


def contact_li(kind, width):
    """(bottom, top) of the li1 over the contact of a finger."""
    bottom, top = contact_row(kind, width)
    return bottom - t.RULE["li.5"], top + t.RULE["li.5"]


def pad_li(x):
    """The li1 of a band pad at x."""
    return column(x, t.RULE["li.1"], *t.BAND_LI)


def pin_stub(point, x0, x1):
    """li1 that holds the router's mcon square at a pin point and reaches across x0 to x1."""
    mcon = square(point, t.MCON)
    return (min(mcon[0], x0), mcon[1], max(mcon[2], x1), mcon[3])


def strip_width(cell, strip):
    widths = {cell.device(name).width for name in strip.gates}
    if len(widths) != 1:
        raise LayoutError(cell.name, f"the {strip.kind} strip at x = {um(strip.x[0])} um joins fingers of unequal widths {sorted(widths)} nm")
    return widths.pop()


def joined_gates(cell):
    """{(row, x): net} of every gate column that a band contact joins."""
    return {(row, x): contact.net for contact in cell.contacts for row, x in contact.gates}


# shapes

def shapes(cell):
    """Every shape that the cell draws, in paint order."""
    width, out = cell.width, []

    # rails
    for net, y in (("VGND", 0), ("VPWR", t.ROW)):
        out.append(Shape("li", (0, y - t.LI_RAIL // 2, width, y + t.LI_RAIL // 2), net, "rail"))
        out.append(Shape("m1", (0, y - t.RAIL // 2, width, y + t.RAIL // 2), net, "rail"))
        for x in t.site_columns(cell.sites):
            out.append(Shape("mcon", square((x, y), t.MCON), net, "rail"))
    out.append(Shape("nwell", (-t.NWELL_OVER, t.NWELL_BOTTOM, width + t.NWELL_OVER, t.ROW + t.NWELL_OVER), "VPB", "well"))

    # diffusion, gates and contacts
    joined = joined_gates(cell)
    for strip in cell.strips:
        y0, y1 = diffusion_rows(strip.kind, strip_width(cell, strip))
        out.append(Shape(DIFF[strip.kind], (strip.x[0] - t.END, y0, strip.x[-1] + t.END, y1), "", "diffusion"))
        for index, name in enumerate(strip.gates):
            x, net = strip.gate_x(index), cell.device(name).gate
            bottom, top = y0 - t.RULE["poly.8"], y1 + t.RULE["poly.8"]
            if (strip.kind, x) in joined:
                # the gate runs into the band to meet its contact's strap
                bottom, top = (bottom, t.BAND_POLY[1]) if strip.kind == "n" else (t.BAND_POLY[0], top)
            out.append(Shape("poly", column(x, t.GATE_LENGTH, bottom, top), net, "gate"))
            out.append(Shape(FET[strip.kind], column(x, t.GATE_LENGTH, y0, y1), net, "device"))
        licon, li = contact_row(strip.kind, y1 - y0), contact_li(strip.kind, y1 - y0)
        for index, net in enumerate(strip.nets):
            if not strip.contacted(index):
                continue
            x = strip.net_x(index)
            out.append(Shape(DIFF_CONTACT[strip.kind], column(x, t.RULE["licon.1"], *licon), net, "contact"))
            low, high = li
            if net == RAIL_NET[strip.kind]:
                low, high = (0, high) if strip.kind == "n" else (low, t.ROW)
            out.append(Shape("li", column(x, t.RULE["li.1"], low, high), net, "contact"))
    for contact in cell.contacts:
        pad = column(contact.x, 2 * t.BAND_PAD_HALF, *t.BAND_POLY)
        left = min([pad[0]] + [x - t.GATE_LENGTH // 2 for _, x in contact.gates])
        right = max([pad[2]] + [x + t.GATE_LENGTH // 2 for _, x in contact.gates])
        if (left, right) != (pad[0], pad[2]):
            out.append(Shape("poly", (left, t.BAND_POLY[0], right, t.BAND_POLY[1]), contact.net, "strap"))
        out.append(Shape("poly", pad, contact.net, "pad"))
        out.append(Shape("pc", column(contact.x, t.RULE["licon.1"], *t.BAND_LICON), contact.net, "pad"))
        out.append(Shape("li", pad_li(contact.x), contact.net, "pad"))

    # taps
    for tap in cell.taps:
        x0, y0, x1, y1 = tap.box
        out.append(Shape(TAP[tap.kind], tap.box, tap.net, "tap"))
        if y1 - y0 < t.RULE["licon.1"]:
            raise LayoutError(cell.name, f"the {tap.kind} tap {tap.box} is lower than a contact")
        licon = square(((x0 + x1) // 2, (y0 + y1) // 2), t.RULE["licon.1"])
        out.append(Shape(TAP_CONTACT[tap.kind], licon, tap.net, "tap"))
        low, high = licon[1] - t.RULE["li.5"], licon[3] + t.RULE["li.5"]
        low, high = (0, high) if tap.net == "VGND" else (low, t.ROW)
        out.append(Shape("li", column((x0 + x1) // 2, t.RULE["li.1"], low, high), tap.net, "tap"))

    out += [Shape(wire.layer, wire.box, wire.net, "wire") for wire in cell.wires]
    return out


def implants(cell):
    """{mask: [box]} of the implants, which span the cell's width so that neighbours merge.

    A tap cell keeps a band of the row's own implant along each row edge. Between them psdm runs from
    the ptap up past the template's boundary to an nsdm island round the ntap. Every band and neck is a
    full implant width, and no two implant corners meet where cells abut.
    """
    width, row, band = cell.width, t.ROW, t.IMPLANT_BAND
    hvtp = (0, t.HVTP_BOTTOM, width, row)
    if cell.taps:
        ntaps = [tap.box for tap in cell.taps if tap.kind == "n"]
        island, top = min(box[1] for box in ntaps) - t.RULE["n/psdm.5a"], max(box[3] for box in ntaps) + t.RULE["n/psdm.5a"]
        return {"NSDM": [(0, 0, width, band), (0, island, width, top)], "PSDM": [(0, band, width, island), (0, top, width, row)],
                "HVTP": [hvtp], "STDCELL": [(0, 0, width, row)]}
    # A filler carries them too. Without them the implants of two cells diagonally across a shared rail
    # meet at a single corner, which KLayout's deck takes as a width and a spacing of zero.
    return {"NSDM": [(0, 0, width, t.IMPLANT)], "PSDM": [(0, t.IMPLANT, width, row)], "HVTP": [hvtp]}


# check the cell against the template

def check(cell):
    """Refuse a cell that the template can't draw, naming the cell and the rule or limit."""
    check_devices(cell)
    for strip in cell.strips:
        check_strip(cell, strip)
    check_islands(cell)
    check_taps(cell)
    check_contacts(cell)
    check_wires(cell)
    drawn = shapes(cell)
    check_sides(cell, drawn)
    check_band(cell, drawn)
    check_pins(cell, drawn)


def check_device(name, device):
    """Refuse a device that the template can't draw: its kind, finger count or finger width."""
    if device.kind not in ("n", "p"):
        raise LayoutError(name, f"device {device.name} has kind {device.kind!r}, not 'n' or 'p'")
    if not isinstance(device.fingers, int) or isinstance(device.fingers, bool) or device.fingers < 1:
        raise LayoutError(name, f"device {device.name} has {device.fingers!r} fingers; it needs a whole number of at least 1")
    if not isinstance(device.width, int) or isinstance(device.width, bool):
        raise LayoutError(name, f"device {device.name} has fingers of {device.width!r} nm, not a whole number of nm")
    low, high = t.finger_limits(device.kind)
    if not low <= device.width <= high:
        raise LayoutError(name, f"device {device.name} has fingers of {um(device.width)} um, outside the template's "
                                f"{device.kind}-finger limits {um(low)} to {um(high)} um")
    if device.width % t.GRID:
        raise LayoutError(name, f"device {device.name} has fingers of {device.width} nm, off the {t.GRID} nm grid")


def check_devices(cell):
    for device in cell.devices:
        check_device(cell.name, device)
        used = sum(strip.gates.count(device.name) for strip in cell.strips)
        if used != device.fingers:
            raise LayoutError(cell.name, f"device {device.name} has {device.fingers} fingers and the strips place {used}")


def check_strip(cell, strip):
    where = f"the {strip.kind} strip at x = {um(strip.x[0]) if strip.x else '?'} um"
    strip_width(cell, strip)
    if len(strip.nets) != len(strip.gates) + 1:
        raise LayoutError(cell.name, f"{where} has {len(strip.gates)} gates and {len(strip.nets)} nets")
    if len(strip.x) != 2 * len(strip.gates) + 1:
        raise LayoutError(cell.name, f"{where} has {len(strip.x)} column positions for {2 * len(strip.gates) + 1} columns")
    if any(value % t.GRID for value in strip.x):
        raise LayoutError(cell.name, f"{where} has a column off the {t.GRID} nm grid: {strip.x}")
    if any(index <= 0 or index >= len(strip.nets) - 1 for index in strip.bare):
        raise LayoutError(cell.name, f"{where} leaves an end without a contact; only a node between two gates can be uncontacted")
    for index, name in enumerate(strip.gates):
        device = cell.device(name)
        if device.kind != strip.kind:
            raise LayoutError(cell.name, f"device {name} is {device.kind}-type and lies in the {strip.kind} strip")
        if {strip.nets[index], strip.nets[index + 1]} != {device.drain, device.source}:
            raise LayoutError(cell.name, f"device {name} joins {device.source} and {device.drain}, and its finger in {where} "
                                         f"lies between {strip.nets[index]} and {strip.nets[index + 1]}")

    # column pitches
    if any(b <= a for a, b in zip(strip.x, strip.x[1:])):
        raise LayoutError(cell.name, f"{where} has columns out of order: {strip.x}")
    for index, name in enumerate(strip.gates):
        gate = strip.gate_x(index)
        for side in (index, index + 1):
            if strip.contacted(side):
                distance = abs(gate - strip.net_x(side))
                if distance < t.CONTACT_TO_GATE:
                    raise LayoutError(cell.name, f"licon.11a: in {where} the contact of {strip.nets[side]} at x = {um(strip.net_x(side))} um "
                                                 f"is {um(distance)} um from the gate of {name} at x = {um(gate)} um; a contact keeps "
                                                 f"{um(t.CONTACT_TO_GATE)} um to a gate's centre ({um(t.CONTACTED_PITCH)} um between "
                                                 f"contacted columns)")
        if index and not strip.contacted(index):
            distance = gate - strip.gate_x(index - 1)
            if distance < t.GATE_PITCH:
                raise LayoutError(cell.name, f"poly.2: in {where} the gates either side of the uncontacted node {strip.nets[index]} "
                                             f"are {um(distance)} um apart; they need {um(t.GATE_PITCH)} um")

    # the diffusion's ends
    left, right = strip.x[0] - t.END, strip.x[-1] + t.END
    if left < t.SIDE or right > cell.width - t.SIDE:
        raise LayoutError(cell.name, f"difftap.3: {where} has its end contacts at x = {um(strip.x[0])} and {um(strip.x[-1])} um; "
                                     f"an end contact keeps {um(t.FIRST_CONTACT)} um to the cell side, so that diffusion stays "
                                     f"{um(t.SIDE)} um inside the {um(cell.width)} um cell")


def check_islands(cell):
    for kind in ("n", "p"):
        strips = sorted((strip for strip in cell.strips if strip.kind == kind), key=lambda strip: strip.x[0])
        for one, other in zip(strips, strips[1:]):
            distance = other.x[0] - one.x[-1]
            if distance < t.ISLAND_PITCH:
                raise LayoutError(cell.name, f"difftap.3: the {kind} islands with end contacts at x = {um(one.x[-1])} and "
                                             f"{um(other.x[0])} um are {um(distance)} um apart; islands need {um(t.ISLAND_PITCH)} um "
                                             f"between their contacts")


def check_taps(cell):
    for tap in cell.taps:
        x0, y0, x1, y1 = tap.box
        # psdm runs past the template's boundary by a full implant width before the ntap's nsdm island,
        # and each edge band is a full implant width
        band, implant = t.IMPLANT_BAND + t.RULE["n/psdm.5a"], t.IMPLANT + t.RULE["nsdm.1"] + t.RULE["n/psdm.5a"]
        low, high = (band, t.NWELL_BOTTOM - t.RULE["difftap.11"]) if tap.kind == "p" else (implant, t.ROW - band)
        if x0 < t.SIDE or x1 > cell.width - t.SIDE or y0 < low or y1 > high:
            raise LayoutError(cell.name, f"the {tap.kind} tap {tap.box} leaves x {t.SIDE} to {cell.width - t.SIDE}, y {low} to {high} nm")
        if x1 - x0 < t.RULE["licon.1"] + 2 * TAP_ENCLOSURE:
            raise LayoutError(cell.name, f"the {tap.kind} tap {tap.box} is narrower than a contact with licon.7 at both sides")


def check_contacts(cell):
    gates = {(strip.kind, strip.gate_x(index)): cell.device(name).gate for strip in cell.strips for index, name in enumerate(strip.gates)}
    for contact in cell.contacts:
        if contact.x % t.GRID:
            raise LayoutError(cell.name, f"the gate contact of {contact.net} at x = {contact.x} nm is off the {t.GRID} nm grid")
        if not contact.gates:
            raise LayoutError(cell.name, f"the gate contact of {contact.net} at x = {um(contact.x)} um joins no gate")
        for row, x in contact.gates:
            net = gates.get((row, x))
            if net != contact.net:
                raise LayoutError(cell.name, f"the gate contact of {contact.net} at x = {um(contact.x)} um joins the {row} row at "
                                             f"x = {um(x)} um, whose gate there is {net or 'missing'}")
    joined = joined_gates(cell)
    for (row, x), net in gates.items():
        if (row, x) not in joined:
            raise LayoutError(cell.name, f"the {row} gate of {net} at x = {um(x)} um joins no gate contact, so its poly would float")


def check_wires(cell):
    for wire in cell.wires:
        if wire.layer not in ("li", "mcon", "m1"):
            raise LayoutError(cell.name, f"the wire {wire.box} of {wire.net} is on {wire.layer!r}, not one of ['li', 'm1', 'mcon']")
        x0, y0, x1, y1 = wire.box
        if x0 >= x1 or y0 >= y1 or any(value % t.GRID for value in wire.box):
            raise LayoutError(cell.name, f"the {wire.layer} wire {wire.box} of {wire.net} is empty or off the {t.GRID} nm grid")
        if x0 < 0 or x1 > cell.width:
            raise LayoutError(cell.name, f"the {wire.layer} wire {wire.box} of {wire.net} leaves the cell")
        if wire.layer == "li" and min(x1 - x0, y1 - y0) < t.RULE["li.1"]:
            raise LayoutError(cell.name, f"the li1 wire {wire.box} of {wire.net} is narrower than li.1")


def describe(shape):
    what = {"pad": "band pad" if shape.layer != "pc" else "band pad's licon", "strap": "poly strap", "gate": "gate", "contact": "contact li1", "wire": "li1 wire", "tap": "tap li1"}
    return f"{what.get(shape.role, shape.role)} of {shape.net} at x = {um(shape.box[0])} to {um(shape.box[2])} um"


def check_sides(cell, drawn):
    """li1 and npc keep half their spacing to each side, so that a mirrored neighbour keeps the whole."""
    for shape in drawn:
        margin = {"li": t.LI_SIDE, "pc": t.NPC_SIDE}.get(shape.layer)
        if margin is None or shape.role == "rail":
            continue
        if shape.box[0] < margin or shape.box[2] > cell.width - margin:
            rule = {"li": "li.3", "pc": "npc.2"}[shape.layer]
            raise LayoutError(cell.name, f"{rule}: the {describe(shape)} comes closer than {um(margin)} um to a side of the "
                                         f"{um(cell.width)} um cell, so a mirrored neighbour would break {rule}")


def check_band(cell, drawn):
    """Poly of different nets keeps poly.2 across both rows, and li1 of another net keeps li.3 from a band pad."""
    poly = [shape for shape in drawn if shape.layer == "poly"]
    pitch = {("pad", "pad"): t.PAD_PITCH, ("gate", "pad"): t.PAD_TO_GATE, ("gate", "gate"): t.BAND_GATE_PITCH}
    for a, b in itertools.combinations(poly, 2):
        distance = gap(a.box, b.box)
        if a.net != b.net and distance < t.RULE["poly.2"]:
            least = pitch.get(tuple(sorted((a.role, b.role))))
            centres = f" ({um(least)} um between the centres of a {a.role} and a {b.role})" if least else ""
            raise LayoutError(cell.name, f"poly.2: the {describe(a)} and the {describe(b)} are {um(round(distance))} um apart; "
                                         f"poly of different nets needs {um(t.RULE['poly.2'])} um{centres}")
    li = [shape for shape in drawn if shape.layer == "li"]
    for pad in (shape for shape in li if shape.role == "pad"):
        for other in li:
            distance = gap(pad.box, other.box)
            if other.net != pad.net and distance < t.RULE["li.3"]:
                raise LayoutError(cell.name, f"li.3: the {describe(other)} is {um(round(distance))} um from the {describe(pad)}; "
                                             f"li1 of another net keeps {um(t.RULE['li.3'])} um from a band pad")


def check_pins(cell, drawn):
    for port, point in cell.pins.items():
        if tuple(point) not in t.pin_points(cell.sites):
            raise LayoutError(cell.name, f"pin {port} at {point} is not a pin point of the template "
                                         f"(x = {t.COLUMN} + {t.SITE_WIDTH} k, y on {t.FREE_TRACKS} nm)")
        # a router drops an mcon centred on the pin point
        mcon = square(point, t.MCON)
        if not any(shape.layer == "li" and shape.net == port and holds(shape.box, mcon) for shape in drawn):
            raise LayoutError(cell.name, f"pin {port} at {point}: no li1 of net {port} holds the router's mcon square {mcon} there")
