# Delay chain of DLY4's topology: stages 1 and 4 as CLKINV_1, stages 2 and 3 three-high N and P stacks of 0.42 um
#
# Hand optimum, worked out from the pitches (um):
# P row: MP1 and MP4 (2 x 0.71, each a folded unit with both ends on one net) can share a column
# only with each other, and the two stacks (0.42) only with each other, so the row has at least
# one break. With one break, four bare stack nodes (0.36) and four shared contacts (0.42), the
# row needs 0.47 + 0.42 + 0.42 + 0.42 + 0.94 + 4 x 0.36 + 0.42 + 0.47 = 5.00, 11 sites (5.06).
# 10 sites (4.60) are 0.40 short.
# N row: every finger is 0.42, and the nets d1, d2, d3 and X each end one finger, so the row is at
# least two islands (one break): 0.47 + 0.42 + 0.94 + 4 x 0.36 + 0.42 + 0.47 = 4.16.
# Band: the four gate groups (d3, A, d1, d2 from left to right) must take the same order along x
# in both rows. P row MP4 | MP1 (shared VPWR), break, P2 stack | P3 stack (shared VPWR) and N row
# MN4 | MN1 (shared VGND), break, N2 stack | N3 stack (shared VGND) give that order, with the N
# gates under the P gates of their group: MP4 at 0.47 and 0.89, MP1 at 1.31 and 1.73, the stacks
# at 2.67 to 3.39 and 3.81 to 4.53, MN4 at 0.89, MN1 at 1.31. Every pad fits inside its group.
# 11 sites, one break in each row.

name = "DELAY_CHAIN"
ports = ["A", "X"]

[expect]
sites = 11
breaks_n = 1
breaks_p = 1

[devices.MN1]
kind = "n"
drain = "d1"
gate = "A"
source = "VGND"
fingers = 1
width = 0.42

[devices.MP1]
kind = "p"
drain = "d1"
gate = "A"
source = "VPWR"
fingers = 2
width = 0.71

[devices.MN2A]
kind = "n"
drain = "d2"
gate = "d1"
source = "sn21"
fingers = 1
width = 0.42

[devices.MN2B]
kind = "n"
drain = "sn21"
gate = "d1"
source = "sn22"
fingers = 1
width = 0.42

[devices.MN2C]
kind = "n"
drain = "sn22"
gate = "d1"
source = "VGND"
fingers = 1
width = 0.42

[devices.MP2A]
kind = "p"
drain = "d2"
gate = "d1"
source = "sp21"
fingers = 1
width = 0.42

[devices.MP2B]
kind = "p"
drain = "sp21"
gate = "d1"
source = "sp22"
fingers = 1
width = 0.42

[devices.MP2C]
kind = "p"
drain = "sp22"
gate = "d1"
source = "VPWR"
fingers = 1
width = 0.42

[devices.MN3A]
kind = "n"
drain = "d3"
gate = "d2"
source = "sn31"
fingers = 1
width = 0.42

[devices.MN3B]
kind = "n"
drain = "sn31"
gate = "d2"
source = "sn32"
fingers = 1
width = 0.42

[devices.MN3C]
kind = "n"
drain = "sn32"
gate = "d2"
source = "VGND"
fingers = 1
width = 0.42

[devices.MP3A]
kind = "p"
drain = "d3"
gate = "d2"
source = "sp31"
fingers = 1
width = 0.42

[devices.MP3B]
kind = "p"
drain = "sp31"
gate = "d2"
source = "sp32"
fingers = 1
width = 0.42

[devices.MP3C]
kind = "p"
drain = "sp32"
gate = "d2"
source = "VPWR"
fingers = 1
width = 0.42

[devices.MN4]
kind = "n"
drain = "X"
gate = "d3"
source = "VGND"
fingers = 1
width = 0.42

[devices.MP4]
kind = "p"
drain = "X"
gate = "d3"
source = "VPWR"
fingers = 2
width = 0.71

