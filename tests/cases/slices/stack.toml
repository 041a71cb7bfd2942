# a normal row under a flipped one
name = "bs_case_stack"
stack = ["normal.toml", "flipped.toml"]
