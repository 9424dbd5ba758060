// Transmission-gate mux stage, X = S ? A1 : A0, with S_N the complement of S.
`timescale 1ns / 1ps
`default_nettype none
module umtess__mux2tg_1 (
    input  wire A0,
    input  wire A1,
    input  wire S,
    input  wire S_N,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR
`endif
);

  assign X = S ? A1 : A0;

endmodule
`default_nettype wire
