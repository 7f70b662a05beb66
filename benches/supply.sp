* idac8 supply: full-scale current over VDDA 1.62 to 1.98 V

.include $ROOT/spice/idac8.spice
.include $ROOT/benches/frontend.inc

* SUPPLY STEPS
* 2 us at each level; 100 ns ramps keep the steps from kicking the bias filter
Vsup vsup 0 pwl(0 1.62 2u 1.62 2.1u 1.71 4u 1.71 4.1u 1.80 6u 1.80 6.1u 1.89 8u 1.89 8.1u 1.98 10u 1.98)

* FULL SCALE
.include $ROOT/benches/fullscale.inc

.save i(vrp)
.control
set num_threads=1
* The co-simulated decoder would hold every step at trtol = 1; at trtol 7 the supply shift moved by under a
* tenth of the row's margin at all three corners (README, "Run times").
set xtrtol=7
tran 1n 10u
meas tran i162 avg i(vrp) from=1.5u to=2u
meas tran i171 avg i(vrp) from=3.5u to=4u
meas tran i180 avg i(vrp) from=5.5u to=6u
meas tran i189 avg i(vrp) from=7.5u to=8u
meas tran i198 avg i(vrp) from=9.5u to=10u
let levels = vector(5)
let levels[0] = i162
let levels[1] = i171
let levels[2] = i180
let levels[3] = i189
let levels[4] = i198
let lsb = mean(levels) / 255
let shift = (vecmax(levels) - vecmin(levels)) / lsb
let slope = (i198 - i162) / lsb
echo "ifs_shift_lsb = $&shift"
echo "ifs_slope_lsb = $&slope"
.endc
.end
