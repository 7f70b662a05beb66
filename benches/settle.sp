* idac8 settle: mid-scale steps 00-80-00 and 7F-80-7F

.include $ROOT/spice/idac8.spice
.include $ROOT/benches/frontend.inc

Vsup vsup 0 {vdd}

* CODES
* FF 00 80 00 7F 80 7F, each held three clocks, changing at falling edges from 250 ns
Vd7 d7_src 0 pwl(0n 0 250n 0 250.5n {vdd} 550n {vdd} 550.5n 0 850n 0 850.5n {vdd} 1150n {vdd} 1150.5n 0 1750n 0 1750.5n {vdd} 2050n {vdd} 2050.5n 0)
Vd6 d6_src 0 pwl(0n 0 250n 0 250.5n {vdd} 550n {vdd} 550.5n 0 1450n 0 1450.5n {vdd} 1750n {vdd} 1750.5n 0 2050n 0 2050.5n {vdd})
Vd5 d5_src 0 pwl(0n 0 250n 0 250.5n {vdd} 550n {vdd} 550.5n 0 1450n 0 1450.5n {vdd} 1750n {vdd} 1750.5n 0 2050n 0 2050.5n {vdd})
Vd4 d4_src 0 pwl(0n 0 250n 0 250.5n {vdd} 550n {vdd} 550.5n 0 1450n 0 1450.5n {vdd} 1750n {vdd} 1750.5n 0 2050n 0 2050.5n {vdd})
Vd3 d3_src 0 pwl(0n 0 250n 0 250.5n {vdd} 550n {vdd} 550.5n 0 1450n 0 1450.5n {vdd} 1750n {vdd} 1750.5n 0 2050n 0 2050.5n {vdd})
Vd2 d2_src 0 pwl(0n 0 250n 0 250.5n {vdd} 550n {vdd} 550.5n 0 1450n 0 1450.5n {vdd} 1750n {vdd} 1750.5n 0 2050n 0 2050.5n {vdd})
Vd1 d1_src 0 pwl(0n 0 250n 0 250.5n {vdd} 550n {vdd} 550.5n 0 1450n 0 1450.5n {vdd} 1750n {vdd} 1750.5n 0 2050n 0 2050.5n {vdd})
Vd0 d0_src 0 pwl(0n 0 250n 0 250.5n {vdd} 550n {vdd} 550.5n 0 1450n 0 1450.5n {vdd} 1750n {vdd} 1750.5n 0 2050n 0 2050.5n {vdd})

.save i(vrp) v(clk)
.control
set num_threads=1
tran 0.25n 2455n
set wr_singlescale
set wr_vecnames
wrdata settle.txt i(vrp) v(clk)
.endc
.end
