# a mux2 and flip-flop bit with a tap is 29 sites wide, so it just fits a pitch of 29
name = "bs_case_pitch"
prefix = "p"
bits = 2
cells = ["bs_mux2_x1", "bs_dff_x1"]
bit_pitch_sites = 29
