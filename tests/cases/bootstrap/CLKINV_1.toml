# The bootstrap inverter from which mu is fitted: N 0.42 um and P 0.84 um, one finger each

[MN]
fingers = 1
width = 0.42

[MP]
fingers = 1
width = 0.84
