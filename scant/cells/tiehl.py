"""TIEHL."""

from .. import template as t
from ..layout import geometry
from ..layout.form import GateContact, Layout, Strip, Wire

PORTS = ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"]
OUTPUTS = ("HI", "LO")
FUNCTIONS = {"HI": "1", "LO": "0"}
# each output holds the other device's gate, so HI rests at VPWR and LO at VGND
DEVICES = {"MN": ("n", "LO", "HI", "VGND"), "MP": ("p", "HI", "LO", "VPWR")}
SITES = 3


def layout(name, devices):
    sized = {one.name: one for one in devices}
    n, p = sized["MN"], sized["MP"]
    li = t.RULE["li.1"]

    # the gates of HI (N row) and LO (P row) both reach the band, so they stand a band gate pitch apart
    n_strip = Strip.packed("n", t.FIRST_CONTACT, ("VGND", "LO"), ("MN",))
    hi_gate = n_strip.gate_x(0)
    p_strip = Strip.packed("p", hi_gate + t.BAND_GATE_PITCH - t.CONTACT_TO_GATE, ("HI", "VPWR"), ("MP",))
    lo_gate = p_strip.gate_x(0)

    # HI's pad goes out to the left side and LO's to the right, clear of HI's gate
    hi_pad = GateContact(t.PAD_SIDE, "HI", (("n", hi_gate),))
    lo_pad = GateContact(hi_gate + t.PAD_TO_GATE, "LO", (("p", lo_gate),))
    hi_li, lo_li = geometry.pad_li(hi_pad.x), geometry.pad_li(lo_pad.x)
    n_top = geometry.contact_li("n", n.width)[1]
    p_bottom = geometry.contact_li("p", p.width)[0]
    lo_column, hi_column = n_strip.net_x(1), p_strip.net_x(0)

    # LO rises from its N contact and runs right to its pad; HI climbs from its pad to the lane above the band
    lane = (t.BAND_LI[1] + t.RULE["li.3"], t.BAND_LI[1] + t.RULE["li.3"] + li)
    lo_wire = (lo_column - li // 2, n_top - li, lo_li[2], t.BAND_LI[0] + li)
    pins = {"HI": (t.COLUMN, t.FREE_TRACKS[2]), "LO": (t.COLUMN + t.SITE_WIDTH, t.FREE_TRACKS[1])}
    return Layout(
        name, SITES, PORTS, devices,
        strips=[n_strip, p_strip],
        contacts=[hi_pad, lo_pad],
        wires=[Wire("li", (hi_li[0], hi_li[1], hi_li[2], lane[1]), "HI"),
               Wire("li", (hi_li[0], lane[0], hi_column + li // 2, lane[1]), "HI"),
               Wire("li", (hi_column - li // 2, lane[0], hi_column + li // 2, p_bottom + li), "HI"),
               Wire("li", geometry.pin_stub(pins["HI"], hi_li[0], hi_li[2]), "HI"),
               Wire("li", lo_wire, "LO")],
        pins=pins,
        outputs=OUTPUTS,
    )
