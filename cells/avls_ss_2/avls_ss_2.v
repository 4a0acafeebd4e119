// avls_ss_2: single-supply up-converter, X = A.  A comes from a low-voltage domain at a
// reduced swing (the stated swing of cells/avls_ss_2/cell.toml); X swings 0..VPWR.
// Hand-written model in the kit's style; timing comes from Liberty/SDF.
`ifndef AVLS_SS_2_V
`define AVLS_SS_2_V
`timescale 1ns / 1ps
`celldefine
module avls_ss_2 (
    X,
    A
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output X;
    input  A;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`endif

    buf buf0 (X, A);

    specify
        (A +=> X) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine
`endif  // AVLS_SS_2_V
