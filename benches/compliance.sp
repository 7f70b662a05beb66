* compliance: full-scale current against the IOUTP level, IOUTP swept down from VDDA (DC)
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
Vdrop vdda ioutp 0
Vdropn vdda ioutn 0.51

.control
set num_threads=1
* a 0.5 LSB criterion needs the full scale solved to far better than ngspice's default 0.1 %
option reltol=1e-5
dc Vdrop 0.5 1.5 5m
set wr_singlescale
set wr_vecnames
wrdata compliance.txt v(ioutp) i(vdrop) i(vdropn)
.endc
.end
