// One switch mux with every pin on a port, for timing through its upper select.
module switch_select (
    input  wire a0,
    input  wire a1,
    input  wire a2,
    input  wire a3,
    input  wire s0,
    input  wire s0_n,
    input  wire s1,
    input  wire s1_n,
    output wire x
);
  umtess__mux4pass_1 u_mux (.A0(a0), .A1(a1), .A2(a2), .A3(a3),
                            .S0(s0), .S0_N(s0_n), .S1(s1), .S1_N(s1_n), .X(x));
endmodule
