# Clocked inverter with its clock devices on the rail side, CK on the N gate and CKB on the P gate
#
# Hand optimum, worked out from the pitches (um):
# N row Y | A | n1 | CK | VGND and P row Y | A | p1 | CKB | VPWR (either may be mirrored) leave
# n1 and p1 bare, 0.47 + 0.36 + 0.47 = 1.30 each, which alone would be 3 sites.
# The band sets the width. Three gate nets need three pad groups (pad, strap and gates) in a
# row along x, 0.21 apart. The first group holds a gate at 0.47 or more, so it reaches 0.545.
# The middle pad is then at 0.545 + 0.21 + 0.135 = 0.89 or more, the last group starts at
# 0.89 + 0.135 + 0.21 = 1.235 or more, and its gate at 1.31. The cell is at least
# 1.31 + 0.47 = 1.78, 4 sites (1.84).
# 1.78 is reached with A at 0.47 in both rows and pad A at 0.32, CK at 0.83 with pad CK at
# 0.89, CKB at 1.31 with pad CKB at 1.37 (p1 spans 0.84 bare). The CK and CKB gates then lie
# 0.48 apart. 4 sites, no breaks.
# Pins: those pads lie 0.57 and 0.48 apart, less than the 0.68 a li1 column needs between two
# pads, and the last pad leaves no room for one at the side, so Y crosses the band on met1.

name = "CLOCKED_INV"
ports = ["A", "CK", "CKB", "Y"]

[devices.MN1]
kind = "n"
drain = "Y"
gate = "A"
source = "n1"
fingers = 1
width = 0.42

[devices.MN2]
kind = "n"
drain = "n1"
gate = "CK"
source = "VGND"
fingers = 1
width = 0.42

[devices.MP1]
kind = "p"
drain = "Y"
gate = "A"
source = "p1"
fingers = 1
width = 0.71

[devices.MP2]
kind = "p"
drain = "p1"
gate = "CKB"
source = "VPWR"
fingers = 1
width = 0.71

[expect]
sites = 4
breaks_n = 0
breaks_p = 0
