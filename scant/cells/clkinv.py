"""CLKINV_1."""

PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
OUTPUTS = ("Y",)
FUNCTIONS = {"Y": "!A"}
DEVICES = {"MN": ("n", "Y", "A", "VGND"), "MP": ("p", "Y", "A", "VPWR")}
