"""TIEHL."""

PORTS = ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"]
OUTPUTS = ("HI", "LO")
FUNCTIONS = {"HI": "1", "LO": "0"}
# each output holds the other device's gate, so HI rests at VPWR and LO at VGND
DEVICES = {"MN": ("n", "LO", "HI", "VGND"), "MP": ("p", "HI", "LO", "VPWR")}
