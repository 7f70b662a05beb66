* powercycle: VDDA ramps from 0 to VDD in 10 us, then browns out to 0 V for 10 us (1 us edges) and returns.
* Reference, bias and array with the clock held, cell nodes at a fixed drain level through 100 ohm (as
* startup_vref). Figures come from post_powercycle.py: the peak full-scale current of each event against
* the level it settles to.

.include $ROOT/spice/refgen.spice

* SUPPLY: 10 us RAMP, BROWN-OUT FROM 40 US, BACK AT 52 US, THROUGH THE BOARD'S 0.1 OHM
Vsup vsup 0 pwl(0 0 10u {vdd} 40u {vdd} 41u 0 51u 0 52u {vdd})
Rsup vsup vdda 0.1
Vref vref_src 0 {vref}
Rref vref_src vref 1k

XREF vdda 0 vref ibn ibc ibs refgen
XBIAS vdda 0 ibn ibc ibs vbn vbc vswl bias_casc
XARRAY 0 vbn vbc c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 cs_array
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

.save i(vcell) v(vdda) v(vbn) v(vbc) v(vswl) v(ibn) v(xbias.replica_drain)
.control
set num_threads=1
tran 10n 80u 0 20n
set wr_singlescale
set wr_vecnames
wrdata powercycle.txt i(vcell) v(vdda) v(vbn) v(vbc) v(vswl) v(ibn) v(xbias.replica_drain)
.endc
.end
