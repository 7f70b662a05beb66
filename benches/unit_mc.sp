* unit_mc: single-unit error about the array mean unit current

.include $ROOT/spice/refgen.spice

* SUPPLY AND REFERENCE
VDDA vdda 0 {vdd}
VREF vref_source 0 {vref}
RREF vref_source vref 1k
XREF vdda 0 vref ibn ibc ibs refgen

* BIAS AND ARRAY
XBIAS vdda 0 ibn ibc ibs vbn vbc vswl bias_casc
XARRAY 0 vbn vbc cell18 cell17 cell16 cell15 cell14 cell13 cell12 cell11 cell10 cell9 cell8 cell7 cell6 cell5 cell4 cell3 cell2 cell1 cell0 cs_array

* CELL NODES AT THE ON-SWITCH SOURCE LEVEL
* 0.8 V is where an on switch leaves the cell node at ss, -40 C, 1.62 V.
.param vcell=0.8
VCELL18 cell18 0 {vcell}
VCELL17 cell17 0 {vcell}
VCELL16 cell16 0 {vcell}
VCELL15 cell15 0 {vcell}
VCELL14 cell14 0 {vcell}
VCELL13 cell13 0 {vcell}
VCELL12 cell12 0 {vcell}
VCELL11 cell11 0 {vcell}
VCELL10 cell10 0 {vcell}
VCELL9 cell9 0 {vcell}
VCELL8 cell8 0 {vcell}
VCELL7 cell7 0 {vcell}
VCELL6 cell6 0 {vcell}
VCELL5 cell5 0 {vcell}
VCELL4 cell4 0 {vcell}
VCELL3 cell3 0 {vcell}
VCELL2 cell2 0 {vcell}
VCELL1 cell1 0 {vcell}
VCELL0 cell0 0 {vcell}

* OVERDRIVE PROBES
* Outside the array, biased like the bit-0 unit and its cascode, for V_th at the same terminal voltages.
EUNIT probe_unit_drain 0 xarray.unit_drain0 0 1
XPROBE_UNIT probe_unit_drain vbn 0 0 sky130_fd_pr__nfet_01v8 L=10 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
XPROBE_CASC probe_casc_drain vbc probe_unit_drain 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
VPROBE_CASC probe_casc_drain 0 {vcell}

.control
set num_threads=1
op

* CURRENTS
let i_code1 = -i(VCELL0)
let i_code255 = -i(VCELL18) + -i(VCELL17) + -i(VCELL16) + -i(VCELL15) + -i(VCELL14) + -i(VCELL13) + -i(VCELL12) + -i(VCELL11) + -i(VCELL10) + -i(VCELL9) + -i(VCELL8) + -i(VCELL7) + -i(VCELL6) + -i(VCELL5) + -i(VCELL4) + -i(VCELL3) + -i(VCELL2) + -i(VCELL1) + -i(VCELL0)
let i_mean = i_code255 / 255

* STACK MARGINS, WORST CELL
let vth_unit = @m.xprobe_unit.msky130_fd_pr__nfet_01v8[vth]
let vth_casc = @m.xprobe_casc.msky130_fd_pr__nfet_01v8[vth]
let vds_min = v(xarray.unit_drain0)
let vds_max = v(xarray.unit_drain0)
if v(xarray.unit_drain18) < vds_min
  let vds_min = v(xarray.unit_drain18)
end
if v(xarray.unit_drain18) > vds_max
  let vds_max = v(xarray.unit_drain18)
end
if v(xarray.unit_drain17) < vds_min
  let vds_min = v(xarray.unit_drain17)
end
if v(xarray.unit_drain17) > vds_max
  let vds_max = v(xarray.unit_drain17)
end
if v(xarray.unit_drain16) < vds_min
  let vds_min = v(xarray.unit_drain16)
end
if v(xarray.unit_drain16) > vds_max
  let vds_max = v(xarray.unit_drain16)
end
if v(xarray.unit_drain15) < vds_min
  let vds_min = v(xarray.unit_drain15)
end
if v(xarray.unit_drain15) > vds_max
  let vds_max = v(xarray.unit_drain15)
end
if v(xarray.unit_drain14) < vds_min
  let vds_min = v(xarray.unit_drain14)
end
if v(xarray.unit_drain14) > vds_max
  let vds_max = v(xarray.unit_drain14)
