* latch_hold: Q drift of bs_latch_x1 while it holds against the opposite D for 0.1 s
xone d_one g q_one vdd 0 bs_latch_x1
xzero d_zero g q_zero vdd 0 bs_latch_x1
vsupply vdd 0 {vdd}
vg g 0 pwl(0 {vdd} 10n {vdd} 11n 0)
vone d_one 0 pwl(0 {vdd} 20n {vdd} 21n 0)
vzero d_zero 0 pwl(0 0 20n 0 21n {vdd})

* Nothing switches after 21 ns, so the steps grow to the 1 ms limit and the run stays short.
* Gear integration, because trapezoidal steps of a nanosecond across the closing edge can throw a
* loop without wiring capacitance into its other state.
.option method=gear
.control
tran 1n 100m 0 1m
meas tran supply find v(vdd) at=99.9m
meas tran high find v(q_one) at=99.9m
meas tran low find v(q_zero) at=99.9m
let from_one = 100 * abs(supply - high) / supply
let from_zero = 100 * abs(low) / supply
let drift = from_one
if from_zero > from_one
  let drift = from_zero
end
echo q_drift_pct = $&drift
.endc
.end
