* idac8 staircase: all 256 codes at 10 MS/s

.include $ROOT/spice/idac8.spice
.include $ROOT/benches/frontend.inc

Vsup vsup 0 {vdd}

* BINARY COUNT
* code n is presented from 250 ns + n*100 ns; bit k toggles every 2^k clocks
Vd0 d0_src 0 pulse(0 {vdd} 350n 0.5n 0.5n 99.5n 200n)
Vd1 d1_src 0 pulse(0 {vdd} 450n 0.5n 0.5n 199.5n 400n)
Vd2 d2_src 0 pulse(0 {vdd} 650n 0.5n 0.5n 399.5n 800n)
Vd3 d3_src 0 pulse(0 {vdd} 1050n 0.5n 0.5n 799.5n 1600n)
Vd4 d4_src 0 pulse(0 {vdd} 1850n 0.5n 0.5n 1599.5n 3200n)
Vd5 d5_src 0 pulse(0 {vdd} 3450n 0.5n 0.5n 3199.5n 6400n)
Vd6 d6_src 0 pulse(0 {vdd} 6650n 0.5n 0.5n 6399.5n 12800n)
Vd7 d7_src 0 pulse(0 {vdd} 13050n 0.5n 0.5n 12799.5n 25600n)

.save i(vrp) i(vrn)
.control
set num_threads=1
* The co-simulated decoder would hold every step at trtol = 1; trtol 7 cut the run by a fifth and moved INL
* and DNL by under 1e-6 LSB at all three corners (README, "Run times").
set xtrtol=7
tran 1n 25950n
set wr_singlescale
set wr_vecnames
wrdata staircase.txt i(vrp) i(vrn)
.endc
.end
