// avmhdff_2: metastability-hardened D flip-flop, positive edge, stronger Q driver
// Hand-written model in the kit's style; timing comes from Liberty/SDF.
`ifndef AVMHDFF_2_V
`define AVMHDFF_2_V
`timescale 1ns / 1ps
`celldefine
module avmhdff_2 (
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
    reg notifier;

    always @(posedge CLK)
        begin Q <= D; end

    specify
        (posedge CLK => (Q : CLK)) = (0:0:0, 0:0:0);
        $setuphold (posedge CLK, posedge D, 0:0:0, 0:0:0, notifier);
        $setuphold (posedge CLK, negedge D, 0:0:0, 0:0:0, notifier);
        $width (posedge CLK, 1.0:1.0:1.0, 0, notifier);
        $width (negedge CLK, 1.0:1.0:1.0, 0, notifier);
    endspecify
endmodule
`endcelldefine
`endif  // AVMHDFF_2_V
