"""CLKINV_1."""

from .. import template as t
from ..layout import geometry
from ..layout.form import GateContact, Layout, LayoutError, Strip, Wire

PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
OUTPUTS = ("Y",)
FUNCTIONS = {"Y": "!A"}
DEVICES = {"MN": ("n", "Y", "A", "VGND"), "MP": ("p", "Y", "A", "VPWR")}
SITES = 3


def layout(name, devices):
    sized = {one.name: one for one in devices}
    n, p = sized["MN"], sized["MP"]
    if n.fingers != 1 or p.fingers not in (1, 2):
        raise LayoutError(name, f"the hand-laid order holds one N finger and one or two P fingers, not {n.fingers} and {p.fingers}")

    # P fingers share the output column, with VPWR contacts outside
    first = t.FIRST_CONTACT
    n_strip = Strip.packed("n", first, ("VGND", "Y"), ("MN",))
    p_strip = Strip.packed("p", first, ("VPWR", "Y", "VPWR")[:p.fingers + 1], ("MP",) * p.fingers)
    output = n_strip.net_x(1)

    # Y crosses the band on li1 at its own column, so A's pad sits off its gates near the left side
    gates = (("n", n_strip.gate_x(0)),) + tuple(("p", p_strip.gate_x(index)) for index in range(p.fingers))
    pad = GateContact(t.PAD_SIDE, "A", gates)
    pad_li = geometry.pad_li(pad.x)
    low, high = geometry.contact_li("n", n.width)[0], geometry.contact_li("p", p.width)[1]
    crossing = geometry.column(output, t.RULE["li.1"], low, high)
    pins = {"A": (t.COLUMN, t.FREE_TRACKS[1]), "Y": (t.COLUMN + t.SITE_WIDTH, t.FREE_TRACKS[3])}
    return Layout(
        name, SITES, PORTS, devices,
        strips=[n_strip, p_strip],
        contacts=[pad],
        wires=[Wire("li", crossing, "Y"),
               Wire("li", geometry.pin_stub(pins["A"], pad_li[0], pad_li[2]), "A"),
               Wire("li", geometry.pin_stub(pins["Y"], crossing[0], crossing[2]), "Y")],
        pins=pins,
        outputs=OUTPUTS,
    )
