# Balanced clock inverter: one N finger of 0.42 um and two P fingers of 0.71 um
#
# Hand optimum, worked out from the pitches (um):
# P row VPWR | A | Y | A | VPWR shares Y, so its gates are 0.42 apart and the row needs
# 0.26 + 0.21 + 0.42 + 0.21 + 0.26 = 1.36, which is 3 sites (1.38). Two contacted gates can't fit
# in 2 sites (0.92), so 3 sites is the least. The one N finger and the one pad of A (0.32 from
# a side) fit inside 1.36. Neither row needs a break.
# Pins: the spare 0.02 um moves everything right, so A's pad sits at 0.34 (li1 0.255 to 0.425)
# and A reaches the pin column x = 0.23 at y = 0.85 and 1.19 by a short li1 stub. Y runs up the
# shared contact column x = 0.70, 0.19 clear of A's pad, and reaches x = 0.69 on every track
# clear of the contacts. Each pin gets 2 access points.

name = "BALANCED_INV"
ports = ["A", "Y"]

[devices.MN]
kind = "n"
drain = "Y"
gate = "A"
source = "VGND"
fingers = 1
width = 0.42

[devices.MP]
kind = "p"
drain = "Y"
gate = "A"
source = "VPWR"
fingers = 2
width = 0.71

[expect]
sites = 3
breaks_n = 0
breaks_p = 0
least_access_points = 2
