# sh_clkdrv: column head, CK in, CLK and CLKB out
cell sh_clkdrv -sites 10
row n0 -w 0.42
row p0 -w 0.58

# n0 stack: dummy | I2 x2 | I1 x2 | I3 | off dummy | dummy
dummy  DN1 n0 1 -g VGND -left VGND -right VGND
device MN2 n0 2 -nf 2 -orient R0 -g CKN -s VGND -d CLK
device MN1 n0 4 -nf 2 -orient R0 -g CK -s VGND -d CKN
device MN3 n0 6 -nf 1 -orient R0 -g CK -s VGND -d CLKB
dummy  DN7 n0 7 -g VGND -left CLKB -right VGND
dummy  DN8 n0 8 -g VGND -left VGND -right VGND

# p0 stack: dummy | I2 x2 | I1 x2 | I3 x2 | dummy
dummy  DP1 p0 1 -g VPWR -left VPWR -right VPWR
device MP2 p0 2 -nf 2 -orient R0 -g CKN -s VPWR -d CLK
device MP1 p0 4 -nf 2 -orient R0 -g CK -s VPWR -d CKN
device MP3 p0 6 -nf 2 -orient R0 -g CK -s VPWR -d CLKB
dummy  DP8 p0 8 -g VPWR -left VPWR -right VPWR

# gates
pc  2 pc.n VGND -gate 1
pc  2 pc.p VPWR -gate 1
bar pc.g 2 3 CKN
pc  6 pc.g CKN -gate 2
bar pc.g 4 6 CK
pc  12 pc.g CK -gate 6
bar pc.p 6 7 CK
bar pc.n 7 8 VGND
pc  16 pc.n VGND -gate 8
pc  18 pc.p VPWR -gate 8

# supply nodes to the strips
wire li1v.2  bottom pc.n VGND
wire li1v.4  bottom ncon VGND
wire li1v.8  bottom ncon VGND
wire li1v.12 bottom ncon VGND
wire li1v.16 bottom pc.n VGND
wire li1v.18 bottom ncon VGND
wire li1v.2  pc.p top VPWR
wire li1v.4  pcon top VPWR
wire li1v.8  pcon top VPWR
wire li1v.12 pcon top VPWR
wire li1v.16 pcon top VPWR
wire li1v.18 pc.p top VPWR

# CKN: I1 output to the I2 gates
wire li1v.10 ncon pcon CKN
wire li1h.4 6 10 CKN

# outputs and input on met1
via mcon 6 ncon CLK
via mcon 6 pcon CLK
via mcon 14 ncon CLKB
via mcon 14 pcon CLKB
via mcon 12 pc.g CK
pin CLK 6 7 -dir output
pin CK 11 12 -dir input
pin CLKB 14 15 -dir output

stitch 1
stitch 19
