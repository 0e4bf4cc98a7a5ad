// sh_clkdrv: column head, both clock phases from CK
`timescale 1ns / 1ps
`default_nettype none

module sh_clkdrv (
`ifdef USE_POWER_PINS
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB,
`endif
    input  wire CK,
    output wire CLK,
    output wire CLKB
);

    assign CLK  = CK;
    assign CLKB = ~CK;

endmodule

`default_nettype wire
