* brownout: VDDA at VDD dips to {vdip} for 10 us from 20 us (1 us edges) and returns (make slowramps, outside CI).
* Reference, bias and core with the clock held, every cell steered to IOUTP at the full-scale output
* level (as startup_vref). Figures come from post_slowramp.py.

.include $ROOT/spice/refgen.spice
.include $ROOT/benches/ota_bias_probes.inc
.param vdip=0.6
.tran 20n 60u 0 20n

Vsup vsup 0 pwl(0 0 1u {vdd} 20u {vdd} 21u {vdip} 31u {vdip} 32u {vdd})
Rsup vsup vdda 0.1
Vref vref_src 0 {vref}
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

.save i(vcell) v(vdda) i(vprobe_msi)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata brownout.txt i(vcell) v(vdda) i(vprobe_msi)
.endc
.end
