* psr: supply rejection of the full-scale current, VDDA to the load current by .ac from 10 kHz to 100 MHz
* Reference, bias and core with the clock held at code 0xFF: every cell steers to IOUTP, its on-gate at VDDA
* and its off-gate at VSWL, as the drivers hold them. Both outputs carry the bench's 1 kohm and 2 pF to the
* board supply, which carries the ripple. The curve and figures come from post_psr.py.

.include $ROOT/spice/refgen.spice

* SUPPLY, unit ripple through the board's 0.1 ohm
Vsup vsup 0 dc {vdd} ac 1
Rsup vsup vdda 0.1

* REFERENCE, a clean VREF through the bench's 1 kohm
Vref vref_src 0 {vref}
Rref vref_src vref 1k

XREF vdda 0 vref ibn ibc ibs 0 vdda refgen
XBIAS vdda 0 ibn ibc ibs vbn vbc vswl 0 bias_casc

* CORE AT FULL SCALE
XARRAY 0 vbn vbc
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl
+ ioutp ioutn cs_array

* LOADS
* Vrp reads the current in the 1 kohm, the figure the transient ripple benches judge
Vip loadp ioutp 0
RLp vsup loadp_r 1k
Vrp loadp_r loadp 0
CLp vsup loadp 2p
Vin loadn ioutn 0
RLn vsup loadn_r 1k
Vrn loadn_r loadn 0
CLn vsup loadn 2p

.control
set num_threads=1
op
let ifs = abs(i(vrp))
ac dec 20 1e4 1e8
* the operating point's full scale beside every frequency, so that one file carries the post's inputs
let i_ac_a_per_v = mag(i(vrp))
let i_fs_a = i_ac_a_per_v * 0 + op1.ifs
set wr_singlescale
set wr_vecnames
wrdata psr_ac.txt i_ac_a_per_v i_fs_a
.endc
.end
