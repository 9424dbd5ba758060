// Two mirror adders as a ripple carry chain, carry of bit 0 into bit 1.
module ripple (
    input  wire [1:0] a,
    input  wire [1:0] b,
    input  wire       cin,
    output wire [1:0] sum,
    output wire       cout
);
  wire carry;

  umtess__famirror_1 u_bit0 (.A(a[0]), .B(b[0]), .CIN(cin), .COUT(carry), .SUM(sum[0]));
  umtess__famirror_1 u_bit1 (.A(a[1]), .B(b[1]), .CIN(carry), .COUT(cout), .SUM(sum[1]));
endmodule
