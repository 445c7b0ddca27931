# CLKBUF_4 at the widest fingers the template and the 0.01 um sizes grid allow, with the start's finger counts

[MN1]
fingers = 1
width = 0.45

[MP1]
fingers = 2
width = 0.86

[MN2]
fingers = 4
width = 0.45

[MP2]
fingers = 8
width = 0.86
