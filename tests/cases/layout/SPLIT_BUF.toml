# Clock buffer whose two stages have unequal finger widths, so each row needs a diffusion break
#
# Hand optimum, worked out from the pitches (um):
# In each row the two fingers meet only at the rail, and the template shares no column
# between fingers of unequal widths (N 0.42 and 0.45, P 0.71 and 0.84). Each row is two
# islands: 0.47 + 0.94 (0.21 + 0.52 + 0.21) + 0.47 = 1.88, 5 sites (2.30), because 4 sites
# (1.84) are 0.04 short. With equal widths the shared rail would give 1.36 (3 sites).
# Band: A's gates at 0.47 and an's at 1.41. Pad A fits at 0.32 to 0.99 and pad an from 0.89,
# 0.48 apart, so the band adds nothing. 5 sites, one break in each row.

name = "SPLIT_BUF"
ports = ["A", "Y"]

[devices.MN1]
kind = "n"
drain = "an"
gate = "A"
source = "VGND"
fingers = 1
width = 0.42

[devices.MN2]
kind = "n"
drain = "Y"
gate = "an"
source = "VGND"
fingers = 1
width = 0.45

[devices.MP1]
kind = "p"
drain = "an"
gate = "A"
source = "VPWR"
fingers = 1
width = 0.71

[devices.MP2]
kind = "p"
drain = "Y"
gate = "an"
source = "VPWR"
fingers = 1
width = 0.84

[expect]
sites = 5
breaks_n = 1
breaks_p = 1
