// at_mux4_2: written by cellgen.verilog from at_sc_tt.lib, do not edit
`timescale 1ns / 1ps
`default_nettype none

`celldefine
module at_mux4_2 (
    X,
    A0,
    A1,
    A2,
    A3,
    S0,
    S1
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input A0;
    input A1;
    input A2;
    input A3;
    input S0;
    input S1;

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

    assign X = (A0 & ~S0 & ~S1) | (A1 & S0 & ~S1) | (A2 & ~S0 & S1) | (A3 & S0 & S1);

    specify
        (A0 => X) = (0.253, 0.350);
        (A1 => X) = (0.255, 0.359);
        (A2 => X) = (0.255, 0.358);
        (A3 => X) = (0.255, 0.364);
        (S0 *> X) = (0.319, 0.377);
        (S1 *> X) = (0.247, 0.272);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
