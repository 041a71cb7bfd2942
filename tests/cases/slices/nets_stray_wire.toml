# the two rows of nets_stack.toml, with a wire that no row drives or reads
name = "bs_case_nets"
stack = ["nets_lower.toml", "nets_upper.toml"]
module = "case_slices"
wires = ["m", "r", "stray"]
