# DIV2 of the fit study: 28 devices, one finger each, N 0.42 um and P 0.84 um
# Device table copied from the Devices section of the DIV2 fit study chapter of the user guide.

ports = ["CLK", "RESET_B", "Q"]

[devices.MN1]
kind = "n"
drain = "ckb"
gate = "CLK"
source = "VGND"
fingers = 1
width = 0.42

[devices.MP1]
kind = "p"
drain = "ckb"
gate = "CLK"
source = "VPWR"
fingers = 1
width = 0.84

[devices.MN2]
kind = "n"
drain = "ck"
gate = "ckb"
source = "VGND"
fingers = 1
width = 0.42

[devices.MP2]
kind = "p"
drain = "ck"
gate = "ckb"
source = "VPWR"
fingers = 1
width = 0.84

[devices.MN4]
kind = "n"
drain = "m1"
gate = "qn"
source = "n1"
fingers = 1
width = 0.42

[devices.MN3]
kind = "n"
drain = "n1"
gate = "ckb"
source = "VGND"
fingers = 1
width = 0.42

[devices.MP4]
kind = "p"
drain = "m1"
gate = "qn"
source = "p1"
fingers = 1
width = 0.84

[devices.MP3]
kind = "p"
drain = "p1"
gate = "ck"
source = "VPWR"
fingers = 1
width = 0.84

[devices.MN5]
kind = "n"
drain = "m2"
gate = "m1"
source = "VGND"
fingers = 1
width = 0.42

[devices.MP5]
kind = "p"
drain = "m2"
gate = "m1"
source = "VPWR"
fingers = 1
width = 0.84

[devices.MN6]
kind = "n"
drain = "m1"
gate = "ck"
source = "n2"
fingers = 1
width = 0.42

[devices.MN7]
kind = "n"
drain = "n2"
gate = "RESET_B"
source = "n3"
fingers = 1
width = 0.42

[devices.MN8]
kind = "n"
drain = "n3"
gate = "m2"
source = "VGND"
fingers = 1
width = 0.42

[devices.MP6]
kind = "p"
drain = "m1"
gate = "ckb"
source = "p2"
fingers = 1
width = 0.84

[devices.MP7]
kind = "p"
drain = "p2"
gate = "m2"
source = "VPWR"
fingers = 1
width = 0.84

[devices.MP8]
kind = "p"
drain = "p2"
gate = "RESET_B"
source = "VPWR"
fingers = 1
width = 0.84

[devices.MN9]
kind = "n"
drain = "s1"
gate = "ck"
source = "m2"
fingers = 1
width = 0.42

[devices.MP9]
kind = "p"
drain = "s1"
gate = "ckb"
source = "m2"
fingers = 1
width = 0.84

[devices.MN10]
kind = "n"
drain = "qn"
gate = "s1"
source = "n4"
fingers = 1
width = 0.42

[devices.MN11]
kind = "n"
drain = "n4"
gate = "RESET_B"
source = "VGND"
fingers = 1
width = 0.42

[devices.MP10]
kind = "p"
drain = "qn"
gate = "s1"
source = "VPWR"
fingers = 1
width = 0.84

[devices.MP11]
kind = "p"
drain = "qn"
gate = "RESET_B"
source = "VPWR"
fingers = 1
width = 0.84

[devices.MN12]
kind = "n"
drain = "s1"
gate = "qn"
source = "n5"
fingers = 1
width = 0.42

[devices.MN13]
kind = "n"
drain = "n5"
gate = "ckb"
source = "VGND"
fingers = 1
width = 0.42

[devices.MP12]
kind = "p"
drain = "s1"
gate = "qn"
source = "p3"
fingers = 1
width = 0.84

[devices.MP13]
kind = "p"
drain = "p3"
gate = "ck"
source = "VPWR"
fingers = 1
width = 0.84

[devices.MN14]
kind = "n"
drain = "Q"
gate = "qn"
source = "VGND"
fingers = 1
width = 0.42

[devices.MP14]
kind = "p"
drain = "Q"
gate = "qn"
source = "VPWR"
fingers = 1
width = 0.84

# The search starts from the fit study's order of 20 sites on the site grid (its Placement section),
# with ~ marking a finger whose source is on its left. The placer is free to leave it.
[start]
n = ["MN1", "MN8~", "MN7~", "MN6~", "MN4", "MN3", "MN5~", "MN9~", "MN12", "MN13", "MN11~", "MN10~", "MN14", "MN2~"]
p = ["MP1", "MP7~", "MP8", "MP13~", "MP12~", "MP9", "MP5", "MP3~", "MP4~", "MP6", "MP11", "MP10~", "MP14", "MP2~"]
