"""DLY4."""

PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
OUTPUTS = ("X",)
FUNCTIONS = {"X": "A"}
DEVICES = {
    # stage 1, the unit inverter
    "MN1": ("n", "d1", "A", "VGND"),
    "MP1": ("p", "d1", "A", "VPWR"),
    # stage 2, three-high stacks on d1
    "MN2A": ("n", "d2", "d1", "sn21"),
    "MN2B": ("n", "sn21", "d1", "sn22"),
    "MN2C": ("n", "sn22", "d1", "VGND"),
    "MP2A": ("p", "d2", "d1", "sp21"),
    "MP2B": ("p", "sp21", "d1", "sp22"),
    "MP2C": ("p", "sp22", "d1", "VPWR"),
    # stage 3, three-high stacks on d2
    "MN3A": ("n", "d3", "d2", "sn31"),
    "MN3B": ("n", "sn31", "d2", "sn32"),
    "MN3C": ("n", "sn32", "d2", "VGND"),
    "MP3A": ("p", "d3", "d2", "sp31"),
    "MP3B": ("p", "sp31", "d2", "sp32"),
    "MP3C": ("p", "sp32", "d2", "VPWR"),
    # stage 4, the unit inverter
    "MN4": ("n", "X", "d3", "VGND"),
    "MP4": ("p", "X", "d3", "VPWR"),
}
# the bench of signoff/scant.toml whose rise and fall, at each corner, are the stated delay
STATED_DELAY = "dly4_delay"
# time added to every characterisation run, because X follows A only after the stacks
LATENCY_NS = 2.5
# the stacks, whose fingers stay at the template's floor
STACKS = (("MN2A", "MN2B", "MN2C"), ("MP2A", "MP2B", "MP2C"), ("MN3A", "MN3B", "MN3C"), ("MP3A", "MP3B", "MP3C"))
