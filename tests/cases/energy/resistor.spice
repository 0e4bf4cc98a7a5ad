* a resistor, which a C-only extraction never writes
.subckt cut A Y VGND VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15
R0 A Y 12.5
.ends
