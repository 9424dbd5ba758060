// Testbench that steps the switch mux model through every data pattern and select level, then times one select and one data edge.
`timescale 1ns / 1ps
`default_nettype none
module mux4pass_tb;
  reg a0, a1, a2, a3, s0, s0_n, s1, s1_n;
  reg watch;
  wire x;
  integer selects, data;

  umtess__mux4pass_1 u_mux (.A0(a0), .A1(a1), .A2(a2), .A3(a3),
                            .S0(s0), .S0_N(s0_n), .S1(s1), .S1_N(s1_n), .X(x));

  always @(x)
    if (watch) $display("change %.3f X=%b", $realtime, x);

  initial begin
    watch = 0;

    // STATES
    // Data pins take 0, 1 and z (digits of data in base 3), selects 0, 1, x and z.
    for (selects = 0; selects < 256; selects = selects + 1)
      for (data = 0; data < 81; data = data + 1) begin
        a0 = level(data % 3 == 2 ? 3 : data % 3);
        a1 = level(data / 3 % 3 == 2 ? 3 : data / 3 % 3);
        a2 = level(data / 9 % 3 == 2 ? 3 : data / 9 % 3);
        a3 = level(data / 27 % 3 == 2 ? 3 : data / 27 % 3);
        s0 = level(selects % 4);
        s0_n = level(selects / 4 % 4);
        s1 = level(selects / 16 % 4);
        s1_n = level(selects / 64 % 4);
        #1 $display("state A0=%b A1=%b A2=%b A3=%b S0=%b S0_N=%b S1=%b S1_N=%b X=%b",
                    a0, a1, a2, a3, s0, s0_n, s1, s1_n, x);
      end

    // SELECT EDGE
    // S1 moves X from A0 (1) to A2 (0).
    a0 = 1; a1 = 0; a2 = 0; a3 = 1;
    s0 = 0; s0_n = 1; s1 = 0; s1_n = 1;
    #2 watch = 1;
    $display("edge select %.3f", $realtime);
    s1 = 1; s1_n = 0;

    // DATA EDGE
    #1 $display("edge data %.3f", $realtime);
    a2 = 1;
    #1 $finish;
  end

  function level(input integer index);
    case (index)
      0: level = 1'b0;
      1: level = 1'b1;
      2: level = 1'bx;
      default: level = 1'bz;
    endcase
  endfunction
endmodule
`default_nettype wire
