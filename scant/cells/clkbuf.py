"""CLKBUF_4."""

PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
OUTPUTS = ("X",)
FUNCTIONS = {"X": "A"}
DEVICES = {
    "MN1": ("n", "an", "A", "VGND"),
    "MP1": ("p", "an", "A", "VPWR"),
    "MN2": ("n", "X", "an", "VGND"),
    "MP2": ("p", "X", "an", "VPWR"),
}
