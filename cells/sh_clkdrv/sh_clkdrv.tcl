# sh_clkdrv: column head, CK in, CLK and CLKB out
cell sh_clkdrv -sites 14
row n0 -w 0.42
row p0 -w 0.72

# n0: dummy | I1 | I2 | I3 | I4 x4 | dummy
dummy  DN1 n0 1 -g VGND -left VGND -right VGND
device MN1 n0 2 -nf 2 -orient R0 -g CK -s VGND -d CKN
device MN2 n0 4 -nf 2 -orient R0 -g CKN -s VGND -d CLK
device MN3 n0 6 -nf 2 -orient R0 -g CKN -s VGND -d CKP
device MN4 n0 8 -nf 4 -orient R0 -g CKP -s VGND -d CLKB
dummy  DN12 n0 12 -g VGND -left VGND -right VGND

# p0: the same order
dummy  DP1 p0 1 -g VPWR -left VPWR -right VPWR
device MP1 p0 2 -nf 2 -orient R0 -g CK -s VPWR -d CKN
device MP2 p0 4 -nf 2 -orient R0 -g CKN -s VPWR -d CLK
device MP3 p0 6 -nf 2 -orient R0 -g CKN -s VPWR -d CKP
device MP4 p0 8 -nf 4 -orient R0 -g CKP -s VPWR -d CLKB
dummy  DP12 p0 12 -g VPWR -left VPWR -right VPWR

# gates
pc  2 pc.n VGND -gate 1
pc  2 pc.p VPWR -gate 1
bar pc.g 2 3 CK
pc  4 pc.g CK -gate 2
bar pc.g 4 7 CKN
pc  12 pc.g CKN -gate 5
bar pc.p 8 11 CKP
pc  20 pc.p CKP -gate 9
pc  26 pc.n VGND -gate 12
pc  26 pc.p VPWR -gate 12

# supply nodes to the strips
wire li1v.2  bottom pc.n VGND
wire li1v.4  bottom ncon VGND
wire li1v.8  bottom ncon VGND
wire li1v.12 bottom ncon VGND
wire li1v.16 bottom ncon VGND
wire li1v.20 bottom ncon VGND
wire li1v.24 bottom ncon VGND
wire li1v.26 bottom pc.n VGND
wire li1v.2  pc.p top VPWR
wire li1v.4  pcon top VPWR
wire li1v.8  pcon top VPWR
wire li1v.12 pcon top VPWR
wire li1v.16 pcon top VPWR
wire li1v.20 pcon top VPWR
wire li1v.24 pcon top VPWR
wire li1v.26 pc.p top VPWR

# CKN: I1 to the gates of I2 and I3
wire li1v.6 ncon pcon CKN
wire li1h.4 6 12 CKN

# CKP: I3 to the gates of I4
wire li1v.14 ncon pcon CKP
wire li1h.6 14 20 CKP

# outputs and input on met1
via mcon 4 pc.g CK
via mcon 10 ncon CLK
via mcon 10 pcon CLK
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
stitch 23
