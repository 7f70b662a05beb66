* bias_alone: the bias block alone, fed its three input currents by the bench at the reference's levels
* (20 uA into IBN, 10 uA into IBC and IBS), PD low, loaded with the capacitance it drives in the core.
* Reads the replica's drain (the replica cascode's source) against the V_dsat of a unit at the replica's
* own terminal voltages: the margin the array's units get from VBC, which the replica copies.

* SUPPLY, 0 to VDD in 1 us; the input currents from 1 us, each over 1 us
Vsup vdda 0 pwl(0 0 1u {vdd})
Ibn vdda ibn pwl(0 0 1u 0 2u 20u)
Ibc vdda ibc pwl(0 0 1u 0 2u 10u)
Ibs vdda ibs pwl(0 0 1u 0 2u 10u)

XBIAS vdda 0 ibn ibc ibs vbn vbc vswl 0 bias_casc

* LOADS
* The 255 units' gates on VBN (about 37 pF), the cascodes' gates on VBC and the drivers' low rails on VSWL
Cvbn vbn 0 37p
Cvbc vbc 0 2p
Cvswl vswl 0 2p

* UNIT PROBE
* A copy of the array's unit at the replica's gate and drain voltages, read for its V_dsat
Eg probe_g 0 ibn 0 1
Ed probe_d 0 xbias.replica_drain 0 1
Xprobe_unit probe_d probe_g 0 0 sky130_fd_pr__nfet_01v8 L=10 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0

.save v(vbn) v(vbc) v(vswl) v(ibn) v(xbias.replica_drain) v(xbias.vbc_src) @m.xprobe_unit.msky130_fd_pr__nfet_01v8[vdsat]
.control
set num_threads=1
tran 20n 20u 0 20n
let vdsat = @m.xprobe_unit.msky130_fd_pr__nfet_01v8[vdsat]
* Uniform 20 ns steps: point 800 is 16 us, point 1000 the end at 20 us.
linearize v(vbn) v(vbc) v(vswl) v(xbias.replica_drain) v(xbias.vbc_src) vdsat
if length(time) <> 1001
  echo bias_alone: the transient did not reach 20 us
  quit 1
end
let vbn_end = v(vbn)[1000]
let vbn_early = v(vbn)[800]
let vbc_end = v(vbc)[1000]
let vbc_early = v(vbc)[800]
let vswl_end = v(vswl)[1000]
let drain_end = v(xbias.replica_drain)[1000]
let drain_early = v(xbias.replica_drain)[800]
let src_end = v(xbias.vbc_src)[1000]
let vdsat_end = vdsat[1000]
* The operating point must be the bias's own and settled: VBN a unit's V_GS, VBC above it, 4 us still.
if vbn_end < 0.4 or vbn_end > 1.2 or vbc_end < vbn_end or vbc_end > 2.0 or vdsat_end < 0.01
  echo bias_alone: operating point out of range, VBN $&vbn_end VBC $&vbc_end V_dsat $&vdsat_end
  quit 1
end
if abs(vbn_end - vbn_early) > 1m or abs(vbc_end - vbc_early) > 1m or abs(drain_end - drain_early) > 1m
  echo bias_alone: not settled, VBN $&vbn_early to $&vbn_end, VBC $&vbc_early to $&vbc_end
  quit 1
end
let margin_mv = 1000 * (drain_end - vdsat_end)
echo "vbn_v = $&vbn_end"
echo "vbc_v = $&vbc_end"
echo "vswl_v = $&vswl_end"
echo "replica_drain_v = $&drain_end"
echo "vbc_src_v = $&src_end"
echo "unit_vdsat_v = $&vdsat_end"
echo "replica_vds_margin_mv = $&margin_mv"
.endc
.end
