// Testbench that writes, holds and disturbs the configuration cell model and samples Q around two edges.
`timescale 1ns / 1ps
`default_nettype none
module cfgsram_tb;
  reg d, d_n, gate;
  wire q, q_n;

  umtess__cfgsram_1 u_sram (.D(d), .D_N(d_n), .GATE(gate), .Q(q), .Q_N(q_n));

  initial begin
    // NEVER WRITTEN
    d = 1; d_n = 0; gate = 0;
    #1 show("unwritten");

    // WRITES
    gate = 1;
    #1 show("write_1");
    d = 0; d_n = 1;
    #1 show("write_0");
    d_n = 0;
    #1 show("equal_0");
    d = 1; d_n = 0;
    #1 show("rewrite_1");
    d_n = 1;
    #1 show("equal_1");
    d = 0;
    #1 show("rewrite_0");
    d_n = 1'bz;
    #1 show("open_n");
    d_n = 1; d = 1'bx;
    #1 show("unknown");

    // HOLDING
    d = 1; d_n = 0;
    #1 gate = 0;
    #1 show("closed_1");
    d = 0; d_n = 1;
    #1 show("held_1");
    d_n = 0;
    #1 show("held_1_equal_0");
    d = 1; d_n = 1;
    #1 show("held_1_equal_1");
    d = 0; d_n = 1;
    gate = 1;
    #1 gate = 0;
    #1 d = 1; d_n = 0;
    #1 show("held_0");
    d = 0; d_n = 0;
    #1 show("held_0_equal");

    // GATE AT X OR Z
    d = 0; d_n = 1;
    gate = 1'bx;
    #1 show("x_same");
    d = 1; d_n = 0;
    #1 show("x_differs");
    gate = 1;
    #1 show("rewritten");
    gate = 0;
    #1 d = 0; d_n = 1;
    gate = 1'bz;
    #1 show("z_differs");

    // DELAYS
    gate = 1;
    d = 0; d_n = 1;
    #1 gate = 0;
    #1 d = 1; d_n = 0;
    #1 gate = 1;
    #0.3 sample("gate_0.3");
    #0.2 sample("gate_0.5");
    #1 d = 0; d_n = 1;
    #0.2 sample("d_0.2");
    #0.1 sample("d_0.3");
    #1 $finish;
  end

  task show(input [8*16-1:0] name);
    $display("state %0s D=%b D_N=%b GATE=%b Q=%b Q_N=%b", name, d, d_n, gate, q, q_n);
  endtask

  task sample(input [8*16-1:0] name);
    $display("edge %0s Q=%b", name, q);
  endtask
endmodule
`default_nettype wire
