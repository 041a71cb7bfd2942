# one flip-flop in one bit between two taps, flipped
name = "bs_case_narrow"
prefix = "n"
bits = 1
cells = ["bs_dff_x1"]
bit_pitch_sites = 40
tap_every_bits = 1
flipped = true
