* an inverter with continuation lines and wire capacitance
.subckt inv A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73
+ as=0.0651 ps=0.73 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.0899 pd=0.89 as=0.0899 ps=0.89 w=0.58 l=0.15
Cw0 A VGND 1.5e-16
Cw1 A Y 2e-17
.ends
