# MP is missing
[MN]
fingers = 1
width = 0.42
