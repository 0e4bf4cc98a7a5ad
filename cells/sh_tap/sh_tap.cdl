* sh_tap: no devices. Its ptap and ntap tie the substrate to VGND and the n-well to VPWR
.SUBCKT sh_tap VGND VPWR
*.PININFO VGND:B VPWR:B
.ENDS sh_tap
