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

* CORE, OUTPUTS AT THE FULL-SCALE LEVEL
* Cell 0 is on at both codes; cells 18 to 1 follow the steering levels below. Off gates sit at VSSA, since
* this bench has no VSWL: harder off than the drivers leave them, which only the leakage sees.
XARRAY 0 vbn vbc
+ steer_p steer_p steer_p steer_p steer_p steer_p steer_p steer_p steer_p steer_p steer_p steer_p steer_p steer_p steer_p steer_p steer_p steer_p vdda
+ steer_n steer_n steer_n steer_n steer_n steer_n steer_n steer_n steer_n steer_n steer_n steer_n steer_n steer_n steer_n steer_n steer_n steer_n 0
+ ioutp ioutn cs_array
VHOLDP vdda ioutp 0.51
VHOLDN vdda ioutn 0.51

* STEERING
* CODE = 0 is code 1 (cells 18 to 1 to IOUTN), CODE = 1 is code 255 (every cell to IOUTP).
VCODE code 0 0
BSTEER_P steer_p 0 V = v(code) * v(vdda)
BSTEER_N steer_n 0 V = (1 - v(code)) * v(vdda)

.control
set num_threads=1
* Code 1 and code 255 as two points of one sweep, the second starting from the first; tight tolerances
* for the bit-0 current, 1/255 of the branch currents around it.
option reltol=1e-6
dc VCODE 0 1 1

* CURRENTS
let i_code1 = i(VHOLDP)[0]
let i_code255 = i(VHOLDP)[1]
let i_mean = i_code255 / 255
let i_total1 = i(VHOLDP)[0] + i(VHOLDN)[0]

* A unit current far from the replica's means the operating point failed: print nothing then.
if i_mean < 1.2e-6 or i_mean > 3.2e-6
  echo array_mc: operating point out of range, mean unit current $&i_mean
  quit 1
end
if abs(i_total1 - i_code255) > 1e-4 * i_code255
  echo array_mc: the two codes carry different totals, $&i_total1 and $&i_code255
  quit 1
end

* UNIT AND CASCODE HEADROOM, BIT-0 AND FULL CELLS
let vds_unit0 = v(xarray.unit_drain0)[1]
let vds_unit18 = v(xarray.unit_drain18)[1]
let vds_casc0 = v(xarray.c0)[1] - v(xarray.unit_drain0)[1]
let vbn_v = v(vbn)[1]
let vbc_v = v(vbc)[1]
let unit_err = 100 * (i_code1 - i_mean) / i_mean
let i_unit_ua = i_mean * 1e6
echo unit_err_pct = $&unit_err
echo i_unit_ua = $&i_unit_ua
echo unit_vds0_v = $&vds_unit0
echo unit_vds18_v = $&vds_unit18
echo casc_vds0_v = $&vds_casc0
echo vbn_v = $&vbn_v
echo vbc_v = $&vbc_v
.endc

.end
