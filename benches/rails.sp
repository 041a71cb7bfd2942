* rails: current between the rails of the cells with no logic
xtap vdd_tap vss bs_tap
xfill vdd_fill vss bs_fill_x1
vtap vdd_tap 0 {vdd}
vfill vdd_fill 0 {vdd}
vss vss 0 0
.control
op
let tap_pa = abs(i(vtap)) * 1e12
let fill_pa = abs(i(vfill)) * 1e12
echo tap_current_pa = $&tap_pa
echo fill_current_pa = $&fill_pa
.endc
.end
