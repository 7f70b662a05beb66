* powercycle: VDDA ramps from 0 to VDD in 10 us, then browns out to 0 V for 10 us (1 us edges) and returns.
* Reference, bias and core with the clock held, every cell steered to IOUTP at the full-scale output
* level (as startup_vref). Figures come from post_powercycle.py: the peak full-scale current of each event against
* the level it settles to.

.include $ROOT/spice/refgen.spice

* SUPPLY: 10 us RAMP, BROWN-OUT FROM 40 US, BACK AT 52 US, THROUGH THE BOARD'S 0.1 OHM
Vsup vsup 0 pwl(0 0 10u {vdd} 40u {vdd} 41u 0 51u 0 52u {vdd})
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

.save i(vcell) v(vdda) v(vbn) v(vbc) v(vswl) v(ibn) v(xbias.replica_drain)
.control
set num_threads=1
tran 10n 80u 0 20n
set wr_singlescale
set wr_vecnames
wrdata powercycle.txt i(vcell) v(vdda) v(vbn) v(vbc) v(vswl) v(ibn) v(xbias.replica_drain)
.endc
.end
