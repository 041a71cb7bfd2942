# Test case: the file as it stood at c36574e, at the latch's widths, before make sizing chose a point.
# bs_dff_x1 master loop widths in um. These are the latch's widths, a starting point until the
# sizing study (make sizing) picks a point.
status = "starting point"

# forward inverter of the master loop
[forward]
MNF = 0.64
MPF = 0.84

# clocked feedback inverter of the master loop
[feedback]
MNB1 = 0.64
MNB2 = 0.64
MPB1 = 0.84
MPB2 = 0.84

# devices whose diffusion hangs on MX and MF: the input gate and the slave's input gate
[load]
MNT = 0.64
MPT = 0.84
MNS = 0.64
MPS = 0.84

# the slave loop behind the slave's input gate
[slave]
MNSF = 0.64
MPSF = 0.84
MNSB1 = 0.64
MNSB2 = 0.64
MPSB1 = 0.84
MPSB2 = 0.84
