// at_mux2i_1: written by cellgen.verilog from at_sc_tt.lib, do not edit
`timescale 1ns / 1ps
`default_nettype none

`celldefine
module at_mux2i_1 (
    Y,
    A0,
    A1,
    S
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A0;
    input A1;
    input S;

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

    assign Y = ~((A0 & ~S) | (A1 & S));

    specify
        (A0 => Y) = (0.313, 0.135);
        (A1 => Y) = (0.313, 0.135);
        (S *> Y) = (0.351, 0.204);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
