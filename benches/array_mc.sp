* array_mc: single-unit error of the drawn array alone, biased from replicas

* SUPPLY
VDDA vdda 0 {vdd}

* VBN FROM A TEN-UNIT DIODE
* About 20 uA at 1.8 V, ten units' worth, as in the bias block; 10 kohm stands for its series filter.
RBN vdda vbn_diode 52k
XRN1 vbn_diode vbn_diode 0 0 sky130_fd_pr__nfet_01v8 L=10 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
XRN2 vbn_diode vbn_diode 0 0 sky130_fd_pr__nfet_01v8 L=10 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
XRN3 vbn_diode vbn_diode 0 0 sky130_fd_pr__nfet_01v8 L=10 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
XRN4 vbn_diode vbn_diode 0 0 sky130_fd_pr__nfet_01v8 L=10 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
XRN5 vbn_diode vbn_diode 0 0 sky130_fd_pr__nfet_01v8 L=10 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
XRN6 vbn_diode vbn_diode 0 0 sky130_fd_pr__nfet_01v8 L=10 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
XRN7 vbn_diode vbn_diode 0 0 sky130_fd_pr__nfet_01v8 L=10 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
XRN8 vbn_diode vbn_diode 0 0 sky130_fd_pr__nfet_01v8 L=10 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
XRN9 vbn_diode vbn_diode 0 0 sky130_fd_pr__nfet_01v8 L=10 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
XRN10 vbn_diode vbn_diode 0 0 sky130_fd_pr__nfet_01v8 L=10 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
RVBN vbn_diode vbn 10k

* VBC FROM A CASCODE REPLICA ON A RESISTOR
* The replica runs at the cascodes' 1 uA/um; its source resistor sets the units' V_DS near 0.44 V.
RBC vdda vbc_diode 200k
XRC vbc_diode vbc_diode vbc_source 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
RSC vbc_source 0 110k
RVBC vbc_diode vbc 10k

* ARRAY, CELL NODES AT THE ON-SWITCH SOURCE LEVEL
XARRAY 0 vbn vbc cell18 cell17 cell16 cell15 cell14 cell13 cell12 cell11 cell10 cell9 cell8 cell7 cell6 cell5 cell4 cell3 cell2 cell1 cell0 cs_array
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

.control
set num_threads=1
op

* CURRENTS
let i_code1 = -i(VCELL0)
let i_code255 = -i(VCELL18) - i(VCELL17) - i(VCELL16) - i(VCELL15) - i(VCELL14) - i(VCELL13) - i(VCELL12) - i(VCELL11) - i(VCELL10) - i(VCELL9) - i(VCELL8) - i(VCELL7) - i(VCELL6) - i(VCELL5) - i(VCELL4) - i(VCELL3) - i(VCELL2) - i(VCELL1) - i(VCELL0)
let i_mean = i_code255 / 255

* A unit current far from the replica's means the operating point failed: print nothing then.
if i_mean < 1.2e-6 or i_mean > 3.2e-6
  echo array_mc: operating point out of range, mean unit current $&i_mean
  quit 1
end

* UNIT AND CASCODE HEADROOM, BIT-0 AND FULL CELLS
let vds_unit0 = v(xarray.unit_drain0)
let vds_unit18 = v(xarray.unit_drain18)
let vds_casc0 = v(cell0) - v(xarray.unit_drain0)
let unit_err = 100 * (i_code1 - i_mean) / i_mean
let i_unit_ua = i_mean * 1e6
echo unit_err_pct = $&unit_err
echo i_unit_ua = $&i_unit_ua
echo unit_vds0_v = $&vds_unit0
echo unit_vds18_v = $&vds_unit18
echo casc_vds0_v = $&vds_casc0
echo vbn_v = $&v(vbn)
echo vbc_v = $&v(vbc)
.endc

.end
