# two flip-flops in one bit between two taps
name = "bs_case_wide"
prefix = "w"
bits = 1
cells = ["bs_dff_x1", "bs_dff_x1"]
bit_pitch_sites = 40
tap_every_bits = 1
