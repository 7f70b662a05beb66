// Test stub in place of the decoder: a correct decoder that ends the simulation after 1 us.
`timescale 1ns / 1ps

module idac8_dec (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  d,
    output logic [14:0] t,
    output logic [3:0]  b
);

  logic [1:0] reset_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  always_ff @(posedge clk or negedge reset_sync[1])
    if (!reset_sync[1]) {t, b} <= '0;
    else                {t, b} <= {15'((16'd1 << d[7:4]) - 16'd1), d[3:0]};

  initial #1000 $finish;

endmodule
