// Decoder wrapped with one input and one output vector for ngspice d_cosim.
`timescale 1ns / 1ps

module idac8_dec_cosim (
    input  wire [9:0]  pins,    // {clk, rst_n, d[7:0]}
    output wire [18:0] code     // {t[14:0], b[3:0]}: bit n drives C[n]
);

  idac8_dec decoder (
      .clk   (pins[9]),
      .rst_n (pins[8]),
      .d     (pins[7:0]),
      .t     (code[18:4]),
      .b     (code[3:0])
  );

endmodule
