// Configuration cell written through D and D_N while GATE is high; python3 -m umtess verilog writes its specify block from liberty/central_tt_025C_1v80.lib.
`timescale 1ns / 1ps
`default_nettype none
module umtess__cfgsram_1 (
    input  wire D,
    input  wire D_N,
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

  reg stored;   // no reset, so x until first written
  reg written;

  // With D equal to D_N both access devices pull their sides alike, so the write
  // gives x; x or z on either does too. x or z on GATE leaves the stored level only
  // where the written one already equals it.
  always @(D or D_N or GATE) begin
    case ({D, D_N})
      2'b10: written = 1'b1;
      2'b01: written = 1'b0;
      default: written = 1'bx;
    endcase
    case (GATE)
      1'b1: stored = written;
      1'b0: ;
      default: if (stored !== written) stored = 1'bx;
    endcase
  end

  buf (Q, stored);
  not (Q_N, stored);

  specify
    (D => Q) = (0.177, 0.120);
    (D => Q_N) = (0.176, 0.120);
    (D_N => Q) = (0.177, 0.120);
    (D_N => Q_N) = (0.176, 0.120);
    (posedge GATE => (Q +: D)) = (0.174, 0.116);
    (posedge GATE => (Q_N : D)) = (0.174, 0.116);
    $setuphold(negedge GATE, negedge D, 0.295, -0.089);
    $setuphold(negedge GATE, negedge D_N, 0.295, -0.088);
    $setuphold(negedge GATE, posedge D, 0.295, -0.088);
    $setuphold(negedge GATE, posedge D_N, 0.295, -0.089);
    $width(posedge GATE, 0.291);
  endspecify
endmodule
`default_nettype wire
