* startup_vref: VDDA ramps in 1 us with VREF at 0 V; VREF arrives 20 us later.
* Reference, bias and array with the clock held: every cell node sits at a fixed drain level through
* 100 ohm, so the array carries full scale as soon as its bias does. Figures come from post_startup_vref.py.

.include $ROOT/spice/refgen.spice

* SUPPLY, 0 to VDD in 1 us, through the board's 0.1 ohm
Vsup vsup 0 pwl(0 0 1u {vdd})
Rsup vsup vdda 0.1

* REFERENCE, held at 0 V until 20 us, then up in 100 ns through the bench's 1 kohm
Vref vref_src 0 pwl(0 0 20u 0 20.1u {vref})
Rref vref_src vref 1k

XREF vdda 0 vref ibn ibc ibs refgen
XBIAS vdda 0 ibn ibc ibs vbn vbc vswl bias_casc
XARRAY 0 vbn vbc c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 cs_array

* CELL NODES AT A FIXED DRAIN LEVEL
* 0.8 V is where an on switch leaves the cell node at ss, -40 C, 1.62 V (as unit_mc). Vcell reads full scale.
Vcell cell 0 0.8
Rc18 c18 cell 100
Rc17 c17 cell 100
Rc16 c16 cell 100
Rc15 c15 cell 100
Rc14 c14 cell 100
Rc13 c13 cell 100
Rc12 c12 cell 100
Rc11 c11 cell 100
Rc10 c10 cell 100
Rc9 c9 cell 100
Rc8 c8 cell 100
Rc7 c7 cell 100
Rc6 c6 cell 100
Rc5 c5 cell 100
Rc4 c4 cell 100
Rc3 c3 cell 100
Rc2 c2 cell 100
Rc1 c1 cell 100
Rc0 c0 cell 100

* OTA bias current (its PMOS diode), the start-up injector's current and the start-up sense branch's current
.save v(vdda) v(vref) i(vcell) v(xref.gate) v(xref.vgp) v(xref.vgn) v(xref.xob.sx)
.save @m.xref.xob.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xref.xob.xmsi.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xref.xob.xmp3.msky130_fd_pr__pfet_01v8_lvt[id]
.control
set num_threads=1
tran 5n 35u 0 20n
set wr_singlescale
set wr_vecnames
wrdata startup_vref.txt i(vcell) v(vref) @m.xref.xob.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xref.xob.xmsi.msky130_fd_pr__pfet_01v8_lvt[id] @m.xref.xob.xmp3.msky130_fd_pr__pfet_01v8_lvt[id] v(xref.gate) v(xref.xob.sx) v(vdda)
.endc
.end
