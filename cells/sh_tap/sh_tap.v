// sh_tap: well and substrate tie, no logic
`timescale 1ns / 1ps
`default_nettype none

module sh_tap (
`ifdef USE_POWER_PINS
    inout wire VGND,
    inout wire VPWR
`endif
);

endmodule

`default_nettype wire
