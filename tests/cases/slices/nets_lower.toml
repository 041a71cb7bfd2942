# two register bits: a mux2 that loads d or holds r, and its flip-flop
name = "bs_case_nets_lower"
prefix = "l"
bits = 2
cells = ["bs_mux2_x1", "bs_dff_x1"]

[nets]
"mux2.A0" = "r[]"
"mux2.A1" = "d[]"
"mux2.S" = "load"
"mux2.X" = "m[]"
"dff.D" = "m[]"
"dff.CLK" = "clk"
"dff.Q" = "r[]"
