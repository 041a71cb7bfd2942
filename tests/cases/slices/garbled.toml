# a description whose cell list is not closed
name = "bs_case_garbled"
prefix = "g"
bits = 2
cells = ["bs_dff_x1"
