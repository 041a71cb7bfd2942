# a stack that names a single row
name = "bs_case_one_row"
stack = ["normal.toml"]
