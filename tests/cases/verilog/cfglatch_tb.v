// Testbench that writes, holds and disturbs the configuration latch model and samples Q around two edges.
`timescale 1ns / 1ps
`default_nettype none
module cfglatch_tb;
  reg d, gate;
  wire q, q_n;

  umtess__cfglatch_1 u_latch (.D(d), .GATE(gate), .Q(q), .Q_N(q_n));

  initial begin
    // NEVER WRITTEN
    d = 0; gate = 0;
    #1 show("start");
    d = 1;
    #1 show("unwritten");

    // TRANSPARENT
    gate = 1;
    #1 show("open_1");
    d = 0;
    #1 show("open_0");
    d = 1'bz;
    #1 show("open_z");
    d = 0;

    // HOLDING
    #1 gate = 0;
    #1 show("closed_0");
    d = 1;
    #1 show("held_0");
    gate = 1;
    #1 gate = 0;
    #1 d = 0;
    #1 show("held_1");
    d = 1;
    #1 d = 0;
    #1 show("held_1_again");

    // GATE AT X OR Z
    d = 1;
    gate = 1'bx;
    #1 show("x_same");
    d = 0;
    #1 show("x_differs");
    gate = 1;
    #1 show("rewritten");
    gate = 0;
    #1 d = 1;
    gate = 1'bz;
    #1 show("z_differs");

    // DELAYS
    gate = 1;
    d = 0;
    #1 gate = 0;
    #1 d = 1;
    #1 gate = 1;
    #0.3 sample("gate_0.3");
    #0.2 sample("gate_0.5");
    #1 d = 0;
    #0.2 sample("d_0.2");
    #0.1 sample("d_0.3");
    #1 $finish;
  end

  task show(input [8*16-1:0] name);
    $display("state %0s D=%b GATE=%b Q=%b Q_N=%b", name, d, gate, q, q_n);
  endtask

  task sample(input [8*16-1:0] name);
    $display("edge %0s Q=%b", name, q);
  endtask
endmodule
`default_nettype wire
