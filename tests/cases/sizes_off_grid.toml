# a width between grid steps
[MN]
fingers = 1
width = 0.425

[MP]
fingers = 1
width = 0.84
