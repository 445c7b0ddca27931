# Two inverters in blocks of their own, joined by the net mid
#
# Hand optimum, worked out from the pitches (um):
# Each block alone is one N and one P finger with its pad: the gate at 0.47 from the side, its
# columns at 0.26 and 0.68, and 0.47 to the other side, 0.94, which is 3 sites (1.38) because
# 2 sites (0.92) are 0.02 short. Abutted side to side, the two blocks would take 6 sites.
# With the first block's rails on its right and the second block mirrored, so that its rails
# are on its left, the touching columns carry VGND and VPWR, and the second block moves left
# until it shares them: gates at 0.47 and 0.47 + 0.42 = 0.89, and the cell is
# 0.89 + 0.47 = 1.36, 3 sites. In the band, pad A lies left of its gate (0.32) and pad mid right
# of its own (1.04, the mirror of 0.32), so the two groups are 0.89 - 0.075 - (0.47 + 0.075) =
# 0.27 apart (poly.2 asks 0.21) and the last pad's side is 1.04 + 0.32 = 1.36, so the band adds
# nothing. No narrower cell holds two gate columns with their first and last contacts, so
# 3 sites, no break.

name = "BLOCK_PAIR"
ports = ["A", "X"]

[blocks]
first = ["MN1", "MP1"]
second = ["MN2", "MP2"]

[devices.MN1]
kind = "n"
drain = "mid"
gate = "A"
source = "VGND"
fingers = 1
width = 0.42

[devices.MP1]
kind = "p"
drain = "mid"
gate = "A"
source = "VPWR"
fingers = 1
width = 0.84

[devices.MN2]
kind = "n"
drain = "X"
gate = "mid"
source = "VGND"
fingers = 1
width = 0.42

[devices.MP2]
kind = "p"
drain = "X"
gate = "mid"
source = "VPWR"
fingers = 1
width = 0.84

[expect]
sites = 3
breaks_n = 0
breaks_p = 0
