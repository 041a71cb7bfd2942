# Test case: the file as it stood at c36574e, at the latch's widths, before make sizing chose a point.
# bs_dff_x1 layout recipe

[cell]
name = "bs_dff_x1"
sites = 18

# clock buffer
[[device]]
name = "MNCN"
model = "sg13_lv_nmos"
w = 0.64
l = 0.13
gate = "CLK"
source = "VSS"
drain = "CN"

[[device]]
name = "MPCN"
model = "sg13_lv_pmos"
w = 0.84
l = 0.13
gate = "CLK"
source = "VDD"
drain = "CN"

[[device]]
name = "MNCP"
model = "sg13_lv_nmos"
w = 0.64
l = 0.13
gate = "CN"
source = "VSS"
drain = "CP"

[[device]]
name = "MPCP"
model = "sg13_lv_pmos"
w = 0.84
l = 0.13
gate = "CN"
source = "VDD"
drain = "CP"

# master
[[device]]
name = "MNT"
model = "sg13_lv_nmos"
w = 0.64
l = 0.13
gate = "CN"
source = "D"
drain = "MX"

[[device]]
name = "MPT"
model = "sg13_lv_pmos"
w = 0.84
l = 0.13
gate = "CP"
source = "D"
drain = "MX"

[[device]]
name = "MNB1"
model = "sg13_lv_nmos"
w = 0.64
l = 0.13
gate = "CP"
source = "MX"
drain = "MNY"

[[device]]
name = "MNB2"
model = "sg13_lv_nmos"
w = 0.64
l = 0.13
gate = "MF"
source = "VSS"
drain = "MNY"

[[device]]
name = "MPB1"
model = "sg13_lv_pmos"
w = 0.84
l = 0.13
gate = "CN"
source = "MX"
drain = "MPX"

[[device]]
name = "MPB2"
model = "sg13_lv_pmos"
w = 0.84
l = 0.13
gate = "MF"
source = "VDD"
drain = "MPX"

[[device]]
name = "MNF"
model = "sg13_lv_nmos"
w = 0.64
l = 0.13
gate = "MX"
source = "VSS"
drain = "MF"

[[device]]
name = "MPF"
model = "sg13_lv_pmos"
w = 0.84
l = 0.13
gate = "MX"
source = "VDD"
drain = "MF"

# slave
[[device]]
name = "MNS"
model = "sg13_lv_nmos"
w = 0.64
l = 0.13
gate = "CP"
source = "MF"
drain = "SX"

[[device]]
name = "MPS"
model = "sg13_lv_pmos"
w = 0.84
l = 0.13
gate = "CN"
source = "MF"
drain = "SX"

[[device]]
name = "MNSB1"
model = "sg13_lv_nmos"
w = 0.64
l = 0.13
gate = "CN"
source = "SX"
drain = "SNY"

[[device]]
name = "MNSB2"
model = "sg13_lv_nmos"
w = 0.64
l = 0.13
gate = "SF"
source = "VSS"
drain = "SNY"

[[device]]
name = "MPSB1"
model = "sg13_lv_pmos"
w = 0.84
l = 0.13
gate = "CP"
source = "SX"
drain = "SPX"

[[device]]
name = "MPSB2"
model = "sg13_lv_pmos"
w = 0.84
l = 0.13
gate = "SF"
source = "VDD"
drain = "SPX"

[[device]]
name = "MNSF"
model = "sg13_lv_nmos"
w = 0.64
l = 0.13
gate = "SX"
source = "VSS"
drain = "SF"

[[device]]
name = "MPSF"
model = "sg13_lv_pmos"
w = 0.84
l = 0.13
gate = "SX"
source = "VDD"
drain = "SF"

# output
[[device]]
name = "MNO"
model = "sg13_lv_nmos"
w = 0.74
l = 0.13
gate = "SX"
source = "VSS"
drain = "Q"

[[device]]
name = "MPO"
model = "sg13_lv_pmos"
w = 1.12
l = 0.13
gate = "SX"
source = "VDD"
drain = "Q"

# Columns 7, 9, 15 and 17 carry split gates. CN runs in GatPoly across each pair and keeps one
# contact a pair, in column 7 and column 17, where the CN jumper lands. The master and slave
# share MF in column 14, so the slave's input gate adds no diffusion of its own to the master.
[rows]
nmos = "CN MNCN VSS MNCP CP | D MNT MX MNB1 ~MNY MNB2 VSS MNF MF MNS SX MNSB1 ~SNY MNSB2 VSS MNSF SF | VSS MNO Q"
pmos = "CN MPCN VDD MPCP CP | D MPT MX MPB1 ~MPX MPB2 VDD MPF MF MPS SX MPSB1 ~SPX MPSB2 VDD MPSF SF | VDD MPO Q"

# clock buffer
[[wire]]
net = "CN"
layer = "Metal1"
track = 4
columns = [0, 3]

# Local clocks. The CN and CP jumpers run on tracks 3 and 7, clear of the channel, to keep them
# off the MX jumper on track 5.
[[wire]]
net = "CN"
layer = "Metal2"
track = 3
columns = [0, 7, 17]

[[wire]]
net = "CN"
layer = "GatPoly"
track = 5
columns = [7, 9]
contacts = [7]

[[wire]]
net = "CN"
layer = "GatPoly"
track = 5
columns = [15, 17]
contacts = [17]

[[wire]]
net = "CP"
layer = "Metal2"
track = 7
columns = [4, 7, 9, 15, 17]

# master loop
[[wire]]
net = "MX"
layer = "Metal2"
track = 5
columns = [8, 13]

[[wire]]
net = "MF"
layer = "Metal1"
track = 4
columns = [11, 14]

# slave loop and output
[[wire]]
net = "SX"
layer = "Metal2"
track = 5
columns = [16, 21]

[[wire]]
net = "SX"
layer = "GatPoly"
track = 5
columns = [21, 25]
contacts = [21]

[[wire]]
net = "SF"
layer = "Metal1"
track = 4
columns = [19, 22]

# No jumper crosses the Metal2 track of Q, nor those of CLK and D above their pads, so each pin's
# Metal2 track is free from its pad up to the VDD rail.
[[pin]]
name = "CLK"
direction = "input"
track = 6
metal2 = 1

[[pin]]
name = "D"
direction = "input"
track = 8
metal2 = 4

[[pin]]
name = "Q"
direction = "output"
track = 5
metal2 = 17
