# MP has no width
ports = ["A", "Y"]

[devices.MN]
kind = "n"
drain = "Y"
gate = "A"
source = "VGND"
fingers = 1
width = 0.42

[devices.MP]
kind = "p"
drain = "Y"
gate = "A"
source = "VPWR"
fingers = 1
