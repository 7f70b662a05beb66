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

* CELL NODES HELD BY ON SWITCHES
* Each cell's on switch as sw_bank sizes it, gate at VDDA, drain at the full-scale output level VDDA - 0.51 V,
* so the cell nodes sit where they do in the whole circuit at every corner; the cell currents are read in
* the drain sources.
.param vout={vdd-0.51}
VOUT18 out18 0 {vout}
XSW18 cell18 vdda out18 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
VOUT17 out17 0 {vout}
XSW17 cell17 vdda out17 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
VOUT16 out16 0 {vout}
XSW16 cell16 vdda out16 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
VOUT15 out15 0 {vout}
XSW15 cell15 vdda out15 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
VOUT14 out14 0 {vout}
XSW14 cell14 vdda out14 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
VOUT13 out13 0 {vout}
XSW13 cell13 vdda out13 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
VOUT12 out12 0 {vout}
XSW12 cell12 vdda out12 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
VOUT11 out11 0 {vout}
XSW11 cell11 vdda out11 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
VOUT10 out10 0 {vout}
XSW10 cell10 vdda out10 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
VOUT9 out9 0 {vout}
XSW9 cell9 vdda out9 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
VOUT8 out8 0 {vout}
XSW8 cell8 vdda out8 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
VOUT7 out7 0 {vout}
XSW7 cell7 vdda out7 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
VOUT6 out6 0 {vout}
XSW6 cell6 vdda out6 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
VOUT5 out5 0 {vout}
XSW5 cell5 vdda out5 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
VOUT4 out4 0 {vout}
XSW4 cell4 vdda out4 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
VOUT3 out3 0 {vout}
XSW3 cell3 vdda out3 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 mult=1 m=1
VOUT2 out2 0 {vout}
XSW2 cell2 vdda out2 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.5 nf=2 ad=0.5075 as=1.015 pd=4.08 ps=8.16 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 mult=1 m=1
VOUT1 out1 0 {vout}
XSW1 cell1 vdda out1 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
VOUT0 out0 0 {vout}
XSW0 cell0 vdda out0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* OVERDRIVE PROBES
* Outside the array, biased like the bit-0 unit and its cascode, for V_th at the same terminal voltages.
EUNIT probe_unit_drain 0 xarray.unit_drain0 0 1
XPROBE_UNIT probe_unit_drain vbn 0 0 sky130_fd_pr__nfet_01v8 L=10 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
XPROBE_CASC probe_casc_drain vbc probe_unit_drain 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
ECELL probe_casc_drain 0 cell0 0 1

.control
set num_threads=1
op

* CURRENTS
let i_code1 = -i(VOUT0)
let i_code255 = -i(VOUT18) + -i(VOUT17) + -i(VOUT16) + -i(VOUT15) + -i(VOUT14) + -i(VOUT13) + -i(VOUT12) + -i(VOUT11) + -i(VOUT10) + -i(VOUT9) + -i(VOUT8) + -i(VOUT7) + -i(VOUT6) + -i(VOUT5) + -i(VOUT4) + -i(VOUT3) + -i(VOUT2) + -i(VOUT1) + -i(VOUT0)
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
let cell_min = v(cell0)
if v(cell1) < cell_min
  let cell_min = v(cell1)
end
if v(cell2) < cell_min
  let cell_min = v(cell2)
end
if v(cell3) < cell_min
  let cell_min = v(cell3)
end
if v(cell4) < cell_min
  let cell_min = v(cell4)
end
if v(cell5) < cell_min
  let cell_min = v(cell5)
end
if v(cell6) < cell_min
  let cell_min = v(cell6)
end
if v(cell7) < cell_min
  let cell_min = v(cell7)
end
if v(cell8) < cell_min
  let cell_min = v(cell8)
end
if v(cell9) < cell_min
  let cell_min = v(cell9)
end
if v(cell10) < cell_min
  let cell_min = v(cell10)
end
if v(cell11) < cell_min
  let cell_min = v(cell11)
end
if v(cell12) < cell_min
  let cell_min = v(cell12)
end
if v(cell13) < cell_min
  let cell_min = v(cell13)
end
if v(cell14) < cell_min
  let cell_min = v(cell14)
end
if v(cell15) < cell_min
  let cell_min = v(cell15)
end
if v(cell16) < cell_min
  let cell_min = v(cell16)
end
if v(cell17) < cell_min
  let cell_min = v(cell17)
end
if v(cell18) < cell_min
  let cell_min = v(cell18)
end
let vov_unit = v(vbn) - vth_unit
let vov_casc = v(vbc) - v(probe_unit_drain) - vth_casc
let vds_unit_margin = vds_min - vov_unit - 0.1
let vds_casc_margin = cell_min - vds_max - vov_casc - 0.1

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
