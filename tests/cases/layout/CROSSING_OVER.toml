# Two blocks that every net crosses, one net more than any boundary between them holds
#
# Worked out from the template (um):
# Each block is four N fingers of 0.42 and no P row. The left block's nets are a1 to a4,
# b1 to b4 and c1 to c3, and the right block's devices take every one of them, so all eleven
# cross from one block to the other (VGND joins its contacts along the rail).
# A cut between the blocks meets at most ten tracks: the five met1 tracks (y 0.51 to 1.87) and
# li1 on the same five levels. Where the blocks meet at a break, eleven nets cross ten tracks.
# Where the touching ends of both blocks are on the same net (c3 when the right block is
# mirrored), the blocks share that column, so that net is joined there and ten nets cross,
# but its contact's li1 closes the lowest li1 level at the cut, which leaves nine tracks.
# Every order and orientation therefore has one net more than its tracks hold, and is refused
# before any solve.

name = "CROSSING_OVER"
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
gate = "b4"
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
drain = "b4"
gate = "a4"
source = "VGND"
fingers = 1
width = 0.42

