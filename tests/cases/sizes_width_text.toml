# a width given as text
[MN]
fingers = 1
width = "0.42um"

[MP]
fingers = 1
width = 0.84
