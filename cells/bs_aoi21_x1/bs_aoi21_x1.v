// bs_aoi21_x1 functional model
`timescale 1ns/1ps
`celldefine
module bs_aoi21_x1 (A1, A2, B1, Y);
  input A1, A2, B1;
  output Y;
  wire both;

  and (both, A1, A2);
  nor (Y, both, B1);
endmodule
`endcelldefine
