# the upper row's description does not exist
name = "bs_case_missing_row"
stack = ["normal.toml", "upper.toml"]
