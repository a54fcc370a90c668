// at_dfxtp_ov_1: written by cellgen.verilog from at_sc_tt.lib, do not edit
`timescale 1ns / 1ps
`default_nettype none

`celldefine
module at_dfxtp_ov_1 (
    Q,
    CLK,
    D
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    input CLK;
    input D;

`ifdef USE_POWER_PINS
    input VPWR;
    input VGND;
    input VPB;
    input VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    reg IQ;
    reg notifier;

    always @(posedge CLK)
        IQ <= D;

    // a timing violation leaves the state unknown
    always @(notifier)
        IQ <= 1'bx;

    assign Q = IQ;

    specify
        (posedge CLK => (Q +: D)) = (0.344, 0.392);
        $setuphold (posedge CLK, D, -0.032, 0.196, notifier);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
