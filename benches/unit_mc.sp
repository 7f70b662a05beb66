* unit_mc: single-unit error about the array mean unit current

.include $ROOT/spice/refgen.spice

* SUPPLY AND REFERENCE
VDDA vdda 0 {vdd}
VREF vref_source 0 {vref}
RREF vref_source vref 1k
XREF vdda 0 vref ibn ibc ibs 0 vdda refgen

* BIAS AND CORE
* Cell 0 is on at both codes; cells 18 to 1 follow the steering levels below.
XBIAS vdda 0 ibn ibc ibs vbn vbc vswl 0 bias_casc
XARRAY 0 vbn vbc
+ steer_p steer_p steer_p steer_p steer_p steer_p steer_p steer_p steer_p steer_p steer_p steer_p steer_p steer_p steer_p steer_p steer_p steer_p vdda
+ steer_n steer_n steer_n steer_n steer_n steer_n steer_n steer_n steer_n steer_n steer_n steer_n steer_n steer_n steer_n steer_n steer_n steer_n vswl
+ ioutp ioutn cs_array

* OUTPUTS AT THE FULL-SCALE LEVEL
* Both buses held 0.51 V below VDDA, so every cell node sits where it does at full scale in the whole
* circuit, whichever side its switch steers to; the currents are read in the holding sources.
VHOLDP vdda ioutp 0.51
VHOLDN vdda ioutn 0.51

* STEERING
* CODE = 0 is code 1 (cells 18 to 1 to IOUTN), CODE = 1 is code 255 (every cell to IOUTP): code 1 at the
* operating point, code 255 from 1.1 us. On gates sit at
* VDDA and off gates at VSWL, as the drivers leave them.
VCODE code 0 pwl(0 0 1u 0 1.1u 1)
BSTEER_P steer_p 0 V = v(vswl) + v(code) * (v(vdda) - v(vswl))
BSTEER_N steer_n 0 V = v(vdda) - v(code) * (v(vdda) - v(vswl))

* OVERDRIVE PROBES
* Outside the array, biased like the bit-0 unit and its cascode, for V_th at the same terminal voltages.
EUNIT probe_unit_drain 0 xarray.unit_drain0 0 1
XPROBE_UNIT probe_unit_drain vbn 0 0 sky130_fd_pr__nfet_01v8 L=10 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
XPROBE_CASC probe_casc_drain vbc probe_unit_drain 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
ECELL probe_casc_drain 0 xarray.c0 0 1

.control
set num_threads=1
* Code 1 at the operating point, then code 255 after a transient of 15 us, read at its end. The bit-0
* current is 1/255 of the branch currents around it: tolerances tighter than the default keep it to a few
* ppm. (A DC sweep over the two codes, its second point started from the first, failed at two crossings in
* five seeds: that point fell through every stepping method to ngspice's transient operating point, which
* sat 0.02 % off in total current; the transient from code 1 agrees with code 1's total within 2 ppm.)
option reltol=1e-6
tran 10n 15u 0 100n
let last = length(time) - 1

* CURRENTS
let i_code1 = i(VHOLDP)[0]
let i_code255 = i(VHOLDP)[last]
let i_mean = i_code255 / 255
let i_total1 = i(VHOLDP)[0] + i(VHOLDN)[0]
let i_total255 = i(VHOLDP)[last] + i(VHOLDN)[last]

* STACK MARGINS AT CODE 255, WORST CELL
* Node voltages at the transient's end and device figures of its last point, code 255.
let vth_unit = @m.xprobe_unit.msky130_fd_pr__nfet_01v8[vth]
let vth_casc = @m.xprobe_casc.msky130_fd_pr__nfet_01v8[vth]
let vds_min = 10
let vds_max = -10
let cell_min = 10
foreach k 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  let drain = v(xarray.unit_drain$k)[last]
  let node = v(xarray.c$k)[last]
  if drain < vds_min
    let vds_min = drain
  end
  if drain > vds_max
    let vds_max = drain
  end
  if node < cell_min
    let cell_min = node
  end
end
let vbn_v = v(vbn)[last]
let vbc_v = v(vbc)[last]
let vswl_v = v(vswl)[last]
let vov_unit = vbn_v - vth_unit
let vov_casc = vbc_v - v(probe_unit_drain)[last] - vth_casc
let vds_unit_margin = vds_min - vov_unit - 0.1
let vds_casc_margin = cell_min - vds_max - vov_casc - 0.1

* PIN COMPLIANCE OF THE REFERENCE MIRRORS
* Each pin at least 0.3 V above VSSA, and low enough that the cascoded PMOS mirror feeding it keeps
* V_SD >= 0.45 V at the ripple trough 0.1 V below VDDA (1.07 V at 1.62 V).
let ibn_margin = min(v(ibn)[last] - 0.3, v(vdda)[last] - 0.1 - 0.45 - v(ibn)[last])
let ibc_margin = min(v(ibc)[last] - 0.3, v(vdda)[last] - 0.1 - 0.45 - v(ibc)[last])
let ibs_margin = min(v(ibs)[last] - 0.3, v(vdda)[last] - 0.1 - 0.45 - v(ibs)[last])

* A unit current far from 2 uA means the operating point failed, and the two codes must carry the same
* total: print nothing otherwise.
if i_mean < 1.4e-6 or i_mean > 2.8e-6
  echo unit_mc: operating point out of range, mean unit current $&i_mean
  quit 1
end
if abs(i_total1 - i_total255) > 1e-4 * i_total255
  echo unit_mc: the two codes carry different totals, $&i_total1 and $&i_total255
  quit 1
end
let unit_err = 100 * (i_code1 - i_mean) / i_mean
let i_unit_ua = i_mean * 1e6
let i_fs_ua = i_code255 * 1e6
echo unit_err_pct = $&unit_err
echo i_unit_ua = $&i_unit_ua
echo i_fs_ua = $&i_fs_ua
echo vds_unit_margin_v = $&vds_unit_margin
echo vds_casc_margin_v = $&vds_casc_margin
echo vov_unit_v = $&vov_unit
echo ibn_pin_margin_v = $&ibn_margin
echo ibc_pin_margin_v = $&ibc_margin
echo ibs_pin_margin_v = $&ibs_margin
echo vbn_v = $&vbn_v
echo vbc_v = $&vbc_v
echo vswl_v = $&vswl_v
.endc

.end
