# deliberately garbled: an unclosed table header
[MN
fingers = 1
width = 0.42
