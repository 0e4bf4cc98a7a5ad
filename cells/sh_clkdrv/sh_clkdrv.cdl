* sh_clkdrv: column head. CK in, CLK and CLKB out for an 8-slice column
.SUBCKT sh_clkdrv CK CLK CLKB VGND VNB VPB VPWR
*.PININFO CK:I CLK:O CLKB:O VGND:B VNB:B VPB:B VPWR:B
* I1, CK to CKN
MMN1 CKN CK VGND VNB sky130_fd_pr__nfet_01v8 m=2 w=0.42 l=0.15
MMP1 CKN CK VPWR VPB sky130_fd_pr__pfet_01v8 m=2 w=0.58 l=0.15
* I2, CKN to CLK
MMN2 CLK CKN VGND VNB sky130_fd_pr__nfet_01v8 m=2 w=0.42 l=0.15
MMP2 CLK CKN VPWR VPB sky130_fd_pr__pfet_01v8 m=2 w=0.58 l=0.15
* I3, CK to CLKB. One n finger only, so that CLKB falls with CLK rising
MMN3 CLKB CK VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15
MMP3 CLKB CK VPWR VPB sky130_fd_pr__pfet_01v8 m=2 w=0.58 l=0.15
* off dummy that closes the n stack beside CLKB
MDN7 CLKB VGND VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15
.ENDS sh_clkdrv
