# deliberately garbled: the width's value is cut off
ports = ["A", "Y"]

[devices.MN]
kind = "n"
drain = "Y"
gate = "A"
source = "VGND"
fingers = 1
width =
