// avsync2_2: two-flop synchroniser with a stronger Q driver: Q takes D after two rising CLK edges
// Hand-written model in the kit's style; timing comes from Liberty/SDF.
`ifndef AVSYNC2_2_V
`define AVSYNC2_2_V
`timescale 1ns / 1ps
`celldefine
module avsync2_2 (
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
    reg s1;
    reg notifier;

    always @(posedge CLK)
        begin s1 <= D; Q <= s1; end

    specify
        (posedge CLK => (Q : CLK)) = (0:0:0, 0:0:0);
        $setuphold (posedge CLK, posedge D, 0:0:0, 0:0:0, notifier);
        $setuphold (posedge CLK, negedge D, 0:0:0, 0:0:0, notifier);
        $width (posedge CLK, 1.0:1.0:1.0, 0, notifier);
        $width (negedge CLK, 1.0:1.0:1.0, 0, notifier);
    endspecify
endmodule
`endcelldefine
`endif  // AVSYNC2_2_V
