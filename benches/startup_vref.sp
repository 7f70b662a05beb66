* startup_vref: VDDA ramps in 1 us with VREF at 0 V; VREF arrives 20 us later.
* Reference, bias and core with the clock held: every cell steers to IOUTP, held at the full-scale
* output level, so the core carries full scale as soon as its bias does. Figures come from post_startup_vref.py.

.include $ROOT/spice/refgen.spice
.include $ROOT/benches/ota_bias_probes.inc

* SUPPLY, 0 to VDD in 1 us, through the board's 0.1 ohm
Vsup vsup 0 pwl(0 0 1u {vdd})
Rsup vsup vdda 0.1

* REFERENCE, held at 0 V until 20 us, then up in 100 ns through the bench's 1 kohm
Vref vref_src 0 pwl(0 0 20u 0 20.1u {vref})
Rref vref_src vref 1k

XREF vdda 0 vref ibn ibc ibs 0 vdda refgen
XBIAS vdda 0 ibn ibc ibs vbn vbc vswl 0 bias_casc

* CORE, CLOCK HELD AT FULL SCALE
* Every cell steers to IOUTP: GP at VDDA, GN at VSWL. Vcell holds IOUTP at the full-scale output level and
* reads full scale; IOUTN, which carries nothing, sits at VDDA.
XARRAY 0 vbn vbc
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl
+ ioutp vdda cs_array
Vcell ioutp 0 {vdd - 0.51}

* OTA bias current (its PMOS diode), the start-up injector's current and the start-up sense branch's current,
* read in the copies of benches/ota_bias_probes.inc
.save v(vdda) v(vref) i(vcell) v(xref.gate) v(xref.vgp) v(xref.vgn) v(xref.xob.sx)
.save i(vprobe_mp1) i(vprobe_msi)
.save i(vprobe_mp3)
.control
set num_threads=1
tran 5n 35u 0 20n
set wr_singlescale
set wr_vecnames
wrdata startup_vref.txt i(vcell) v(vref) i(vprobe_mp1) i(vprobe_msi) i(vprobe_mp3) v(xref.gate) v(xref.xob.sx) v(vdda)
.endc
.end
