// Testbench that steps the mirror adder model through every input pattern and x on each input, then times one carry-in edge.
`timescale 1ns / 1ps
`default_nettype none
module famirror_tb;
  reg a, b, cin;
  reg watch;
  wire cout, sum;
  integer i, k;

  umtess__famirror_1 u_adder (.A(a), .B(b), .CIN(cin), .COUT(cout), .SUM(sum));

  always @(cout)
    if (watch) $display("change %.3f COUT=%b", $realtime, cout);
  always @(sum)
    if (watch) $display("change %.3f SUM=%b", $realtime, sum);

  initial begin
    watch = 0;

    // STATES
    for (k = 0; k < 8; k = k + 1) begin
      {a, b, cin} = k[2:0];
      #1 show;
    end

    // X ON ONE INPUT
    for (i = 0; i < 3; i = i + 1)
      for (k = 0; k < 4; k = k + 1) begin
        {a, b, cin} = i == 0 ? {1'bx, k[1:0]} : i == 1 ? {k[1], 1'bx, k[0]} : {k[1:0], 1'bx};
        #1 show;
      end

    // CARRY-IN EDGE
    // COUT rises and SUM falls.
    a = 1; b = 0; cin = 0;
    #2 watch = 1;
    $display("edge carry %.3f", $realtime);
    cin = 1;
    #1 $finish;
  end

  task show;
    $display("state A=%b B=%b CIN=%b SUM=%b COUT=%b", a, b, cin, sum, cout);
  endtask
endmodule
`default_nettype wire