end
if v(xarray.unit_drain13) < vds_min
  let vds_min = v(xarray.unit_drain13)
end
if v(xarray.unit_drain13) > vds_max
  let vds_max = v(xarray.unit_drain13)
end
if v(xarray.unit_drain12) < vds_min
  let vds_min = v(xarray.unit_drain12)
end
if v(xarray.unit_drain12) > vds_max
  let vds_max = v(xarray.unit_drain12)
end
if v(xarray.unit_drain11) < vds_min
  let vds_min = v(xarray.unit_drain11)
end
if v(xarray.unit_drain11) > vds_max
  let vds_max = v(xarray.unit_drain11)
end
if v(xarray.unit_drain10) < vds_min
  let vds_min = v(xarray.unit_drain10)
end
if v(xarray.unit_drain10) > vds_max
  let vds_max = v(xarray.unit_drain10)
end
if v(xarray.unit_drain9) < vds_min
  let vds_min = v(xarray.unit_drain9)
end
if v(xarray.unit_drain9) > vds_max
  let vds_max = v(xarray.unit_drain9)
end
if v(xarray.unit_drain8) < vds_min
  let vds_min = v(xarray.unit_drain8)
end
if v(xarray.unit_drain8) > vds_max
  let vds_max = v(xarray.unit_drain8)
end
if v(xarray.unit_drain7) < vds_min
  let vds_min = v(xarray.unit_drain7)
end
if v(xarray.unit_drain7) > vds_max
  let vds_max = v(xarray.unit_drain7)
end
if v(xarray.unit_drain6) < vds_min
  let vds_min = v(xarray.unit_drain6)
end
if v(xarray.unit_drain6) > vds_max
  let vds_max = v(xarray.unit_drain6)
end
if v(xarray.unit_drain5) < vds_min
  let vds_min = v(xarray.unit_drain5)
end
if v(xarray.unit_drain5) > vds_max
  let vds_max = v(xarray.unit_drain5)
end
if v(xarray.unit_drain4) < vds_min
  let vds_min = v(xarray.unit_drain4)
end
if v(xarray.unit_drain4) > vds_max
  let vds_max = v(xarray.unit_drain4)
end
if v(xarray.unit_drain3) < vds_min
  let vds_min = v(xarray.unit_drain3)
end
if v(xarray.unit_drain3) > vds_max
  let vds_max = v(xarray.unit_drain3)
end
if v(xarray.unit_drain2) < vds_min
  let vds_min = v(xarray.unit_drain2)
end
if v(xarray.unit_drain2) > vds_max
  let vds_max = v(xarray.unit_drain2)
end
if v(xarray.unit_drain1) < vds_min
  let vds_min = v(xarray.unit_drain1)
end
if v(xarray.unit_drain1) > vds_max
  let vds_max = v(xarray.unit_drain1)
end
if v(xarray.unit_drain0) < vds_min
  let vds_min = v(xarray.unit_drain0)
end
if v(xarray.unit_drain0) > vds_max
  let vds_max = v(xarray.unit_drain0)
end
let vov_unit = v(vbn) - vth_unit
let vov_casc = v(vbc) - v(probe_unit_drain) - vth_casc
let vds_unit_margin = vds_min - vov_unit - 0.1
let vds_casc_margin = v(cell0) - vds_max - vov_casc - 0.1

* PIN COMPLIANCE OF THE REFERENCE MIRRORS
* Each pin at least 0.3 V above VSSA, and low enough that the cascoded PMOS mirror feeding it keeps
* V_SD >= 0.45 V at the ripple trough 0.1 V below VDDA (1.07 V at 1.62 V).
let ibn_margin = min(v(ibn) - 0.3, v(vdda) - 0.1 - 0.45 - v(ibn))
let ibc_margin = min(v(ibc) - 0.3, v(vdda) - 0.1 - 0.45 - v(ibc))
let ibs_margin = min(v(ibs) - 0.3, v(vdda) - 0.1 - 0.45 - v(ibs))

* A unit current far from 2 uA means the operating point failed: print nothing then.
if i_mean < 1.4e-6 or i_mean > 2.8e-6
  echo unit_mc: operating point out of range, mean unit current $&i_mean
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
echo vbn_v = $&v(vbn)
echo vbc_v = $&v(vbc)
echo vswl_v = $&v(vswl)
.endc

.end
