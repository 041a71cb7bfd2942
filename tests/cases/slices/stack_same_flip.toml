# two normal rows, which would not share a rail
name = "bs_case_same_flip"
stack = ["normal.toml", "register.toml"]
