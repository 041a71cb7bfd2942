// bs_fill_x1 functional model: no logic
`timescale 1ns/1ps
`celldefine
module bs_fill_x1 ();
endmodule
`endcelldefine
