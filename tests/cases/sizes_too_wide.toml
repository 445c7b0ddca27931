# a P finger one grid step past the widest, 0.865 um
[MN]
fingers = 1
width = 0.42

[MP]
fingers = 1
width = 0.87
