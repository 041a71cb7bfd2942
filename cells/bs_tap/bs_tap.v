// bs_tap functional model: no logic
`timescale 1ns/1ps
`celldefine
module bs_tap ();
endmodule
`endcelldefine
