# CLKBUF_4 at sizes of a random width draw: MN1 1 x 0.43, MP1 2 x 0.58, MN2 3 x 0.45, MP2 5 x 0.44 um (per finger)
#
# Hand optimum, worked out from the pitches (um):
# The two stages have unequal finger widths in each row, so each row breaks once between them.
# P row: MP1 folded (both ends on VPWR) and MP2 folded, each sharing every inner column,
# 0.47 + 0.42 + 0.94 + 4 x 0.42 + 0.47 = 3.98, 9 sites (4.14). 8 sites (3.68) are 0.30 short.
# N row: 0.47 + 0.94 + 2 x 0.42 + 0.47 = 2.72.
# Band: A's group lies over stage 1 and an's over stage 2. 9 sites, one break in each row.

name = "CLKBUF_4_DRAW_2"
ports = ["A", "X"]

[expect]
sites = 9
breaks_n = 1
breaks_p = 1

[devices.MN1]
kind = "n"
drain = "an"
gate = "A"
source = "VGND"
fingers = 1
width = 0.43

[devices.MP1]
kind = "p"
drain = "an"
gate = "A"
source = "VPWR"
fingers = 2
width = 0.58

[devices.MN2]
kind = "n"
drain = "X"
gate = "an"
source = "VGND"
fingers = 3
width = 0.45

[devices.MP2]
kind = "p"
drain = "X"
gate = "an"
source = "VPWR"
fingers = 5
width = 0.44

