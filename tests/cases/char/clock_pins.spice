* stand-in for sh_dffr in the clock pin bench: plain capacitors, and resistors whose current makes a pin's rise and fall differ
.subckt clock_pins CLK CLKB D Q RESET_B VGND VNB VPB VPWR
cclk CLK VGND 2f
rclk CLK VPWR 1meg
cclkb CLKB VGND 3f
rclkb CLKB D 2meg
rq Q D 1k
cd D VGND 1f
creset RESET_B VGND 1f
.ends clock_pins
