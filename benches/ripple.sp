* idac8 ripple: full-scale current under 100 mV, 1 MHz sine on VDDA, then the clock alone

.include $ROOT/spice/idac8.spice
.include $ROOT/benches/frontend.inc

* RIPPLE
* 100 mV amplitude on the corner's supply for four whole periods, clock running; the sine stops at 4 us
* at a zero crossing, and the last microsecond is the static code with only the clock moving.
Bsup vsup 0 V = {vdd} + 0.1 * sin(2 * pi * 1e6 * time) * (1 - u(time - 4e-6))

* FULL SCALE
.include $ROOT/benches/fullscale.inc

.save i(vrp) i(vip) v(vsup) v(xdut.xarray.c18) v(xdut.vbc) v(xdut.xarray.unit_drain18)
.control
set num_threads=1
tran 1n 5u
set wr_singlescale
set wr_vecnames
wrdata ripple.txt i(vrp) i(vip) v(vsup) v(xdut.xarray.c18) v(xdut.vbc) v(xdut.xarray.unit_drain18)
.endc
.end
