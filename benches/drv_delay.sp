* drv_delay: one switch driver into a 16-unit cell's switch pair, clocked, then the clock held low

* SUPPLIES
* VSWL from a source at its working level (the corner's parameter vswl), and with the clock held also at
* VDDA - 0.5 V, where it floats in power-down with the bias off.
VDDA vdda 0 {vdd}
VSWL vswl 0 pwl(0 {vswl} 1.5u {vswl} 1.6u {vdd - 0.5} 2.5u {vdd - 0.5} 2.6u {vswl}
+ 3.5u {vswl} 3.6u {vdd - 0.5})

* CLOCK AND DATA
* Rising edges at 10, 110, 210, 310 ns and 2.7 us, falling 50 ns later; held low in between and after.
* D moves 5 ns after a rising edge, as the decoder's register does: 1 at 115 ns, 0 at 215 ns, 1 at 315 ns,
* 0 at 2.705 us. The switches follow at the falling edges. Standby: state 1 from 360 ns, state 0 from
* 2.75 us, each with VSWL at both levels.
Vclk clk_src 0 pwl(0 0 10n 0 10.5n {vdd} 60n {vdd} 60.5n 0 110n 0 110.5n {vdd} 160n {vdd} 160.5n 0
+ 210n 0 210.5n {vdd} 260n {vdd} 260.5n 0 310n 0 310.5n {vdd} 360n {vdd} 360.5n 0
+ 2700n 0 2700.5n {vdd} 2750n {vdd} 2750.5n 0)
Rclk clk_src clk 50
Vd d_src 0 pwl(0 0 115n 0 115.5n {vdd} 215n {vdd} 215.5n 0 315n 0 315.5n {vdd} 2705n {vdd} 2705.5n 0)
Rd d_src d 50

* DRIVER
Xdut vdda 0 vswl clk d gp gn sw_drv

* LOAD: A 16-UNIT CELL'S SWITCH PAIR
* The core's switches (nfet_01v8_lvt, W = 10 um in four fingers, L = 0.15 um) on a cell node that carries
* 32 uA, their sources held at the full-scale output level.
XSWP cell gp ioutp 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=0.725 as=1.0875 pd=7.16 ps=10.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWN cell gn ioutn 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=0.725 as=1.0875 pd=7.16 ps=10.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
Icell cell 0 32u
Ccell cell 0 39f
VOUTP ioutp 0 {vdd - 0.51}
VOUTN ioutn 0 {vdd - 0.51}

.save v(clk) v(gp) v(gn) i(vdda)
* Gear integration: under the trapezoidal rule the supply current alternates sign from step to step.
.options method=gear
.control
set num_threads=1
tran 50p 4.5u
set wr_singlescale
set wr_vecnames
wrdata drv_delay.txt v(clk) v(gp) v(gn) i(vdda)
.endc
.end
