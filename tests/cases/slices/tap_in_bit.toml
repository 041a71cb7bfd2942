# a tap among the bit's cells, where the tap policy places taps
name = "bs_case_tap"
prefix = "t"
bits = 2
cells = ["bs_tap", "bs_dff_x1"]
