# sh_clkdrv_2: column head with twice the output drive of sh_clkdrv
cell sh_clkdrv_2 -sites 22
row n0 -w 0.42
row p0 -w 0.72

# n0: dummy | I1 | I2 x4 | I4 x6 | dummies | I3 x4 | dummy
dummy  DN1 n0 1 -g VGND -left VGND -right VGND
device MN1 n0 2 -nf 2 -orient R0 -g CK -s VGND -d CKN
device MN2 n0 4 -nf 4 -orient R0 -g CKN -s VGND -d CLK
device MN4 n0 8 -nf 6 -orient R0 -g CKP -s VGND -d CLKB
dummy  DN14 n0 14 -g VGND -left VGND -right VGND
dummy  DN15 n0 15 -g VGND -left VGND -right VGND
device MN3 n0 16 -nf 4 -orient R0 -g CKN -s VGND -d CKP
dummy  DN20 n0 20 -g VGND -left VGND -right VGND

# p0: dummy | I1 | I2 x4 | I4 x8 | I3 x4 | dummy
dummy  DP1 p0 1 -g VPWR -left VPWR -right VPWR
device MP1 p0 2 -nf 2 -orient R0 -g CK -s VPWR -d CKN
device MP2 p0 4 -nf 4 -orient R0 -g CKN -s VPWR -d CLK
device MP4 p0 8 -nf 8 -orient R0 -g CKP -s VPWR -d CLKB
device MP3 p0 16 -nf 4 -orient R0 -g CKN -s VPWR -d CKP
dummy  DP20 p0 20 -g VPWR -left VPWR -right VPWR

# gates
pc  2 pc.n VGND -gate 1
pc  2 pc.p VPWR -gate 1
bar pc.g 2 3 CK
pc  4 pc.g CK -gate 2
bar pc.g 4 7 CKN
pc  12 pc.g CKN -gate 5
bar pc.p 8 15 CKP
pc  28 pc.p CKP -gate 13
bar pc.n 14 15 VGND
pc  30 pc.n VGND -gate 14
bar pc.g 16 19 CKN
pc  32 pc.g CKN -gate 16
pc  42 pc.n VGND -gate 20
pc  42 pc.p VPWR -gate 20

# supply nodes to the strips
wire li1v.2  bottom pc.n VGND
wire li1v.4  bottom ncon VGND
wire li1v.8  bottom ncon VGND
wire li1v.12 bottom ncon VGND
wire li1v.16 bottom ncon VGND
wire li1v.20 bottom ncon VGND
wire li1v.24 bottom ncon VGND
wire li1v.28 bottom ncon VGND
wire li1v.30 bottom pc.n VGND
wire li1v.32 bottom ncon VGND
wire li1v.36 bottom ncon VGND
wire li1v.40 bottom ncon VGND
wire li1v.42 bottom pc.n VGND
wire li1v.2  pc.p top VPWR
wire li1v.4  pcon top VPWR
wire li1v.8  pcon top VPWR
wire li1v.12 pcon top VPWR
wire li1v.16 pcon top VPWR
wire li1v.20 pcon top VPWR
wire li1v.24 pcon top VPWR
wire li1v.28 pcon top VPWR
wire li1v.32 pcon top VPWR
wire li1v.36 pcon top VPWR
wire li1v.40 pcon top VPWR
wire li1v.42 pc.p top VPWR

# CKN: I1 to the gates of I2 and I3
wire li1v.6 ncon pcon CKN
wire li1h.4 6 12 CKN
wire li1v.32 pc.g t5 CKN
via mcon 6 t5 CKN
via via1 6 t5 CKN
via mcon 32 t5 CKN
via via1 32 t5 CKN
wire m2h.5 6 32 CKN

# CKP: I3 to the gates of I4
wire li1v.34 ncon pcon CKP
wire li1v.38 ncon pcon CKP
wire li1h.6 28 38 CKP

# CLKB: the n drains joined on li1 below the gates, the p drains above them
wire li1v.18 ncon t3 CLKB
wire li1v.22 ncon t3 CLKB
wire li1v.26 ncon t3 CLKB
wire li1h.3 18 26 CLKB
wire li1v.22 t7 pcon CLKB
wire li1v.26 t7 pcon CLKB
wire li1v.30 t7 pcon CLKB
wire li1h.7 22 30 CLKB

# outputs and input on met1
via mcon 4 pc.g CK
via mcon 10 ncon CLK
via mcon 10 pcon CLK
via mcon 14 ncon CLK
via mcon 14 pcon CLK
wire m1v.14 ncon pcon CLK
wire m1h.8 10 14 CLK
via mcon 18 ncon CLKB
via mcon 18 pcon CLKB
via mcon 22 ncon CLKB
via mcon 22 pcon CLKB
wire m1v.22 ncon pcon CLKB
wire m1h.8 18 22 CLKB
pin CK 3 4 -dir input
pin CLK 10 11 -dir output
pin CLKB 18 19 -dir output

stitch 1
stitch 43
