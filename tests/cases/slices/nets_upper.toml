# the second stage of the two bits, flipped
name = "bs_case_nets_upper"
prefix = "u"
bits = 2
cells = ["bs_dff_x1"]
flipped = true

[nets]
"dff.D" = "r[]"
"dff.CLK" = "clk"
"dff.Q" = "q[]"
