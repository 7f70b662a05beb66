* idac8 powerdown: code 0xFF loaded after a 1 us supply ramp, the clock then held low; PD high from 9 us
* to 21 us; from 14.1 to 14.7 us, inside power-down, the clock runs at 10 MHz and writes code 0x3C; the run
* ends 9 us after PD falls. Figures come from post_powerdown.py: the VDDA pin current in standby with the
* clock stopped and with it running, the time to turn the output off, the wake-up time and peak, and the
* code that the wake-up applies.

.include $ROOT/spice/idac8.spice

* SUPPLY, 0 TO VDD IN 1 US, THROUGH THE BOARD'S 0.1 OHM
* Vmeter reads the current into the VDDA pin alone; the loads return to the board supply.
Vsup vsup 0 pwl(0 0 1u {vdd})
Rsup vsup vdda_pin 0.1
Vmeter vdda_pin vdda 0

* REFERENCE
Vref vref_src 0 {vref}
Rref vref_src vref 1k

* CLOCK: TWELVE PERIODS, THEN HELD LOW; SIX MORE IN POWER-DOWN
* The register loads 0xFF at 400 ns; the last falling edges, with VDDA up, settle the drivers' latches.
* The second source, in series, runs the clock from 14.1 to 14.7 us while PD is high.
Vclk_pd clk_src clk_pd pulse(0 {vdd} 14.1u 0.5n 0.5n 49.5n 100n 6)
Vclk clk_pd 0 pwl(0 0 100n 0 100.5n {vdd} 150n {vdd} 150.5n 0 200n 0 200.5n {vdd} 250n {vdd} 250.5n 0 300n 0
+ 300.5n {vdd} 350n {vdd} 350.5n 0 400n 0 400.5n {vdd} 450n {vdd} 450.5n 0 500n 0 500.5n {vdd} 550n {vdd}
+ 550.5n 0 600n 0 600.5n {vdd} 650n {vdd} 650.5n 0 700n 0 700.5n {vdd} 750n {vdd} 750.5n 0 800n 0 800.5n {vdd}
+ 850n {vdd} 850.5n 0 900n 0 900.5n {vdd} 950n {vdd} 950.5n 0 1000n 0 1000.5n {vdd} 1050n {vdd} 1050.5n 0
+ 1100n 0 1100.5n {vdd} 1150n {vdd} 1150.5n 0 1200n 0 1200.5n {vdd} 1250n {vdd} 1250.5n 0)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 120n 0 120.5n {vdd})
Rrst rst_src rst_n 50

* POWER-DOWN
Vpd pd_src 0 pwl(0 0 9u 0 9.0005u {vdd} 21u {vdd} 21.0005u 0)
Rpd pd_src pd 50

* FULL SCALE, THEN 0x3C WRITTEN IN POWER-DOWN
* inputs follow the supply, as a core on the same rail drives them; D7, D6, D1 and D0 fall at 14 us, with
* the clock low, so the first rising edge in power-down loads 0x3C
Vd7 d7_src 0 pwl(0 0 1u {vdd} 14u {vdd} 14.0005u 0)
Vd6 d6_src 0 pwl(0 0 1u {vdd} 14u {vdd} 14.0005u 0)
Vd5 d5_src 0 pwl(0 0 1u {vdd})
Vd4 d4_src 0 pwl(0 0 1u {vdd})
Vd3 d3_src 0 pwl(0 0 1u {vdd})
Vd2 d2_src 0 pwl(0 0 1u {vdd})
Vd1 d1_src 0 pwl(0 0 1u {vdd} 14u {vdd} 14.0005u 0)
Vd0 d0_src 0 pwl(0 0 1u {vdd} 14u {vdd} 14.0005u 0)
Rd7 d7_src d7 50
Rd6 d6_src d6 50
Rd5 d5_src d5 50
Rd4 d4_src d4 50
Rd3 d3_src d3 50
Rd2 d2_src d2 50
Rd1 d1_src d1 50
Rd0 d0_src d0 50

* LOADS, AS IN THE OTHER BENCHES
Vip loadp ioutp 0
RLp vsup loadp_r 1k
Vrp loadp_r loadp 0
CLp vsup loadp 2p
Vin loadn ioutn 0
RLn vsup loadn_r 1k
Vrn loadn_r loadn 0
CLn vsup loadn 2p

* DUT
Xdut vdda 0 vref clk rst_n pd d7 d6 d5 d4 d3 d2 d1 d0 ioutp ioutn idac8

* The second file holds the inner nodes, to read through power-down and wake-up.
.save i(vrp) i(vrn) i(vmeter)
.save v(xdut.pdb) v(xdut.xref.vgp) v(xdut.xref.vgn) v(xdut.xref.xob.sx) v(xdut.xref.gate) v(xdut.ibn)
.save v(xdut.vbn) v(xdut.vbc) v(xdut.vswl) v(xdut.gp18) v(xdut.gn18)
.control
set num_threads=1
* Gear: under trapezoidal integration the VDDA pin current alternated by +-2 uA from step to step in
* power-down at ff_125C_1v98. The window mean agreed with Gear's within 0.03 %, but the waveform could not be read.
option method=gear
tran 1n 30u 0 20n
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt i(vrp) i(vrn) i(vmeter)
wrdata powerdown_nodes.txt v(xdut.pdb) v(xdut.xref.vgp) v(xdut.xref.vgn) v(xdut.xref.xob.sx) v(xdut.xref.gate) v(xdut.ibn) v(xdut.vbn) v(xdut.vbc) v(xdut.vswl) v(xdut.gp18) v(xdut.gn18)
.endc
.end
