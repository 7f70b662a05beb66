* idac8 ripple10: full-scale current under 100 mV, 10 MHz sine on VDDA, then the clock alone

.include $ROOT/spice/idac8.spice
.include $ROOT/benches/frontend.inc

* RIPPLE
* 100 mV amplitude on the corner's supply, clock running; the sine stops at 1.5 us at a zero crossing,
* and the last microsecond is the static code with only the clock moving.
Bsup vsup 0 V = {vdd} + 0.1 * sin(2 * pi * 1e7 * time) * (1 - u(time - 1.5e-6))

* FULL SCALE
.include $ROOT/benches/fullscale.inc

.save i(vrp) i(vip) v(vsup) v(xdut.xarray.c18) v(xdut.vbc) v(xdut.xarray.unit_drain18)
.control
set num_threads=1
tran 0.5n 2.5u
set wr_singlescale
set wr_vecnames
wrdata ripple.txt i(vrp) i(vip) v(vsup) v(xdut.xarray.c18) v(xdut.vbc) v(xdut.xarray.unit_drain18)
.endc
.end
