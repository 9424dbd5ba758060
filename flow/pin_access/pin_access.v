// Two rows of umtess cells, every mux and latch pin wired to a port of its own.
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
    output wire latch_r180_q_n
);

  // ROW 0
  umtess__tap_1 u_tap_0_left ();
  umtess__mux2tg_1 u_mux (.A0(mux_a0), .A1(mux_a1), .S(mux_s), .S_N(mux_s_n), .X(mux_x));
  umtess__mux2tg_1 u_mux_my (.A0(mux_my_a0), .A1(mux_my_a1), .S(mux_my_s), .S_N(mux_my_s_n), .X(mux_my_x));
  umtess__fill_1 u_fill1_0 ();
  umtess__fill_2 u_fill2_0 ();
  umtess__cfglatch_1 u_latch (.D(latch_d), .GATE(latch_gate), .Q(latch_q), .Q_N(latch_q_n));
  umtess__cfglatch_1 u_latch_my (.D(latch_my_d), .GATE(latch_my_gate), .Q(latch_my_q), .Q_N(latch_my_q_n));
  umtess__tap_1 u_tap_0_right ();

  // ROW 1
  umtess__tap_1 u_tap_1_left ();
  umtess__fill_2 u_fill2_1 ();
  umtess__mux2tg_1 u_mux_mx (.A0(mux_mx_a0), .A1(mux_mx_a1), .S(mux_mx_s), .S_N(mux_mx_s_n), .X(mux_mx_x));
  umtess__mux2tg_1 u_mux_r180 (.A0(mux_r180_a0), .A1(mux_r180_a1), .S(mux_r180_s), .S_N(mux_r180_s_n), .X(mux_r180_x));
  umtess__fill_1 u_fill1_1 ();
  umtess__cfglatch_1 u_latch_mx (.D(latch_mx_d), .GATE(latch_mx_gate), .Q(latch_mx_q), .Q_N(latch_mx_q_n));
  umtess__cfglatch_1 u_latch_r180 (.D(latch_r180_d), .GATE(latch_r180_gate), .Q(latch_r180_q), .Q_N(latch_r180_q_n));
  umtess__tap_1 u_tap_1_right ();

endmodule
