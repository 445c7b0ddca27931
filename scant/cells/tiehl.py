"""TIEHL."""

from .. import template as t
from ..layout.form import GateContact, Layout, Strip, Wire, contact_li

PORTS = ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"]
OUTPUTS = ("HI", "LO")
FUNCTION = ["assign HI = 1'b1;", "assign LO = 1'b0;"]
# each output holds the other device's gate, so HI rests at VPWR and LO at VGND
DEVICES = {"MN": ("n", "LO", "HI", "VGND"), "MP": ("p", "HI", "LO", "VPWR")}


def layout(name, devices):
    widths = {one.kind: one.width for one in devices}
    n_top = contact_li("n", widths["n"])[1]
    p_bottom = contact_li("p", widths["p"])[0]
    li, pad = t.RULE["li.1"], t.BAND_LI

    # the two gates need band contacts on neighbouring sites, so the pads move apart, and each
    # output's li1 widens over its pin column to hold the router's mcon square
    left, right = t.pad_offsets(2)
    hi_pad, lo_pad = GateContact(1, "HI", "n", left), GateContact(2, "LO", "p", right)
    hi, lo = (690, 1190), (1150, 850)
    return Layout(
        name, 4, PORTS, devices,
        strips=[Strip("n", 1, ("VGND", "LO"), ("MN",)), Strip("p", 2, ("HI", "VPWR"), ("MP",))],
        contacts=[hi_pad, lo_pad],
        wires=[Wire("li", (min(hi_pad.x, hi[0]) - li // 2, pad[0], max(hi_pad.x, hi[0]) + li // 2, p_bottom + li), "HI"),
               Wire("li", (hi_pad.x - li // 2, p_bottom, 1005, p_bottom + li), "HI"),
               Wire("li", (835, n_top - li, lo_pad.x + li // 2, n_top), "LO"),
               Wire("li", (min(lo_pad.x, lo[0]) - li // 2, n_top - li, max(lo_pad.x, lo[0]) + li // 2, pad[1]), "LO")],
        pins={"HI": hi, "LO": lo},
        outputs=OUTPUTS,
    )
