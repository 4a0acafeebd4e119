// avsync3_1: three-flop synchroniser: Q takes D after three rising CLK edges
// Hand-written model in the kit's style; timing comes from Liberty/SDF.
`ifndef AVSYNC3_1_V
`define AVSYNC3_1_V
`timescale 1ns / 1ps
`celldefine
module avsync3_1 (
    Q,
    CLK,
    D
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
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif
    reg Q;
    reg s1, s2;
    reg notifier;

    always @(posedge CLK)
        begin s1 <= D; s2 <= s1; Q <= s2; end

    specify
        (posedge CLK => (Q : CLK)) = (0:0:0, 0:0:0);
        $setuphold (posedge CLK, posedge D, 0:0:0, 0:0:0, notifier);
        $setuphold (posedge CLK, negedge D, 0:0:0, 0:0:0, notifier);
        $width (posedge CLK, 1.0:1.0:1.0, 0, notifier);
        $width (negedge CLK, 1.0:1.0:1.0, 0, notifier);
    endspecify
endmodule
`endcelldefine
`endif  // AVSYNC3_1_V
