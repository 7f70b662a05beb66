* idac8 bench front end: reference, clock, reset, inputs and loads around the DUT.
* The deck that includes it drives node vsup (the board supply) and d7_src..d0_src.

* SUPPLY PATH
Rsup vsup vdda 0.1

* REFERENCE
Vref vref_src 0 {vref}
Rref vref_src vref 1k

* CLOCK AND RESET
* rising edges at k*100 ns, falling edges 50 ns later; reset released between edges
Vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 120n 0 120.5n {vdd})
Rrst rst_src rst_n 50

* POWER-DOWN, HELD LOW
Vpd pd_src 0 0
Rpd pd_src pd 50

* DATA INPUTS
Rd7 d7_src d7 50
Rd6 d6_src d6 50
Rd5 d5_src d5 50
Rd4 d4_src d4 50
Rd3 d3_src d3 50
Rd2 d2_src d2 50
Rd1 d1_src d1 50
Rd0 d0_src d0 50

* LOADS
* Vrp and Vrn read the current in the 1 kohm, the bridge's own current and the figure that every
* bench judges. Vip and Vin read the pin current, which adds the edge currents of the 2 pF.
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
