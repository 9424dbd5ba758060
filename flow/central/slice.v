// Four bits of a logic slice built from the central cells: a configured LUT2, a switch mux and a mirror adder in each bit.
`default_nettype none
module umtess_central_slice (
    input  wire [5:0] cfg_d,
    input  wire [5:4] cfg_d_n,
    input  wire [3:0] cfg_gate,
    input  wire [3:0] i0,
    input  wire [3:0] i0_n,
    input  wire [3:0] i1,
    input  wire [3:0] i1_n,
    input  wire [3:0] track,
    input  wire       cin,
    output wire [3:0] sum,
    output wire       cout
);

  // The library has no inverter yet, so the LUT inputs and the select data arrive with their
  // complements.
  wire [3:0] lut;
  wire [3:0] routed;
  wire [2:0] carry;

  genvar bit_index;
  generate
    for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1) begin : slice

      // CONFIGURATION
      // Bits 0 to 3 are the LUT's truth table, in latches, and bits 4 and 5 the switch mux
      // select, in configuration cells written from both data polarities.
      wire [5:0] q;
      wire [5:4] q_n;
      genvar cfg_index;
      for (cfg_index = 0; cfg_index < 4; cfg_index = cfg_index + 1) begin : table_bit
        umtess__cfglatch_1 latch (
            .D(cfg_d[cfg_index]), .GATE(cfg_gate[bit_index]), .Q(q[cfg_index]), .Q_N()
        );
      end
      for (cfg_index = 4; cfg_index < 6; cfg_index = cfg_index + 1) begin : select_bit
        umtess__cfgsram_1 store (
            .D(cfg_d[cfg_index]), .D_N(cfg_d_n[cfg_index]), .GATE(cfg_gate[bit_index]),
            .Q(q[cfg_index]), .Q_N(q_n[cfg_index])
        );
      end

      // LUT2
      wire [1:0] stage;
      umtess__mux2tg_1 first_low (
          .A0(q[0]), .A1(q[1]), .S(i0[bit_index]), .S_N(i0_n[bit_index]), .X(stage[0])
      );
      umtess__mux2tg_1 first_high (
          .A0(q[2]), .A1(q[3]), .S(i0[bit_index]), .S_N(i0_n[bit_index]), .X(stage[1])
      );
      umtess__mux2tg_1 second (
          .A0(stage[0]), .A1(stage[1]), .S(i1[bit_index]), .S_N(i1_n[bit_index]), .X(lut[bit_index])
      );

      // SWITCH MUX
      umtess__mux4pass_1 switch_mux (
          .A0(track[0]), .A1(track[1]), .A2(track[2]), .A3(track[3]),
          .S0(q[4]), .S0_N(q_n[4]), .S1(q[5]), .S1_N(q_n[5]), .X(routed[bit_index])
      );

      // CARRY CHAIN
      if (bit_index == 0) begin : first
        umtess__famirror_1 adder (
            .A(lut[0]), .B(routed[0]), .CIN(cin), .COUT(carry[0]), .SUM(sum[0])
        );
      end
      if (bit_index > 0 && bit_index < 3) begin : middle
        umtess__famirror_1 adder (
            .A(lut[bit_index]), .B(routed[bit_index]), .CIN(carry[bit_index - 1]),
            .COUT(carry[bit_index]), .SUM(sum[bit_index])
        );
      end
      if (bit_index == 3) begin : last
        umtess__famirror_1 adder (
            .A(lut[3]), .B(routed[3]), .CIN(carry[2]), .COUT(cout), .SUM(sum[3])
        );
      end
    end
  endgenerate
endmodule
`default_nettype wire
