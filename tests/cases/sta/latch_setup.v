// One configuration latch with every pin on a port, for its setup and hold checks.
module latch_setup (
    input  wire d,
    input  wire gate,
    output wire q,
    output wire q_n
);
  umtess__cfglatch_1 u_latch (.D(d), .GATE(gate), .Q(q), .Q_N(q_n));
endmodule
