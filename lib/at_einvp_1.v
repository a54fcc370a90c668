// at_einvp_1: written by cellgen.verilog from at_sc_tt.lib, do not edit
`timescale 1ns / 1ps
`default_nettype none

`celldefine
module at_einvp_1 (
    Z,
    A,
    TE
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Z;
    input A;
    input TE;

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

    notif1 Z_driver (Z, A, TE);

    specify
        (A => Z) = (0.166, 0.082);
        (TE => Z) = (0.188, 0.079, 0.012, 0.188, 0.136, 0.079);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
