* vi_ref_ratio: IBN, IBC and IBS over I_REF of the reference alone, its gate line servoed by the bench so that
* SENSE = VREF; the outputs held at the bias block's input levels (0.80 V and 0.75 V at tt)

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdda 0.1
vreference vref 0 {vref}

XVI vdda 0 gate sense ibn_pin ibc_pin ibs_pin 0 vdda 0 vi_ref

* SERVO
* The bench's own loop in place of the OTA: the gate line moves until SENSE sits on VREF. SENSE is read only.
* The tanh keeps the gate between VSSA and VDDA while Newton searches; a linear servo of this gain could throw
* the gate kilovolts below VSSA and settle on a false point (seen at tt with res low).
egate gate 0 vol='0.5 * v(vdda) * (1 + tanh(1e5 * (v(sense) - v(vref))))'

* LOADS
vibn ibn_pin ibn_load 0
vibc ibc_pin ibc_load 0
vibs ibs_pin ibs_load 0
vlibn ibn_load 0 0.80
vlibc ibc_load 0 0.75
vlibs ibs_load 0 0.75

* I_REF
* A copy of RREF (same model, W and L) held at SENSE's level carries VREF over RREF at the corner.
ecopy sense_copy 0 sense 0 1
vcopy sense_copy copy_top 0
xrcopy 0 copy_top 0 sky130_fd_pr__res_high_po_5p73 L=440 mult=1

.option reltol=1e-7 abstol=1e-15 vntol=1e-10
.control
set num_threads=1
op
let iref = i(vcopy)
let ibn = i(vibn)
let ibc = i(vibc)
let ibs = i(vibs)
let sense_error = abs(v(sense) - v(vref))
* A failed or foreign operating point must not print a ratio.
if length(iref) <> 1 or iref < 10e-6 or iref > 40e-6 or sense_error > 1e-4
  echo vi_ref_ratio: operating point out of range, I_REF $&iref SENSE $&v(sense)
  quit 1
end
if ibn < 0.5 * iref or ibn > 2 * iref
  echo vi_ref_ratio: IBN $&ibn against I_REF $&iref
  quit 1
end
let ibn_ratio = ibn / iref
let ibc_ratio = ibc / iref
let ibs_ratio = ibs / iref
let iref_ua = iref * 1e6
let gate_v = v(gate)
echo "ibn_ratio = $&ibn_ratio"
echo "ibc_ratio = $&ibc_ratio"
echo "ibs_ratio = $&ibs_ratio"
echo "iref_ua = $&iref_ua"
echo "gate_v = $&gate_v"
.endc
.end
