// Self-checking testbench of the decoder and its retiming register against a reference model of its own.
`timescale 1ns / 1ps

module idac8_dec_tb #(
    parameter real SETTLE = 0.5          // ns after a reset edge; 10 for a netlist with unit cell delays
);

  localparam real PERIOD = 100.0;        // 10 MHz, as in use
  localparam real WATCHDOG = 1.0e6;      // ns; the sequence ends near 250 us

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  d = 8'h00;
  logic [14:0] t;
  logic [3:0]  b;

  idac8_dec dut (.clk(clk), .rst_n(rst_n), .d(d), .t(t), .b(b));

  always #(PERIOD / 2) clk = ~clk;

  // REFERENCE MODEL
  // The thermometer word is a mask of n ones from the bottom, the binary cells take the low nibble.
  function automatic logic [18:0] decoded(input logic [7:0] code);
    logic [15:0] mask;
    mask = (16'd1 << (code / 16)) - 16'd1;
    return {mask[14:0], 4'(code % 16)};
  endfunction

  // Release takes two rising edges through the synchroniser; the register loads from the third on.
  int          edges_released = 0;
  logic [18:0] expected = '0;
  logic        loaded = 1'b0;

  always @(negedge rst_n) begin
    edges_released = 0;
    expected = '0;
    loaded = 1'b0;
  end

  always @(posedge clk)
    if (rst_n === 1'b1) begin
      if (edges_released < 3) edges_released++;
      loaded = (edges_released >= 3);
      expected = loaded ? decoded(d) : '0;
    end

  // CHECKS
  int mismatches = 0;
  int vectors = 0;
  int checks = 0;

  task automatic check(input string where, input logic count_vector);
    checks++;
    if (count_vector && loaded) vectors++;
    if ({t, b} !== expected) begin
      mismatches++;
      if (mismatches <= 20)
        $display("mismatch at %0.1f ns (%s): d = %02h, t = %015b b = %04b, expected t = %015b b = %04b",
                 $realtime, where, d, t, b, expected[18:4], expected[3:0]);
    end
  endtask

  // Where the drivers' master latches capture (just before D moves), and just before the next edge.
  always @(posedge clk) begin
    #(PERIOD / 2 - 1.0) check("capture", 1'b1);
    #(PERIOD / 2) check("before edge", 1'b0);
  end

  // STIMULUS
  task automatic send(input logic [7:0] code);
    @(negedge clk) d = code;
  endtask

  task automatic send_all_up;
    for (int code = 0; code < 256; code++) send(8'(code));
  endtask

  task automatic send_all_down;
    for (int code = 255; code >= 0; code--) send(8'(code));
  endtask

  // Both ways across every thermometer boundary, then each boundary from far away.
  task automatic send_boundaries;
    for (int k = 1; k < 16; k++) begin
      send(8'(k * 16 - 1));
      send(8'(k * 16));
      send(8'(k * 16 - 1));
    end
    for (int k = 1; k < 16; k++) begin
      send(8'h00);
      send(8'(k * 16));
      send(8'hFF);
      send(8'(k * 16 - 1));
      send(8'h00);
    end
  endtask

  task automatic send_far_jumps;
    logic [7:0] pairs[10] = '{8'h00, 8'hFF, 8'h0F, 8'hF0, 8'h7F, 8'h80, 8'h01, 8'hFE, 8'h10, 8'hEF};
    for (int i = 0; i < 10; i += 2) begin
      send(pairs[i]);
      send(pairs[i + 1]);
      send(pairs[i]);
    end
  endtask

  logic [15:0] lfsr = 16'hACE1;

  task automatic send_random(input int count);
    repeat (count) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      send(lfsr[7:0]);
    end
  endtask

  // Reset asserted and released between clock edges while D keeps moving: both times count from one rising
  // edge, the release whole periods after the assertion's edge.
  task automatic reset_pulse(input real assert_after, input int periods, input real release_after);
    @(posedge clk);
    #(assert_after) rst_n = 1'b0;
    #(SETTLE) check("reset asserted", 1'b0);
    #(periods * PERIOD + release_after - assert_after - SETTLE) rst_n = 1'b1;
    #(SETTLE) check("reset released", 1'b0);
  endtask

  initial begin
    if (decoded(8'h00) !== 19'h0 || decoded(8'hFF) !== {15'h7FFF, 4'hF} || decoded(8'h1A) !== {15'h0001, 4'hA}
        || decoded(8'h80) !== {15'h00FF, 4'h0} || decoded(8'h7F) !== {15'h007F, 4'hF})
      $fatal(1, "reference model fails its known answers");

    // Power-up in reset, released in the low phase.
    d = 8'hA5;
    repeat (3) @(posedge clk);
    #63.7 rst_n = 1'b1;

    send_all_up;
    send_all_down;
    send_boundaries;
    send_far_jumps;

    // Mid-stream resets: in the high phase for three periods, within one low phase, and across an edge.
    fork
      send_random(40);
      begin
        repeat (5) @(posedge clk);
        reset_pulse(23.7, 3, 61.9);
        repeat (6) @(posedge clk);
        reset_pulse(55.3, 0, 80.1);
        repeat (6) @(posedge clk);
        reset_pulse(88.8, 1, 12.4);
      end
    join

    send_random(512);
    send_all_up;
    repeat (2) @(posedge clk);
    #(PERIOD / 2);

    $display("checks = %0d", checks);
    $display("mismatches = %0d", mismatches);
    $display("vectors = %0d", vectors);
    $display("logic_tb: done at %0.1f ns", $realtime);
    $finish;
  end

  initial begin
    #(WATCHDOG);
    $fatal(1, "logic_tb: sequence did not end by %0.0f ns", WATCHDOG);
  end

endmodule
