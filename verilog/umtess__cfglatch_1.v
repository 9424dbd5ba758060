// Configuration latch, transparent while GATE is high; python3 -m umtess verilog writes its specify block from liberty/central_tt_025C_1v80.lib.
`timescale 1ns / 1ps
`default_nettype none
module umtess__cfglatch_1 (
    input  wire D,
    input  wire GATE,
    output wire Q,
    output wire Q_N
`ifdef USE_POWER_PINS
    ,
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR
`endif
);

  reg stored;  // no reset, so x until first written

  // x or z on GATE leaves the stored level only where D already equals it.
  always @(D or GATE)
    case (GATE)
      1'b1: stored = D;
      1'b0: ;
      default: if (stored !== D) stored = 1'bx;
    endcase

  // The primitives turn a stored z (D floating while transparent) into x.
  buf (Q, stored);
  not (Q_N, stored);

  specify
    (D => Q) = (0.242, 0.251);
    (D => Q_N) = (0.170, 0.133);
    (posedge GATE => (Q +: D)) = (0.264, 0.241);
    (posedge GATE => (Q_N : D)) = (0.161, 0.155);
    $setuphold(negedge GATE, negedge D, 0.158, -0.093);
    $setuphold(negedge GATE, posedge D, 0.119, -0.026);
    $width(posedge GATE, 0.127);
  endspecify
endmodule
`default_nettype wire
