* idac8 ripple10: full-scale current under 100 mV, 10 MHz sine on VDDA

.include $ROOT/spice/idac8.spice
.include $ROOT/benches/frontend.inc

* RIPPLE
* 100 mV amplitude on the corner's supply, clock running
Vsup vsup 0 sin({vdd} 0.1 10MEG)

* FULL SCALE
.include $ROOT/benches/fullscale.inc

.save i(vrp) i(vip) v(vsup)
.control
set num_threads=1
tran 0.5n 1.5u
set wr_singlescale
set wr_vecnames
wrdata ripple.txt i(vrp) i(vip) v(vsup)
.endc
.end
