# no fingers
[MN]
fingers = 0
width = 0.42

[MP]
fingers = 1
width = 0.84
