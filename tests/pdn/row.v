// three rows of taps and clock drivers for the PDN template proof

module row ();
  wire ck;
  wire [8:0] clk;
  wire [8:0] clkb;

  // row 0
  sh_tap row0_tap0 ();
  sh_clkdrv row0_drv0 (.CK(ck), .CLK(clk[0]), .CLKB(clkb[0]));
  sh_tap row0_tap1 ();
  sh_clkdrv row0_drv1 (.CK(ck), .CLK(clk[1]), .CLKB(clkb[1]));
  sh_tap row0_tap2 ();
  sh_clkdrv row0_drv2 (.CK(ck), .CLK(clk[2]), .CLKB(clkb[2]));
  sh_tap row0_tap3 ();

  // row 1
  sh_tap row1_tap0 ();
  sh_clkdrv row1_drv0 (.CK(ck), .CLK(clk[3]), .CLKB(clkb[3]));
  sh_tap row1_tap1 ();
  sh_clkdrv row1_drv1 (.CK(ck), .CLK(clk[4]), .CLKB(clkb[4]));
  sh_tap row1_tap2 ();
  sh_clkdrv row1_drv2 (.CK(ck), .CLK(clk[5]), .CLKB(clkb[5]));
  sh_tap row1_tap3 ();

  // row 2
  sh_tap row2_tap0 ();
  sh_clkdrv row2_drv0 (.CK(ck), .CLK(clk[6]), .CLKB(clkb[6]));
  sh_tap row2_tap1 ();
  sh_clkdrv row2_drv1 (.CK(ck), .CLK(clk[7]), .CLKB(clkb[7]));
  sh_tap row2_tap2 ();
  sh_clkdrv row2_drv2 (.CK(ck), .CLK(clk[8]), .CLKB(clkb[8]));
  sh_tap row2_tap3 ();
endmodule
