# four flip-flops a bit with a tap at every bit: at 85 sites the farthest diffusion is 20.06 um from a tie
name = "bs_case_reach"
prefix = "f"
bits = 2
cells = ["bs_dff_x1", "bs_dff_x1", "bs_dff_x1", "bs_dff_x1"]
bit_pitch_sites = 85
tap_every_bits = 1
