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

  specify
    (A => COUT) = (0.198, 0.289);
    (A => SUM) = (0.413, 0.353);
    (B => COUT) = (0.204, 0.285);
    (B => SUM) = (0.409, 0.368);
    (CIN => COUT) = (0.193, 0.262);
    (CIN => SUM) = (0.378, 0.384);
  endspecify
endmodule
`default_nettype wire
