# a register slice of four bits at the template's pitch and tap policy
name = "bs_case_register"
prefix = "r"
bits = 4
cells = ["bs_mux2_x1", "bs_dff_x1"]
