* sh_dffr: rising-edge D flip-flop, asynchronous reset, clock phases from the column head
.SUBCKT sh_dffr CLK CLKB D Q RESET_B VGND VNB VPB VPWR
*.PININFO CLK:I CLKB:I D:I Q:O RESET_B:I VGND:B VNB:B VPB:B VPWR:B
* local reset inverter, two fingers a side
MMNR RESET RESET_B VGND VNB sky130_fd_pr__nfet_01v8 m=2 w=0.42 l=0.15
MMPR RESET RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 m=2 w=0.42 l=0.15
* master transmission gate, open while CLK is low
MMNT1 D CLKB m VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15
MMPT1 D CLK m VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15
* master forward gate NAND2(m, RESET_B); the m device sits at VGND
MMNA2 mb RESET_B na VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15
MMNA1 na m VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15
MMPA1 mb m VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15
MMPA2 mb RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15
* master feedback, drives m while CLK is high
MMNF1 m mb mfn VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15
MMNF2 mfn CLK VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15
MMPF1 m mb mfp VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15
MMPF2 mfp CLKB VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15
* slave transmission gate, open while CLK is high
MMNT2 mb CLK s VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15
MMPT2 mb CLKB s VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15
* slave forward gate NOR2(s, RESET)
MMNO1 sb s VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15
MMNO2 sb RESET VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15
MMPO1 sb s no VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15
MMPO2 no RESET VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15
* slave feedback, drives s while CLK is low
MMNS1 s sb sfn VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15
MMNS2 sfn CLKB VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15
MMPS1 s sb sfp VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15
MMPS2 sfp CLK VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15
* output inverter, Q = !s
MMNQ Q s VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15
MMPQ Q s VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15
* off dummies that close stacks ending on a signal: gate and outer side on the supply
MDN8 D VGND VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15
MDN18 Q VGND VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15
MDP4 D VPWR VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15
MDP8 mb VPWR VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15
MDP16 sb VPWR VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15
MDP18 Q VPWR VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15
.ENDS sh_dffr
