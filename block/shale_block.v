// Routed block: every row cell of the library in a two-stage pipeline
module shale_block (
    input  wire       CK,
    input  wire       RESET_B,
    input  wire       SET_B,
    input  wire [3:0] D,
    output wire [3:0] Q
);

    wire       CLK;
    wire       CLKB;
    wire [3:0] stage;

    sh_clkdrv_2 head (.CK(CK), .CLK(CLK), .CLKB(CLKB));

    // first stage, from the inputs
    sh_dffr  first_0 (.CLK(CLK), .CLKB(CLKB), .D(D[0]), .RESET_B(RESET_B), .Q(stage[0]));
    sh_dffr  first_1 (.CLK(CLK), .CLKB(CLKB), .D(D[1]), .RESET_B(RESET_B), .Q(stage[1]));
    sh_dffsr first_2 (.CLK(CLK), .CLKB(CLKB), .D(D[2]), .RESET_B(RESET_B), .SET_B(SET_B), .Q(stage[2]));
    sh_dffsr first_3 (.CLK(CLK), .CLKB(CLKB), .D(D[3]), .RESET_B(RESET_B), .SET_B(SET_B), .Q(stage[3]));

    // second stage, each D straight from a first-stage Q, both kinds into both kinds
    sh_dffr  second_0 (.CLK(CLK), .CLKB(CLKB), .D(stage[0]), .RESET_B(RESET_B), .Q(Q[0]));
    sh_dffsr second_1 (.CLK(CLK), .CLKB(CLKB), .D(stage[1]), .RESET_B(RESET_B), .SET_B(SET_B), .Q(Q[1]));
    sh_dffr  second_2 (.CLK(CLK), .CLKB(CLKB), .D(stage[2]), .RESET_B(RESET_B), .Q(Q[2]));
    sh_dffsr second_3 (.CLK(CLK), .CLKB(CLKB), .D(stage[3]), .RESET_B(RESET_B), .SET_B(SET_B), .Q(Q[3]));

endmodule
