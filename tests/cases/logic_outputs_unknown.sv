// Test stub in place of the decoder: every output is unknown at all times.
`timescale 1ns / 1ps

module idac8_dec (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  d,
    output logic [14:0] t,
    output logic [3:0]  b
);

  assign t = 'x;
  assign b = 'x;

endmodule
