// bs_inv_x1 functional model
`timescale 1ns/1ps
`celldefine
module bs_inv_x1 (A, Y);
  input A;
  output Y;

  not (Y, A);
endmodule
`endcelldefine
