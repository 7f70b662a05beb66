* SWITCH BANK
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt sw_bank VDDA VSSA VSWL CLK D18 D17 D16 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 C18 C17 C16 C15 C14 C13 C12 C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 IOUTP IOUTN

* CLOCK TREE
Xclock_in CLK VSSA VSSA VDDA VDDA clock_mid sky130_fd_sc_hd__clkbuf_2    $ light load on the CLK pin
Xclock_out clock_mid VSSA VSSA VDDA VDDA clock_drv sky130_fd_sc_hd__clkbuf_16  $ 19 driver clock inputs, sharp edges
Cwire_clock clock_drv VSSA 40f  $ estimated wire load

* THERMOMETER CELLS, 16 UNITS EACH
* 10 um in 4 fingers: V_GS - V_th of the on switch <= 0.13 V at ff 125 C, 1.52 V, res low (about 80 mV
* of V_GS back against 3 um), with the cell node on the two inner drains to keep its junction small.
Xcell18 VDDA VSSA VSWL clock_drv D18 C18 IOUTP IOUTN sw_drv wsw=10 nfsw=4
Xcell17 VDDA VSSA VSWL clock_drv D17 C17 IOUTP IOUTN sw_drv wsw=10 nfsw=4
Xcell16 VDDA VSSA VSWL clock_drv D16 C16 IOUTP IOUTN sw_drv wsw=10 nfsw=4
Xcell15 VDDA VSSA VSWL clock_drv D15 C15 IOUTP IOUTN sw_drv wsw=10 nfsw=4
Xcell14 VDDA VSSA VSWL clock_drv D14 C14 IOUTP IOUTN sw_drv wsw=10 nfsw=4
Xcell13 VDDA VSSA VSWL clock_drv D13 C13 IOUTP IOUTN sw_drv wsw=10 nfsw=4
Xcell12 VDDA VSSA VSWL clock_drv D12 C12 IOUTP IOUTN sw_drv wsw=10 nfsw=4
Xcell11 VDDA VSSA VSWL clock_drv D11 C11 IOUTP IOUTN sw_drv wsw=10 nfsw=4
Xcell10 VDDA VSSA VSWL clock_drv D10 C10 IOUTP IOUTN sw_drv wsw=10 nfsw=4
Xcell9 VDDA VSSA VSWL clock_drv D9 C9 IOUTP IOUTN sw_drv wsw=10 nfsw=4
Xcell8 VDDA VSSA VSWL clock_drv D8 C8 IOUTP IOUTN sw_drv wsw=10 nfsw=4
Xcell7 VDDA VSSA VSWL clock_drv D7 C7 IOUTP IOUTN sw_drv wsw=10 nfsw=4
Xcell6 VDDA VSSA VSWL clock_drv D6 C6 IOUTP IOUTN sw_drv wsw=10 nfsw=4
Xcell5 VDDA VSSA VSWL clock_drv D5 C5 IOUTP IOUTN sw_drv wsw=10 nfsw=4
Xcell4 VDDA VSSA VSWL clock_drv D4 C4 IOUTP IOUTN sw_drv wsw=10 nfsw=4

* BINARY CELLS, 8 4 2 1 UNITS
* Narrow lvt switches have a higher threshold, so the binary cells are wider than their
* share of 10 um: each keeps C at or above its level in the 16-unit cells (2 fingers each).
Xcell3 VDDA VSSA VSWL clock_drv D3 C3 IOUTP IOUTN sw_drv wsw=6 nfsw=2
Xcell2 VDDA VSSA VSWL clock_drv D2 C2 IOUTP IOUTN sw_drv wsw=3.5 nfsw=2
Xcell1 VDDA VSSA VSWL clock_drv D1 C1 IOUTP IOUTN sw_drv wsw=2 nfsw=2
Xcell0 VDDA VSSA VSWL clock_drv D0 C0 IOUTP IOUTN sw_drv wsw=2 nfsw=2

* OUTPUT BUSES
Cwire_outp IOUTP VSSA 40f  $ estimated wire load
Cwire_outn IOUTN VSSA 40f  $ estimated wire load
.ends sw_bank
