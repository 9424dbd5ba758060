// One configuration cell with every pin on a port, for its setup and hold checks on D and D_N.
module sram_setup (
    input  wire d,
    input  wire d_n,
    input  wire gate,
    output wire q,
    output wire q_n
);
  umtess__cfgsram_1 u_sram (.D(d), .D_N(d_n), .GATE(gate), .Q(q), .Q_N(q_n));
endmodule
