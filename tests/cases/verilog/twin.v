// Test model with an old specify block.
module twin (input wire A, input wire B, output wire Y);
  assign Y = A ^ B;

  specify
    (A => Y) = (9.0, 9.0);
  endspecify
endmodule
