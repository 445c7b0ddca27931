# CLKINV_1 at the widest fingers the template and the 0.01 um sizes grid allow, with two P fingers

[MN]
fingers = 1
width = 0.45

[MP]
fingers = 2
width = 0.86
