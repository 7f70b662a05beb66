* ripple_sweep: full-scale current under 100 mV of sine on VDDA at {fripple}, then the clock alone (make ripple_sweep)
* The ripple bench at any frequency. The sine runs from 0 to the end of the window and stops there at a zero
* crossing; the window is the whole periods that span at least 3 us, from the first period to end after 1 us.
* The last microsecond is the static code with only the clock moving. Window arithmetic as post_ripple_sweep.py.

.include $ROOT/spice/idac8.spice
.include $ROOT/benches/frontend.inc

.param fripple=1e6
.param window_start={ceil(1e-6 * fripple - 1e-9) / fripple}
.param window_stop={window_start + ceil(3e-6 * fripple - 1e-9) / fripple}
.param tmax={min(1n, 0.01 / fripple)}
.tran {tmax} {window_stop + 1u}

* RIPPLE
Bsup vsup 0 V = {vdd} + 0.1 * sin(2 * pi * {fripple} * time) * (1 - u(time - {window_stop}))

* FULL SCALE
.include $ROOT/benches/fullscale.inc

.save i(vrp) i(vip) v(vsup) v(xdut.xarray.c18) v(xdut.vbc) v(xdut.xarray.unit_drain18)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata ripple.txt i(vrp) i(vip) v(vsup) v(xdut.xarray.c18) v(xdut.vbc) v(xdut.xarray.unit_drain18)
.endc
.end
