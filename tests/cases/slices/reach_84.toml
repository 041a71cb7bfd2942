# four flip-flops a bit with a tap at every bit: at 84 sites the farthest diffusion is 19.82 um from a tie
name = "bs_case_reach"
prefix = "f"
bits = 2
cells = ["bs_dff_x1", "bs_dff_x1", "bs_dff_x1", "bs_dff_x1"]
bit_pitch_sites = 84
tap_every_bits = 1
