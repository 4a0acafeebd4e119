// avsync3rn_1: three-flop synchroniser with active-low asynchronous reset (RESET_B low: Q = 0)
// Hand-written model in the kit's style; timing comes from Liberty/SDF.
`ifndef AVSYNC3RN_1_V
`define AVSYNC3RN_1_V
`timescale 1ns / 1ps
`celldefine
module avsync3rn_1 (
    Q,
    CLK,
    D,
    RESET_B
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output Q;
    input  CLK;
    input  D;
    input  RESET_B;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    reg Q;
    reg s1, s2;
    reg notifier;

    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B) begin s1 <= 1'b0; s2 <= 1'b0; Q <= 1'b0; end
        else begin s1 <= D; s2 <= s1; Q <= s2; end

    specify
        (posedge CLK => (Q : CLK)) = (0:0:0, 0:0:0);
        (negedge RESET_B => (Q +: RESET_B)) = (0:0:0, 0:0:0);
        $setuphold (posedge CLK, posedge D, 0:0:0, 0:0:0, notifier);
        $setuphold (posedge CLK, negedge D, 0:0:0, 0:0:0, notifier);
        $recrem (posedge RESET_B, posedge CLK, 0:0:0, 0:0:0, notifier);
        $width (negedge RESET_B, 1.0:1.0:1.0, 0, notifier);
        $width (posedge CLK, 1.0:1.0:1.0, 0, notifier);
        $width (negedge CLK, 1.0:1.0:1.0, 0, notifier);
    endspecify
endmodule
`endcelldefine
`endif  // AVSYNC3RN_1_V
