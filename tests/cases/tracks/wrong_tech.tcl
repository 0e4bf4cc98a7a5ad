# sh_tap: n-well to VPWR and substrate to VGND
cell sh_tap -sites 2 -class welltap

tap n0 1 -net VGND
tap p0 1 -net VPWR

wire li1v.2 bottom ncon VGND
wire li1v.2 pcon top VPWR

stitch 1
stitch 3
