# a row without a module whose nets name a pin the flip-flop lacks
name = "bs_case_no_pin"
prefix = "p"
bits = 2
cells = ["bs_dff_x1"]

[nets]
"dff.D" = "d[]"
"dff.CLKX" = "clk"
"dff.Q" = "q[]"
