"""CLKINV_1."""

from .. import template as t
from ..layout.form import GateContact, Layout, Strip, Wire, contact_li

PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
OUTPUTS = ("Y",)
FUNCTION = ["assign Y = ~A;"]
DEVICES = {"MN": ("n", "Y", "A", "VGND"), "MP": ("p", "Y", "A", "VPWR")}


def layout(name, devices):
    widths = {one.kind: one.width for one in devices}
    n_top = contact_li("n", widths["n"])[1]
    p_bottom = contact_li("p", widths["p"])[0]
    li = t.RULE["li.1"]

    # drains on site edge 2 join through the output column on site 2
    return Layout(
        name, 3, PORTS, devices,
        strips=[Strip("n", 1, ("VGND", "Y"), ("MN",)), Strip("p", 1, ("VPWR", "Y"), ("MP",))],
        contacts=[GateContact(1, "A")],
        wires=[Wire("li", (835, n_top - li, 1235, n_top), "Y"), Wire("li", (1065, n_top - li, 1235, p_bottom + li), "Y"),
               Wire("li", (835, p_bottom, 1235, p_bottom + li), "Y")],
        pins={"A": (690, 850), "Y": (1150, 850)},
        outputs=OUTPUTS,
    )
