// Test stub in place of the decoder: unknown at power-up; once RST_N falls, t is 0 and b floats.
`timescale 1ns / 1ps

module idac8_dec (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  d,
    output logic [14:0] t,
    output logic [3:0]  b
);

  logic reset_seen = 1'b0;

  always @(negedge rst_n) reset_seen = 1'b1;

  assign t = reset_seen ? '0 : 'x;
  assign b = reset_seen ? 'z : 'x;

endmodule
