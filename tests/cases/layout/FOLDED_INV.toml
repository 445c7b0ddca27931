# Clock inverter of drive 2, folded into 2 N fingers of 0.42 um and 4 P fingers of 0.71 um
#
# Hand optimum, worked out from the pitches (um):
# P row VPWR | A | Y | A | VPWR | A | Y | A | VPWR shares every inner column, so its four gates
# are 0.42 apart and it needs 0.47 + 3 x 0.42 + 0.47 = 2.20, 5 sites (2.30). 4 sites (1.84)
# are 0.36 short. The N row VGND | A | Y | A | VGND needs 1.36, and A's one pad adds nothing.
# 5 sites, no breaks.
# Pins: the spare 0.10 um moves the columns 0.04 right. A's pad sits at 0.36 beside the pin
# column x = 0.23 (y = 0.85 and 1.19). Y's P contacts are at 0.72 and 1.56, next to the pin
# columns 0.69 and 1.61, clear of the pad. Each pin gets 2 access points.
# Correction: the first version took the spare as 0.05 um, with a pad at 0.37 and Y's contacts
# at 0.73 and 1.57. A net crossing the cell edge moves the first contact out to
# 0.085 + 0.17 + 0.17 + 0.085 - 0.21 = 0.30, not 0.31, so the shift is at most 0.04. The optimum
# and the pin count are unchanged.

name = "FOLDED_INV"
ports = ["A", "Y"]

[devices.MN]
kind = "n"
drain = "Y"
gate = "A"
source = "VGND"
fingers = 2
width = 0.42

[devices.MP]
kind = "p"
drain = "Y"
gate = "A"
source = "VPWR"
fingers = 4
width = 0.71

[expect]
sites = 5
breaks_n = 0
breaks_p = 0
least_access_points = 2
