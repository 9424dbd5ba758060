// Switch mux, X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0) through an NMOS pass tree and a level restorer; python3 -m umtess verilog writes its specify block from liberty/central_tt_025C_1v80.lib.
`timescale 1ns / 1ps
`default_nettype none
module umtess__mux4pass_1 (
    input  wire A0,
    input  wire A1,
    input  wire A2,
    input  wire A3,
    input  wire S0,
    input  wire S0_N,
    input  wire S1,
    input  wire S1_N,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR
`endif
);

  // A select pair that is not complementary joins two inputs or leaves the inner node
  // to the keeper, so X is x; x or z on a select gives x too.
  wire low  = (S0 === 1'b1 && S0_N === 1'b0) ? A1 :
              (S0 === 1'b0 && S0_N === 1'b1) ? A0 : 1'bx;
  wire high = (S0 === 1'b1 && S0_N === 1'b0) ? A3 :
              (S0 === 1'b0 && S0_N === 1'b1) ? A2 : 1'bx;
  wire inner = (S1 === 1'b1 && S1_N === 1'b0) ? high :
               (S1 === 1'b0 && S1_N === 1'b1) ? low : 1'bx;

  // The restorer and output inverter turn a floating input (z) into x.
  buf (X, inner);

  specify
    (A0 => X) = (0.350, 0.411);
    (A1 => X) = (0.349, 0.411);
    (A2 => X) = (0.348, 0.411);
    (A3 => X) = (0.347, 0.411);
    (S0 => X) = (0.453, 0.388);
    (S0_N => X) = (0.453, 0.388);
    (S1 => X) = (0.440, 0.384);
    (S1_N => X) = (0.440, 0.384);
  endspecify
endmodule
`default_nettype wire
