// One of each timed central cell: a latch selecting a switch mux into a mux stage and an adder.
module power (
    input  wire       d,
    input  wire       gate,
    input  wire [3:0] track,
    input  wire       a1,
    input  wire       s,
    input  wire       s_n,
    input  wire       b,
    input  wire       cin,
    output wire       sum,
    output wire       cout
);
  wire q;
  wire q_n;
  wire routed;
  wire staged;

  umtess__cfglatch_1 u_latch (.D(d), .GATE(gate), .Q(q), .Q_N(q_n));
  umtess__mux4pass_1 u_switch (.A0(track[0]), .A1(track[1]), .A2(track[2]), .A3(track[3]),
                               .S0(q), .S0_N(q_n), .S1(q), .S1_N(q_n), .X(routed));
  umtess__mux2tg_1 u_stage (.A0(routed), .A1(a1), .S(s), .S_N(s_n), .X(staged));
  umtess__famirror_1 u_adder (.A(staged), .B(b), .CIN(cin), .COUT(cout), .SUM(sum));
endmodule
