# Sizes with no stated delay
[MN1]
fingers = 1
width = 0.42
