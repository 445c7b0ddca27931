"""DIV2."""

PORTS = ["CLK", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
OUTPUTS = ("Q",)
DEVICES = {
    # clock inverters
    "MN1": ("n", "ckb", "CLK", "VGND"),
    "MP1": ("p", "ckb", "CLK", "VPWR"),
    "MN2": ("n", "ck", "ckb", "VGND"),
    "MP2": ("p", "ck", "ckb", "VPWR"),
    # master: clocked inverter from qn, on while CLK is low, and the inverter to m2
    "MN3": ("n", "n1", "ckb", "VGND"),
    "MN4": ("n", "m1", "qn", "n1"),
    "MP3": ("p", "p1", "ck", "VPWR"),
    "MP4": ("p", "m1", "qn", "p1"),
    "MN5": ("n", "m2", "m1", "VGND"),
    "MP5": ("p", "m2", "m1", "VPWR"),
    # master feedback: clocked NAND2 of m2 and RESET_B, on while CLK is high
    "MN6": ("n", "m1", "ck", "n2"),
    "MN7": ("n", "n2", "RESET_B", "n3"),
    "MN8": ("n", "n3", "m2", "VGND"),
    "MP6": ("p", "m1", "ckb", "p2"),
    "MP7": ("p", "p2", "m2", "VPWR"),
    "MP8": ("p", "p2", "RESET_B", "VPWR"),
    # slave: transmission gate from m2, on while CLK is high, and the NAND2 of s1 and RESET_B
    "MN9": ("n", "s1", "ck", "m2"),
    "MP9": ("p", "s1", "ckb", "m2"),
    "MN10": ("n", "qn", "s1", "n4"),
    "MN11": ("n", "n4", "RESET_B", "VGND"),
    "MP10": ("p", "qn", "s1", "VPWR"),
    "MP11": ("p", "qn", "RESET_B", "VPWR"),
    # slave feedback: clocked inverter from qn, on while CLK is low
    "MN12": ("n", "s1", "qn", "n5"),
    "MN13": ("n", "n5", "ckb", "VGND"),
    "MP12": ("p", "s1", "qn", "p3"),
    "MP13": ("p", "p3", "ck", "VPWR"),
    # output inverter
    "MN14": ("n", "Q", "qn", "VGND"),
    "MP14": ("p", "Q", "qn", "VPWR"),
}

# Each block is placed alone, and the top level abuts them and routes the cell whole. No block has more than six
# devices, because blocks of that size route at their first or second placement.
BLOCKS = {
    "clock": ["MN1", "MP1", "MN2", "MP2"],
    "master_in": ["MN3", "MN4", "MP3", "MP4", "MN5", "MP5"],
    "master_back": ["MN6", "MN7", "MN8", "MP6", "MP7", "MP8"],
    "slave_in": ["MN9", "MP9", "MN10", "MN11", "MP10", "MP11"],
    "slave_back": ["MN12", "MN13", "MP12", "MP13"],
    "output": ["MN14", "MP14"],
}
