* idac8 startup: full-scale current after a 0 to VDD supply ramp of 1 us

.include $ROOT/spice/idac8.spice
.include $ROOT/benches/frontend.inc

* SUPPLY RAMP
Vsup vsup 0 pwl(0 0 1u {vdd})

* FULL SCALE
* inputs follow the supply, as a core on the same rail drives them
Vd7 d7_src 0 pwl(0 0 1u {vdd})
Vd6 d6_src 0 pwl(0 0 1u {vdd})
Vd5 d5_src 0 pwl(0 0 1u {vdd})
Vd4 d4_src 0 pwl(0 0 1u {vdd})
Vd3 d3_src 0 pwl(0 0 1u {vdd})
Vd2 d2_src 0 pwl(0 0 1u {vdd})
Vd1 d1_src 0 pwl(0 0 1u {vdd})
Vd0 d0_src 0 pwl(0 0 1u {vdd})

.save i(vrp)
.control
set num_threads=1
* The co-simulated decoder would hold every step at trtol = 1; at trtol 7 the start-up time and peak moved by under a
* tenth of the row's margin at all three corners (README, "Run times").
set xtrtol=7
tran 1n 15u
set wr_singlescale
set wr_vecnames
wrdata startup.txt i(vrp)
.endc
.end
