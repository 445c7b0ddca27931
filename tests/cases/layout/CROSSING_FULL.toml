# Two blocks that route alone but not whole
#
# Each block is four N fingers of 0.42 and no P row, with ten nets between them (a1 to a4,
# b1 to b3 and c1 to c3). Ten nets match the ten tracks of a cut at the break between the
# blocks (five of met1 and five of li1), so the crossing count lets the cell be routed whole,
# but there every net needs a track of its own at the cut, beside the contacts and pads of the
# others. The router proves the orders it tries unroutable, so the cell fails, naming itself,
# and nothing is written.

name = "CROSSING_FULL"
ports = []

[blocks]
left = ["MN1", "MN2", "MN3", "MN4"]
right = ["MN5", "MN6", "MN7", "MN8"]

[devices.MN1]
kind = "n"
drain = "a1"
gate = "b1"
source = "c1"
fingers = 1
width = 0.42

[devices.MN2]
kind = "n"
drain = "a2"
gate = "b2"
source = "c2"
fingers = 1
width = 0.42

[devices.MN3]
kind = "n"
drain = "a3"
gate = "b3"
source = "c3"
fingers = 1
width = 0.42

[devices.MN4]
kind = "n"
drain = "a4"
gate = "b1"
source = "VGND"
fingers = 1
width = 0.42

[devices.MN5]
kind = "n"
drain = "b1"
gate = "a1"
source = "b2"
fingers = 1
width = 0.42

[devices.MN6]
kind = "n"
drain = "c1"
gate = "a2"
source = "c2"
fingers = 1
width = 0.42

[devices.MN7]
kind = "n"
drain = "b3"
gate = "a3"
source = "c3"
fingers = 1
width = 0.42

[devices.MN8]
kind = "n"
drain = "a1"
gate = "a4"
source = "c3"
fingers = 1
width = 0.42

