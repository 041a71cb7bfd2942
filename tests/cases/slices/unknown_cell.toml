# the second cell of the bit has no recipe
name = "bs_case_unknown"
prefix = "u"
bits = 2
cells = ["bs_mux2_x1", "bs_dff_x9"]
