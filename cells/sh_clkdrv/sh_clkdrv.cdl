* sh_clkdrv: column head. CK in, CLK and CLKB out for an 8-slice column
.SUBCKT sh_clkdrv CK CLK CLKB VGND VNB VPB VPWR
*.PININFO CK:I CLK:O CLKB:O VGND:B VNB:B VPB:B VPWR:B
* I1, the shared input stage: CK to CKN
MMN1 CKN CK VGND VNB sky130_fd_pr__nfet_01v8 m=2 w=0.42 l=0.15
MMP1 CKN CK VPWR VPB sky130_fd_pr__pfet_01v8 m=2 w=0.72 l=0.15
* I2, CKN to CLK
MMN2 CLK CKN VGND VNB sky130_fd_pr__nfet_01v8 m=2 w=0.42 l=0.15
MMP2 CLK CKN VPWR VPB sky130_fd_pr__pfet_01v8 m=2 w=0.72 l=0.15
* I3, CKN to CKP
MMN3 CKP CKN VGND VNB sky130_fd_pr__nfet_01v8 m=2 w=0.42 l=0.15
MMP3 CKP CKN VPWR VPB sky130_fd_pr__pfet_01v8 m=2 w=0.72 l=0.15
* I4, CKP to CLKB. Twice I2, so that CLKB catches up the stage it lags by
MMN4 CLKB CKP VGND VNB sky130_fd_pr__nfet_01v8 m=4 w=0.42 l=0.15
MMP4 CLKB CKP VPWR VPB sky130_fd_pr__pfet_01v8 m=4 w=0.72 l=0.15
.ENDS sh_clkdrv
