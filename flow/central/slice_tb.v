// Testbench that configures the central slice through its latches and checks every sum and the carry out against its own model.
`timescale 1ns / 1ps
`default_nettype none
module slice_tb;
  localparam STEP = 2;     // ns between configuration edges
  localparam SETTLE = 10;  // ns before each check, a few times the longest path of the specify blocks
  localparam SHOWN = 10;   // mismatches printed in full

  reg  [5:0] cfg_d;
  reg  [5:4] cfg_d_n;
  reg  [3:0] cfg_gate;
  reg  [3:0] i0, i1, track;
  reg        cin;
  wire [3:0] sum;
  wire       cout;

  reg  [3:0] truth [0:3];   // written LUT table per bit
  reg  [1:0] select [0:3];  // written track select per bit
  integer checked, mismatches;
  integer table_index, inputs, selection, word, carry_in, propagate, bit_index;

  umtess_central_slice dut (
      .cfg_d(cfg_d), .cfg_d_n(cfg_d_n), .cfg_gate(cfg_gate), .i0(i0), .i0_n(~i0), .i1(i1), .i1_n(~i1),
      .track(track), .cin(cin), .sum(sum), .cout(cout)
  );

  initial begin
    checked = 0;
    mismatches = 0;
    cfg_d = 6'b0;
    cfg_d_n = 2'b11;
    cfg_gate = 4'b0;
    i0 = 4'b0;
    i1 = 4'b0;
    track = 4'b0;
    cin = 1'b0;

    // TRUTH TABLES
    // Every bit holds each of the 16 LUT2 tables once, a different one from its neighbours,
    // and is read at every i0 and i1 word.
    for (table_index = 0; table_index < 16; table_index = table_index + 1) begin
      for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1)
        write_bit(bit_index, (table_index + 5 * bit_index) % 16, (table_index + bit_index) % 4);
      park;
      for (inputs = 0; inputs < 256; inputs = inputs + 1) begin
        i0 = inputs[3:0];
        i1 = inputs[7:4];
        track = inputs[3:0] ^ inputs[7:4] ^ table_index[3:0];
        cin = ^inputs[7:0] ^ table_index[0];
        check;
      end
    end

    // TRACK SELECTS
    // Each bit routes a different track, and every track word comes with both carry ins.
    i0 = 4'b0101;
    i1 = 4'b0011;
    for (selection = 0; selection < 4; selection = selection + 1) begin
      for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1)
        write_bit(bit_index, 4'b0110, (selection + bit_index) % 4);
      park;
      for (word = 0; word < 16; word = word + 1)
        for (carry_in = 0; carry_in < 2; carry_in = carry_in + 1) begin
          track = word[3:0];
          cin = carry_in[0];
          check;
        end
    end

    // CARRY RIPPLE
    // Every bit propagates, once with the LUT at 1 and the track at 0 and once the other way
    // round, so cin rises and falls through all four adders to cout.
    i0 = 4'b0;
    i1 = 4'b0;
    for (propagate = 0; propagate < 2; propagate = propagate + 1) begin
      for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1)
        write_bit(bit_index, propagate ? 4'b0000 : 4'b1111, bit_index);
      park;
      track = propagate ? 4'b1111 : 4'b0000;
      for (carry_in = 0; carry_in < 4; carry_in = carry_in + 1) begin
        cin = carry_in[0];
        check;
      end
    end

    $display("slice_tb: checked %0d mismatches %0d", checked, mismatches);
    $finish;
  end

  // CONFIGURATION WRITE
  // D is set up a step before GATE rises and held a step after it falls.
  task write_bit(input integer index, input [3:0] table_bits, input [1:0] track_select);
    begin
      cfg_d = {track_select, table_bits};
      cfg_d_n = ~track_select;
      #STEP cfg_gate[index] = 1'b1;
      #STEP cfg_gate[index] = 1'b0;
      #STEP;
      truth[index] = table_bits;
      select[index] = track_select;
    end
  endtask

  // D is left at the complement of the last write, so a latch that is still open shows.
  task park;
    begin
      cfg_d = ~cfg_d;
      cfg_d_n = ~cfg_d_n;
    end
  endtask

  // REFERENCE MODEL
  // {cout, sum} from the written configuration and the present inputs.
  function [4:0] expected(input dummy);
    integer index;
    reg lut, routed, carry;
    begin
      carry = cin;
      for (index = 0; index < 4; index = index + 1) begin
        lut = truth[index][{i1[index], i0[index]}];
        routed = track[select[index]];
        expected[index] = lut ^ routed ^ carry;
        carry = (lut & routed) | (lut & carry) | (routed & carry);
      end
      expected[4] = carry;
    end
  endfunction

  // CHECK
  // Any x or z on an output counts as a mismatch, as does an unknown expected value.
  task check;
    reg [4:0] wanted;
    begin
      #SETTLE;
      wanted = expected(1'b0);
      checked = checked + 1;
      if ({cout, sum} !== wanted || ^{cout, sum} === 1'bx || ^wanted === 1'bx) begin
        mismatches = mismatches + 1;
        if (mismatches <= SHOWN)
          $display("mismatch at %0d ns: i0=%b i1=%b track=%b cin=%b gives cout=%b sum=%b, expected cout=%b sum=%b",
                   $time, i0, i1, track, cin, cout, sum, wanted[4], wanted[3:0]);
      end
    end
  endtask
endmodule
`default_nettype wire
