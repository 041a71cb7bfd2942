# the two rows as one module, m and r inside it
name = "bs_case_nets"
stack = ["nets_lower.toml", "nets_upper.toml"]
module = "case_slices"
wires = ["m", "r"]
