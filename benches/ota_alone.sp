* ota_alone: the OTA alone, biased by its own ota_bias (the sheet), in unity feedback through a level
* shift: INP at VREF, as SENSE sits in the loop, and INN fed back from OUT less a fixed shift, so that
* OUT sits at the reference's gate-line level (VDDA - out_drop, the corner's parameter: the gate line's
* own drop in the whole circuit's loop at that corner's operating point) while both inputs sit at VREF.
* At DC the inductor closes the loop (the offset); at 1 Hz it opens it and the capacitor holds INN still
* (the gain).

* SUPPLY, INPUT AND FEEDBACK
vsupply vdda 0 {vdd}
vinp inp 0 dc {vref} ac 1
vshift shift 0 {vdd - out_drop - vref}
vtarget out_target 0 {vdd - out_drop}
efb inn_fb 0 out shift 1
lfb inn_fb inn 1e9
cfb inn 0 1

* THE OTA AND ITS BIAS
.include $ROOT/build/netlist/ota_bias.spice
xob vdda 0 vgp vct vgn vcn vcp vgs 0 vdda ota_bias
xota vdda 0 inp inn out vgp vcp vct vgn vgs vcn vlow ota_fc

* NEXT STAGE
* OUT drives the reference's gate line: its compensation MIM to VDDA (five 30 x 30 um, about 10 pF with
* the mirror gates); VLOW drives one small gate in vi_ref.
cgate out vdda 10p
cvlow vlow 0 10f

.control
set num_threads=1
op
let v_out = v(out)
let v_gp = v(vgp)
let v_dd = v(vdda)
let out_target = v(out_target)
* The operating point must be the bias's own and the loop's: VGP a PMOS V_GS below VDDA, OUT at its level.
if v_gp > v_dd - 0.3 or v_gp < v_dd - 1.3 or abs(v_out - out_target) > 0.02
  echo ota_alone: operating point out of range, VGP $&v_gp OUT $&v_out
  quit 1
end
let offset_uv = 1e6 * (v(inn) - v(inp))
let offset_mv = abs(offset_uv) / 1000
let xa_v = v(xota.xa)
let lb_v = v(xota.lb)
echo "lb_v = $&lb_v"
echo "out_v = $&v_out"
echo "xa_v = $&xa_v"
echo "offset_signed_uv = $&offset_uv"
echo "offset_mv = $&offset_mv"
ac lin 1 1 1
let gain_db = db(v(out) / v(inp))
let gain = gain_db
echo "gain_db = $&gain"
quit 0
.endc
.end
