// sh_dffsr: rising-edge D flip-flop, asynchronous active-low set and reset, reset wins
`timescale 1ns / 1ps
`default_nettype none

module sh_dffsr (
`ifdef USE_POWER_PINS
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB,
`endif
    input  wire CLK,
    input  wire CLKB,
    input  wire D,
    input  wire RESET_B,
    input  wire SET_B,
    output reg  Q
);

    // CLKB is the complement of CLK, driven by the column head
    always @(posedge CLK or negedge RESET_B or negedge SET_B) begin
        if (!RESET_B)
            Q <= 1'b0;
        else if (!SET_B)
            Q <= 1'b1;
        else
            Q <= D;
    end

    // set still asserted when reset is released takes over at once
    always @(posedge RESET_B) begin
        if (!SET_B)
            Q <= 1'b1;
    end

endmodule

`default_nettype wire
