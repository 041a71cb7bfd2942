# one flip-flop a bit, normal row
name = "bs_case_normal"
prefix = "n"
bits = 4
cells = ["bs_dff_x1"]
