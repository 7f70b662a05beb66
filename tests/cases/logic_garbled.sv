// Test stub in place of the decoder: a file that does not compile.
`timescale 1ns / 1ps

module idac8_dec (
    input  logic        clk,
    output logic [14:0] t
  assign t = ;
endmodule
