# CLKBUF_4 at sizes of a random width draw: MN1 1 x 0.42, MP1 2 x 0.52, MN2 4 x 0.44, MP2 8 x 0.79 um (per finger)
#
# Hand optimum, worked out from the pitches (um):
# The two stages have unequal finger widths in each row, so each row breaks once between them.
# P row: MP1 folded (both ends on VPWR) and MP2 folded, each sharing every inner column,
# 0.47 + 0.42 + 0.94 + 7 x 0.42 + 0.47 = 5.24, 12 sites (5.52). 11 sites (5.06) are 0.18 short.
# N row: 0.47 + 0.94 + 3 x 0.42 + 0.47 = 3.14.
# Band: A's group lies over stage 1 and an's over stage 2. 12 sites, one break in each row.

name = "CLKBUF_4_DRAW_1"
ports = ["A", "X"]

[expect]
sites = 12
breaks_n = 1
breaks_p = 1

[devices.MN1]
kind = "n"
drain = "an"
gate = "A"
source = "VGND"
fingers = 1
width = 0.42

[devices.MP1]
kind = "p"
drain = "an"
gate = "A"
source = "VPWR"
fingers = 2
width = 0.52

[devices.MN2]
kind = "n"
drain = "X"
gate = "an"
source = "VGND"
fingers = 4
width = 0.44

[devices.MP2]
kind = "p"
drain = "X"
gate = "an"
source = "VPWR"
fingers = 8
width = 0.79

