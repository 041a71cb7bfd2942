# rows of different bit counts, so their bits would leave their columns
name = "bs_case_other_pitch"
stack = ["pitch_29.toml", "flipped.toml"]
