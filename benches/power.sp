* idac8 power: average VDDA power at full scale with the 10 MHz clock

.include $ROOT/spice/idac8.spice
.include $ROOT/benches/frontend.inc

Vsup vsup 0 {vdd}

* FULL SCALE
.include $ROOT/benches/fullscale.inc

.save i(vsup) v(vsup)
.control
set num_threads=1
tran 1n 1.5u
* loads included: they hang on the same supply
let psup = -v(vsup) * i(vsup)
meas tran pavg avg psup from=0.5u to=1.5u
let p_mw = pavg * 1e3
echo "p_mw = $&p_mw"
.endc
.end
