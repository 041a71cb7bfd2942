# one flip-flop a bit, flipped row
name = "bs_case_flipped"
prefix = "f"
bits = 4
cells = ["bs_dff_x1"]
flipped = true
