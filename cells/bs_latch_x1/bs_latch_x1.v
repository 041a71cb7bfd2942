// bs_latch_x1 functional model: Q follows D while G = 1 and holds while G = 0
`timescale 1ns/1ps
`celldefine
module bs_latch_x1 (D, G, Q);
  input D, G;
  output Q;
  reg state;

  always @(D or G)
    if (G)
      state = D;

  buf (Q, state);
endmodule
`endcelldefine
