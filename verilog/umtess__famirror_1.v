// Mirror full adder, SUM = A ^ B ^ CIN and COUT = majority of A, B and CIN, each through an output inverter; python3 -m umtess verilog writes its specify block from liberty/central_tt_025C_1v80.lib.
`timescale 1ns / 1ps
`default_nettype none
module umtess__famirror_1 (
    input  wire A,
    input  wire B,
    input  wire CIN,
    output wire COUT,
    output wire SUM
`ifdef USE_POWER_PINS
    ,
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR
`endif
);

  // Two equal inputs set COUT whatever CIN is, which the expression keeps where CIN is x.
  assign COUT = (A & B) | (A & CIN) | (B & CIN);
  assign SUM = A ^ B ^ CIN;
endmodule
`default_nettype wire
