# Two-high N stack with both inputs as pins (NAND2)
#
# Hand optimum, worked out from the pitches (um):
# P row VPWR | A | Y | B | VPWR (or Y | A | VPWR | B | Y) shares its middle contact, so its gates
# are 0.42 apart and it needs 0.47 + 0.42 + 0.47 = 1.36, 3 sites (1.38). 2 sites (0.92) can't
# hold two contacted gates. N row Y | A | n1 | B | VGND leaves n1 bare, 0.47 + 0.36 + 0.47 = 1.30.
# Band with A left of B: A's gates at 0.47, pad A at 0.32 to 0.41 so that its strap keeps 0.21
# and the pad 0.42 from B's N gate at 0.83. Pad B is at least 0.47 + 0.42 = 0.89 and 0.48 past
# pad A, and 0.89 + 0.32 = 1.21 < 1.36, so the band adds nothing. 3 sites, no breaks.
# If the rows took A and B in opposite orders, A's gates would straddle B's group, A would need
# a second pad, and that pushes the last gate to 1.31, 1.78 wide (4 sites). So both rows take
# the gates in the same order.
# Pins: pad A at 0.34 and pad B at 0.91 leave 0.57 between them, less than the 0.68 a li1
# column needs between two pads (0.085 + 0.17 + 0.17 + 0.17 + 0.085), and no column fits
# outside them. Y crosses the band on met1, and each input takes a pin point that its li1
# reaches round its own pad, not the nearest one.
# A wiring of N row Y | A | n1 | B | VGND and P row VPWR | A | Y | B | VPWR (gates at 0.49 and
# 0.91, Y contacts at 0.28 in N and 0.70 in P): Y on li1 along y = 0.51 from its N contact to
# 0.70 (0.17 below both pads), an mcon, met1 up x = 0.70 and an mcon onto its P contact. A runs
# from its pad to (0.23, 0.85). B runs from its pad to (1.15, 0.85), 0.18 above the VGND contact,
# because the nearer point (0.69, 0.85) lies beside Y's met1.

name = "NAND2_STACK"
ports = ["A", "B", "Y"]

[devices.MNA]
kind = "n"
drain = "Y"
gate = "A"
source = "n1"
fingers = 1
width = 0.42

[devices.MNB]
kind = "n"
drain = "n1"
gate = "B"
source = "VGND"
fingers = 1
width = 0.42

[devices.MPA]
kind = "p"
drain = "Y"
gate = "A"
source = "VPWR"
fingers = 1
width = 0.42

[devices.MPB]
kind = "p"
drain = "Y"
gate = "B"
source = "VPWR"
fingers = 1
width = 0.42

[expect]
sites = 3
breaks_n = 0
breaks_p = 0
gate_nets = ["A", "B"]  # left to right in both rows, or both mirrored
