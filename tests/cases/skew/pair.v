// One head and one sh_dffr, for the routed skew check's cases
module pair (
    input  wire CK,
    input  wire D,
    input  wire RESET_B,
    output wire Q
);

    wire CLK;
    wire CLKB;

    sh_clkdrv head (.CK(CK), .CLK(CLK), .CLKB(CLKB));
    sh_dffr ff (.CLK(CLK), .CLKB(CLKB), .D(D), .RESET_B(RESET_B), .Q(Q));

endmodule
