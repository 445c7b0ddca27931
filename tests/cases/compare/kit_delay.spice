* A kit delay cell's devices in the extracted form, for the size check of a known stop
.subckt kit_delay A VGND VNB VPB VPWR X
X0 VPWR A a_49_47 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X4 VPWR a_285_47 a_391_47 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5
X5 a_285_47 a_49_47 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X6 a_285_47 a_49_47 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5
.ends
