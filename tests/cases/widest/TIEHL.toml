# TIEHL at the widest fingers the template and the 0.01 um sizes grid allow

[MN]
fingers = 1
width = 0.45

[MP]
fingers = 1
width = 0.86
