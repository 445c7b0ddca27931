# Clock buffer of drive 8: stage 1 N 2 x 0.42 / P 4 x 0.71 um, stage 2 N 8 x 0.42 / P 16 x 0.71 um
#
# Hand optimum, worked out from the pitches (um):
# P row: twenty fingers of one width. Each stage is a folded unit with both ends on VPWR
# (VPWR | A | an | A | VPWR ... and VPWR | an | X | an | VPWR ...), and the two share VPWR, so every
# column is shared and contacted: 0.47 + 19 x 0.42 + 0.47 = 8.92, 20 sites (9.20). 19 sites (8.74)
# are 0.18 short, and no order of these fingers does better, because none of their nets may go
# uncontacted.
# N row: ten fingers, the two stages sharing VGND, 0.47 + 9 x 0.42 + 0.47 = 4.72.
# Band: A's group (2 N and 4 P gates) and an's group (8 N and 16 P gates) lie side by side.
# 20 sites, no break.

name = "BUF_8"
ports = ["A", "X"]

[expect]
sites = 20
breaks_n = 0
breaks_p = 0

[devices.MN1]
kind = "n"
drain = "an"
gate = "A"
source = "VGND"
fingers = 2
width = 0.42

[devices.MP1]
kind = "p"
drain = "an"
gate = "A"
source = "VPWR"
fingers = 4
width = 0.71

[devices.MN2]
kind = "n"
drain = "X"
gate = "an"
source = "VGND"
fingers = 8
width = 0.42

[devices.MP2]
kind = "p"
drain = "X"
gate = "an"
source = "VPWR"
fingers = 16
width = 0.71

