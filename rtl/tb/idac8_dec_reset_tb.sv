// Reset test of the decoder: no output bit may stay unknown once RST_N has been asserted.
`timescale 1ns / 1ps

module idac8_dec_reset_tb;

  localparam real PERIOD = 100.0;
  localparam real WATCHDOG = 1.0e5;      // ns; the sequence ends near 2 us
  localparam real SETTLE = 10.0;         // ns; a netlist with unit cell delays settles within it

  logic        clk = 1'b0;
  logic        clk_run = 1'b1;
  logic        rst_n = 1'bx;
  logic [7:0]  d = 8'hxx;
  logic [14:0] t;
  logic [3:0]  b;

  idac8_dec dut (.clk(clk), .rst_n(rst_n), .d(d), .t(t), .b(b));

  // CLOCK
  // The clock can be forced unknown for a while in reset; it restarts low.
  always #(PERIOD / 2) clk = clk_run ? (clk === 1'b1 ? 1'b0 : 1'b1) : 1'bx;

  // CHECKS
  int x_outputs = 0;
  int checks = 0;

  task automatic check(input string where);
    logic [18:0] word;
    int unknown;
    word = {t, b};
    unknown = 0;
    for (int i = 0; i < 19; i++)
      if (word[i] !== 1'b0 && word[i] !== 1'b1) unknown++;
    checks++;
    if (unknown > 0) begin
      x_outputs += unknown;
      $display("unknown at %0.1f ns (%s): t = %015b b = %04b", $realtime, where, t, b);
    end
  endtask

  // Known-valued outputs during reset, and after release, on both sides of each edge.
  logic watching = 1'b0;
  always @(posedge clk or negedge clk)
    if (watching) begin
      #(SETTLE) check("after edge");
      #(PERIOD / 2 - SETTLE - 1.0) check("before edge");
    end

  // D stays unknown until reset, toggles between unknown and random codes in reset, and is known from the
  // release on.
  logic       d_toggle = 1'b0;
  logic       d_known = 1'b0;
  logic [7:0] lfsr = 8'h5B;

  always @(negedge clk or negedge clk_run) begin
    lfsr = {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
    d = (d_known || (d_toggle && lfsr[0])) ? lfsr : 8'hxx;
  end

  initial begin
    // Power-up: every register unknown, RST_N and D unknown, the clock running.
    repeat (3) @(posedge clk);
    if ({t, b} !== 19'bx)
      $fatal(1, "logic_reset: outputs at power-up are %015b %04b, not all unknown", t, b);

    // Assert between edges, in the high phase.
    #31.3 rst_n = 1'b0;
    watching = 1'b1;
    #(SETTLE) check("reset asserted");
    d_toggle = 1'b1;

    repeat (3) @(posedge clk);

    // Clock unknown in reset, then running again.
    #20.0 clk_run = 1'b0;
    #250.0 check("clock unknown");
    clk_run = 1'b1;
    repeat (3) @(posedge clk);

    // Release in the low phase with known codes, then at least six loads.
    d_known = 1'b1;
    @(negedge clk);
    #13.1 rst_n = 1'b1;
    #(SETTLE) check("reset released");
    repeat (9) @(posedge clk);
    #(PERIOD / 2);

    $display("checks = %0d", checks);
    $display("x_outputs = %0d", x_outputs);
    $display("logic_reset: done at %0.1f ns", $realtime);
    $finish;
  end

  initial begin
    #(WATCHDOG);
    $fatal(1, "logic_reset: sequence did not end by %0.0f ns", WATCHDOG);
  end

endmodule
