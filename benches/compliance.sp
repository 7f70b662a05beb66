* compliance: full-scale current against the IOUTP level, IOUTP swept down from VDDA (DC)
* Reference, bias, array and the 19 switch pairs at full scale. Figures come from post_compliance.py.

.include $ROOT/spice/refgen.spice

* SUPPLY AND REFERENCE
VDDA vdda 0 {vdd}
VREF vref_source 0 {vref}
RREF vref_source vref 1k
XREF vdda 0 vref ibn ibc ibs refgen

* BIAS AND ARRAY
XBIAS vdda 0 ibn ibc ibs vbn vbc vswl bias_casc
XARRAY 0 vbn vbc cell18 cell17 cell16 cell15 cell14 cell13 cell12 cell11 cell10 cell9 cell8 cell7 cell6 cell5 cell4 cell3 cell2 cell1 cell0 cs_array

* SWITCH PAIRS AT FULL SCALE
* Each cell's pair as sw_bank sizes it. The on side has its gate at VDDA, as its driver leaves it; the off
* side has its gate at VSWL, the driver's low level, and its drain at IOUTN, held where it sits at full scale.
XSWP18 ioutp vdda cell18 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWP17 ioutp vdda cell17 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWP16 ioutp vdda cell16 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWP15 ioutp vdda cell15 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWP14 ioutp vdda cell14 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWP13 ioutp vdda cell13 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWP12 ioutp vdda cell12 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWP11 ioutp vdda cell11 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWP10 ioutp vdda cell10 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWP9 ioutp vdda cell9 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWP8 ioutp vdda cell8 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWP7 ioutp vdda cell7 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWP6 ioutp vdda cell6 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWP5 ioutp vdda cell5 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWP4 ioutp vdda cell4 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWP3 ioutp vdda cell3 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 mult=1 m=1
XSWP2 ioutp vdda cell2 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.5 nf=2 ad=0.5075 as=1.015 pd=4.08 ps=8.16 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 mult=1 m=1
XSWP1 ioutp vdda cell1 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XSWP0 ioutp vdda cell0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XSWN18 ioutn vswl cell18 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWN17 ioutn vswl cell17 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWN16 ioutn vswl cell16 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWN15 ioutn vswl cell15 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWN14 ioutn vswl cell14 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWN13 ioutn vswl cell13 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWN12 ioutn vswl cell12 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWN11 ioutn vswl cell11 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWN10 ioutn vswl cell10 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWN9 ioutn vswl cell9 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWN8 ioutn vswl cell8 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWN7 ioutn vswl cell7 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWN6 ioutn vswl cell6 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWN5 ioutn vswl cell5 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWN4 ioutn vswl cell4 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XSWN3 ioutn vswl cell3 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 mult=1 m=1
XSWN2 ioutn vswl cell2 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.5 nf=2 ad=0.5075 as=1.015 pd=4.08 ps=8.16 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 mult=1 m=1
XSWN1 ioutn vswl cell1 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XSWN0 ioutn vswl cell0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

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
