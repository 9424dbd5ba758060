// Four rows of umtess cells, every signal pin of the row cells wired to a port of its own.
module umtess_pin_access (
    input  wire mux_a0,
    input  wire mux_a1,
    input  wire mux_s,
    input  wire mux_s_n,
    output wire mux_x,
    input  wire mux_my_a0,
    input  wire mux_my_a1,
    input  wire mux_my_s,
    input  wire mux_my_s_n,
    output wire mux_my_x,
    input  wire mux_mx_a0,
    input  wire mux_mx_a1,
    input  wire mux_mx_s,
    input  wire mux_mx_s_n,
    output wire mux_mx_x,
    input  wire mux_r180_a0,
    input  wire mux_r180_a1,
    input  wire mux_r180_s,
    input  wire mux_r180_s_n,
    output wire mux_r180_x,
    input  wire latch_d,
    input  wire latch_gate,
    output wire latch_q,
    output wire latch_q_n,
    input  wire latch_my_d,
    input  wire latch_my_gate,
    output wire latch_my_q,
    output wire latch_my_q_n,
    input  wire latch_mx_d,
    input  wire latch_mx_gate,
    output wire latch_mx_q,
    output wire latch_mx_q_n,
    input  wire latch_r180_d,
    input  wire latch_r180_gate,
    output wire latch_r180_q,
    output wire latch_r180_q_n,
    input  wire pass_a0,
    input  wire pass_a1,
    input  wire pass_a2,
    input  wire pass_a3,
    input  wire pass_s0,
    input  wire pass_s0_n,
    input  wire pass_s1,
    input  wire pass_s1_n,
    output wire pass_x,
    input  wire pass_my_a0,
    input  wire pass_my_a1,
    input  wire pass_my_a2,
    input  wire pass_my_a3,
    input  wire pass_my_s0,
    input  wire pass_my_s0_n,
    input  wire pass_my_s1,
    input  wire pass_my_s1_n,
    output wire pass_my_x,
    input  wire pass_mx_a0,
    input  wire pass_mx_a1,
    input  wire pass_mx_a2,
    input  wire pass_mx_a3,
    input  wire pass_mx_s0,
    input  wire pass_mx_s0_n,
    input  wire pass_mx_s1,
    input  wire pass_mx_s1_n,
    output wire pass_mx_x,
    input  wire pass_r180_a0,
    input  wire pass_r180_a1,
    input  wire pass_r180_a2,
    input  wire pass_r180_a3,
    input  wire pass_r180_s0,
    input  wire pass_r180_s0_n,
    input  wire pass_r180_s1,
    input  wire pass_r180_s1_n,
    output wire pass_r180_x,
    input  wire fa_a,
    input  wire fa_b,
    input  wire fa_cin,
    output wire fa_cout,
    output wire fa_sum,
    input  wire fa_my_a,
    input  wire fa_my_b,
    input  wire fa_my_cin,
    output wire fa_my_cout,
    output wire fa_my_sum,
    input  wire fa_mx_a,
    input  wire fa_mx_b,
    input  wire fa_mx_cin,
    output wire fa_mx_cout,
    output wire fa_mx_sum,
    input  wire fa_r180_a,
    input  wire fa_r180_b,
    input  wire fa_r180_cin,
    output wire fa_r180_cout,
    output wire fa_r180_sum,
    input  wire sram_d,
    input  wire sram_d_n,
    input  wire sram_gate,
    output wire sram_q,
    output wire sram_q_n,
    input  wire sram_mx_d,
    input  wire sram_mx_d_n,
    input  wire sram_mx_gate,
    output wire sram_mx_q,
    output wire sram_mx_q_n,
    input  wire sram_my_d,
    input  wire sram_my_d_n,
    input  wire sram_my_gate,
    output wire sram_my_q,
    output wire sram_my_q_n,
    input  wire sram_r180_d,
    input  wire sram_r180_d_n,
    input  wire sram_r180_gate,
    output wire sram_r180_q,
    output wire sram_r180_q_n
);

  // ROW 0
  umtess__tap_1 u_tap_0_0 ();
  umtess__mux2tg_1 u_mux (.A0(mux_a0), .A1(mux_a1), .S(mux_s), .S_N(mux_s_n), .X(mux_x));
  umtess__famirror_1 u_fa (.A(fa_a), .B(fa_b), .CIN(fa_cin), .COUT(fa_cout), .SUM(fa_sum));
  umtess__tap_1 u_tap_0_1 ();
  umtess__cfglatch_1 u_latch (.D(latch_d), .GATE(latch_gate), .Q(latch_q), .Q_N(latch_q_n));
  umtess__mux4pass_1 u_pass (.A0(pass_a0), .A1(pass_a1), .A2(pass_a2), .A3(pass_a3),
      .S0(pass_s0), .S0_N(pass_s0_n), .S1(pass_s1), .S1_N(pass_s1_n), .X(pass_x));
  umtess__tap_1 u_tap_0_2 ();
  umtess__cfgsram_1 u_sram (.D(sram_d), .D_N(sram_d_n), .GATE(sram_gate), .Q(sram_q), .Q_N(sram_q_n));
  umtess__tap_1 u_tap_0_3 ();

  // ROW 1
  umtess__tap_1 u_tap_1_0 ();
  umtess__mux4pass_1 u_pass_mx (.A0(pass_mx_a0), .A1(pass_mx_a1), .A2(pass_mx_a2), .A3(pass_mx_a3),
      .S0(pass_mx_s0), .S0_N(pass_mx_s0_n), .S1(pass_mx_s1), .S1_N(pass_mx_s1_n), .X(pass_mx_x));
  umtess__cfglatch_1 u_latch_mx (.D(latch_mx_d), .GATE(latch_mx_gate), .Q(latch_mx_q), .Q_N(latch_mx_q_n));
  umtess__tap_1 u_tap_1_1 ();
  umtess__famirror_1 u_fa_mx (.A(fa_mx_a), .B(fa_mx_b), .CIN(fa_mx_cin), .COUT(fa_mx_cout), .SUM(fa_mx_sum));
  umtess__mux2tg_1 u_mux_mx (.A0(mux_mx_a0), .A1(mux_mx_a1), .S(mux_mx_s), .S_N(mux_mx_s_n), .X(mux_mx_x));
  umtess__tap_1 u_tap_1_2 ();
  umtess__cfgsram_1 u_sram_mx (.D(sram_mx_d), .D_N(sram_mx_d_n), .GATE(sram_mx_gate), .Q(sram_mx_q), .Q_N(sram_mx_q_n));
  umtess__tap_1 u_tap_1_3 ();

  // ROW 2
  umtess__tap_1 u_tap_2_0 ();
  umtess__famirror_1 u_fa_my (.A(fa_my_a), .B(fa_my_b), .CIN(fa_my_cin), .COUT(fa_my_cout), .SUM(fa_my_sum));
  umtess__cfglatch_1 u_latch_my (.D(latch_my_d), .GATE(latch_my_gate), .Q(latch_my_q), .Q_N(latch_my_q_n));
  umtess__tap_1 u_tap_2_1 ();
  umtess__mux2tg_1 u_mux_my (.A0(mux_my_a0), .A1(mux_my_a1), .S(mux_my_s), .S_N(mux_my_s_n), .X(mux_my_x));
  umtess__mux4pass_1 u_pass_my (.A0(pass_my_a0), .A1(pass_my_a1), .A2(pass_my_a2), .A3(pass_my_a3),
      .S0(pass_my_s0), .S0_N(pass_my_s0_n), .S1(pass_my_s1), .S1_N(pass_my_s1_n), .X(pass_my_x));
  umtess__tap_1 u_tap_2_2 ();
  umtess__cfgsram_1 u_sram_my (.D(sram_my_d), .D_N(sram_my_d_n), .GATE(sram_my_gate), .Q(sram_my_q), .Q_N(sram_my_q_n));
  umtess__tap_1 u_tap_2_3 ();

  // ROW 3
  umtess__tap_1 u_tap_3_0 ();
  umtess__mux4pass_1 u_pass_r180 (.A0(pass_r180_a0), .A1(pass_r180_a1), .A2(pass_r180_a2), .A3(pass_r180_a3),
      .S0(pass_r180_s0), .S0_N(pass_r180_s0_n), .S1(pass_r180_s1), .S1_N(pass_r180_s1_n), .X(pass_r180_x));
  umtess__mux2tg_1 u_mux_r180 (.A0(mux_r180_a0), .A1(mux_r180_a1), .S(mux_r180_s), .S_N(mux_r180_s_n), .X(mux_r180_x));
  umtess__tap_1 u_tap_3_1 ();
  umtess__cfglatch_1 u_latch_r180 (.D(latch_r180_d), .GATE(latch_r180_gate), .Q(latch_r180_q), .Q_N(latch_r180_q_n));
  umtess__famirror_1 u_fa_r180 (.A(fa_r180_a), .B(fa_r180_b), .CIN(fa_r180_cin), .COUT(fa_r180_cout), .SUM(fa_r180_sum));
  umtess__tap_1 u_tap_3_2 ();
  umtess__cfgsram_1 u_sram_r180 (.D(sram_r180_d), .D_N(sram_r180_d_n), .GATE(sram_r180_gate), .Q(sram_r180_q), .Q_N(sram_r180_q_n));
  umtess__tap_1 u_tap_3_3 ();

endmodule
