* compliance: full-scale current against the IOUTP level, IOUTP ramped down from VDDA (quasi-static), then
* full scale over temperature at the corner's process and supply.
* Reference, bias and the core with its 19 switch pairs at full scale. Figures come from post_compliance.py.

.include $ROOT/spice/refgen.spice

* SUPPLY AND REFERENCE
VDDA vdda 0 {vdd}
VREF vref_source 0 {vref}
RREF vref_source vref 1k
XREF vdda 0 vref ibn ibc ibs 0 vdda refgen

* BIAS
XBIAS vdda 0 ibn ibc ibs vbn vbc vswl 0 bias_casc

* CORE AT FULL SCALE
* Every cell steers to IOUTP: GP at VDDA, as the drivers leave an on switch, GN at VSWL, their low level.
XARRAY 0 vbn vbc
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl
+ ioutp ioutn cs_array

* OUTPUT LEVELS
* Vdrop sets IOUTP below VDDA and reads the full-scale current; IOUTN sits 0.51 V below VDDA.
* A slow ramp from 0.5 to 1.5 V below VDDA over 20 ms, not a DC sweep: every DC point of the reference falls back
* to gmin stepping, about 250 s for 201 points at tt, while a transient point starts from the one before (7 s).
* The ramp's lag is about 2.4 us (a 1 ms ramp read compliance 2.4 mV high, a 4 ms one 0.6 mV), so at 50 V/s it
* shifts the figure by about 0.1 mV.
Vdrop vdda ioutp pwl(0 0.5 20m 1.5)
Vdropn vdda ioutn 0.51

.control
set num_threads=1
* a 0.5 LSB criterion needs the full scale solved to far better than ngspice's default 0.1 %
option reltol=1e-5
* at most 1 mV of ramp a step
tran 20u 20m 0 20u
let drop = v(vdda) - v(ioutp)
set wr_singlescale
set wr_vecnames
wrdata compliance.txt drop v(ioutp) i(vdrop) i(vdropn)

* FULL SCALE OVER TEMPERATURE
* A DC sweep of the temperature, IOUTP at the ramp's start (0.5 V below VDDA); each point starts from the
* one before.
dc temp -40 125 33
wrdata drift.txt i(vdrop)
.endc
.end
