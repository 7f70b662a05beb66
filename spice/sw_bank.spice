* SWITCH DRIVERS
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt sw_bank VDDA VSSA VSWL CLK D18 D17 D16 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ GP18 GP17 GP16 GP15 GP14 GP13 GP12 GP11 GP10 GP9 GP8 GP7 GP6 GP5 GP4 GP3 GP2 GP1 GP0
+ GN18 GN17 GN16 GN15 GN14 GN13 GN12 GN11 GN10 GN9 GN8 GN7 GN6 GN5 GN4 GN3 GN2 GN1 GN0

* CLOCK TREE
Xclock_in CLK VSSA VSSA VDDA VDDA clock_mid sky130_fd_sc_hd__clkbuf_2    $ light load on the CLK pin
Xclock_out clock_mid VSSA VSSA VDDA VDDA clock_drv sky130_fd_sc_hd__clkbuf_16  $ 19 driver clock inputs, sharp edges
* The drivers are drawn and simulated extracted: each carries its own 21 um of the CLK spine, so the
* row's 399 um are in their netlists. What stays an estimate until the top level is drawn is the track from
* the clock buffer to the row's first driver, 20 um of metal3 (layout/sw_drv.tcl prints clock_lead_ff).
Cwire_clock clock_drv VSSA 1.75f  $ estimated track to the driver row

* DRIVERS
* GP and GN of each driver go to the gates of its cell's switch pair in cs_array.
Xcell18 VDDA VSSA VSWL clock_drv D18 GP18 GN18 sw_drv
Xcell17 VDDA VSSA VSWL clock_drv D17 GP17 GN17 sw_drv
Xcell16 VDDA VSSA VSWL clock_drv D16 GP16 GN16 sw_drv
Xcell15 VDDA VSSA VSWL clock_drv D15 GP15 GN15 sw_drv
Xcell14 VDDA VSSA VSWL clock_drv D14 GP14 GN14 sw_drv
Xcell13 VDDA VSSA VSWL clock_drv D13 GP13 GN13 sw_drv
Xcell12 VDDA VSSA VSWL clock_drv D12 GP12 GN12 sw_drv
Xcell11 VDDA VSSA VSWL clock_drv D11 GP11 GN11 sw_drv
Xcell10 VDDA VSSA VSWL clock_drv D10 GP10 GN10 sw_drv
Xcell9 VDDA VSSA VSWL clock_drv D9 GP9 GN9 sw_drv
Xcell8 VDDA VSSA VSWL clock_drv D8 GP8 GN8 sw_drv
Xcell7 VDDA VSSA VSWL clock_drv D7 GP7 GN7 sw_drv
Xcell6 VDDA VSSA VSWL clock_drv D6 GP6 GN6 sw_drv
Xcell5 VDDA VSSA VSWL clock_drv D5 GP5 GN5 sw_drv
Xcell4 VDDA VSSA VSWL clock_drv D4 GP4 GN4 sw_drv
Xcell3 VDDA VSSA VSWL clock_drv D3 GP3 GN3 sw_drv
Xcell2 VDDA VSSA VSWL clock_drv D2 GP2 GN2 sw_drv
Xcell1 VDDA VSSA VSWL clock_drv D1 GP1 GN1 sw_drv
Xcell0 VDDA VSSA VSWL clock_drv D0 GP0 GN0 sw_drv
.ends sw_bank
