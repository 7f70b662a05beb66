// Binary-to-thermometer decoder of the DAC code, with its retiming register.
`timescale 1ns / 1ps

module idac8_dec (
    input  logic        clk,
    input  logic        rst_n,    // asynchronous assert, synchronous release
    input  logic [7:0]  d,
    output logic [14:0] t,        // t[i] = (d[7:4] > i)
    output logic [3:0]  b         // d[3:0]
);

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // DECODER
  logic [3:0]  msb;
  logic [14:0] thermometer;

  assign msb = d[7:4];

  always_comb
    for (int i = 0; i < 15; i++)
      thermometer[i] = (msb > i);

  // RETIMING REGISTER
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      t <= '0;
      b <= '0;
    end else begin
      t <= thermometer;
      b <= d[3:0];
    end

endmodule
