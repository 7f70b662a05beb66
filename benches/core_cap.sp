* core_cap: capacitance of every cell node and of both output buses, extracted core, code 0x80

* SUPPLY
VDDA vdda 0 {vdd}

* VBN FROM A TEN-UNIT DIODE, VBC FROM A CASCODE REPLICA (as array_mc)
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
RBC vdda vbc_diode 200k
XRC vbc_diode vbc_diode vbc_source 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
RSC vbc_source 0 110k
RVBC vbc_diode vbc 10k

* BIAS LINES HELD FOR AC
* A node's figure counts every other terminal held: without these the replicas' 10 kohm leave VBN and VBC
* free to follow through C_gd from a few hundred kHz up.
CHOLD_VBN vbn 0 10n
CHOLD_VBC vbc 0 10n

* CORE AT CODE 0x80
* Cells 11 to 4 steer to IOUTP, the rest to IOUTN. Off gates sit at VDDA - 1.0 V, within 0.1 V of VSWL in the
* whole circuit at the three corners (function: 0.78, 0.52 and 1.08 V).
VSWL vswl 0 {vdd - 1.0}
XARRAY 0 vbn vbc
+ vswl vswl vswl vswl vswl vswl vswl vdda vdda vdda vdda vdda vdda vdda vdda vswl vswl vswl vswl
+ vdda vdda vdda vdda vdda vdda vdda vswl vswl vswl vswl vswl vswl vswl vswl vdda vdda vdda vdda
+ ioutp ioutn cs_array

* OUTPUTS AT THE FULL-SCALE LEVEL, AC PROBES OF THE BUSES
* Each bus's holding source takes an AC volt in its turn; the current it then drives is the bus's.
VHOLDP vdda ioutp dc 0.51 ac 0
VHOLDN vdda ioutn dc 0.51 ac 0

* AC PROBES OF THE CELL NODES
* A unit AC current into each cell node in its turn (the analysis is linear), through a 0 V source that
* reads it; no DC current.
IAC18 0 inject18 dc 0 ac 0
VAM18 inject18 xarray.c18 0
IAC17 0 inject17 dc 0 ac 0
VAM17 inject17 xarray.c17 0
IAC16 0 inject16 dc 0 ac 0
VAM16 inject16 xarray.c16 0
IAC15 0 inject15 dc 0 ac 0
VAM15 inject15 xarray.c15 0
IAC14 0 inject14 dc 0 ac 0
VAM14 inject14 xarray.c14 0
IAC13 0 inject13 dc 0 ac 0
VAM13 inject13 xarray.c13 0
IAC12 0 inject12 dc 0 ac 0
VAM12 inject12 xarray.c12 0
IAC11 0 inject11 dc 0 ac 0
VAM11 inject11 xarray.c11 0
IAC10 0 inject10 dc 0 ac 0
VAM10 inject10 xarray.c10 0
IAC9 0 inject9 dc 0 ac 0
VAM9 inject9 xarray.c9 0
IAC8 0 inject8 dc 0 ac 0
VAM8 inject8 xarray.c8 0
IAC7 0 inject7 dc 0 ac 0
VAM7 inject7 xarray.c7 0
IAC6 0 inject6 dc 0 ac 0
VAM6 inject6 xarray.c6 0
IAC5 0 inject5 dc 0 ac 0
VAM5 inject5 xarray.c5 0
IAC4 0 inject4 dc 0 ac 0
VAM4 inject4 xarray.c4 0
IAC3 0 inject3 dc 0 ac 0
VAM3 inject3 xarray.c3 0
IAC2 0 inject2 dc 0 ac 0
VAM2 inject2 xarray.c2 0
IAC1 0 inject1 dc 0 ac 0
VAM1 inject1 xarray.c1 0
IAC0 0 inject0 dc 0 ac 0
VAM0 inject0 xarray.c0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Two frequencies far below the nodes' poles (hundreds of MHz): the post script takes 1 MHz and checks that
* 10 MHz agrees.
op
if v(xarray.c4) < 0.3 or v(xarray.c18) < 0.3
  echo core_cap: cell nodes low, the switches are not conducting
  quit 1
end
alter IAC18 acmag = 1
ac dec 1 1e6 10e6
wrdata core_cap_c18.txt v(xarray.c18) i(VAM18)
alter IAC18 acmag = 0
alter IAC17 acmag = 1
ac dec 1 1e6 10e6
wrdata core_cap_c17.txt v(xarray.c17) i(VAM17)
alter IAC17 acmag = 0
alter IAC16 acmag = 1
ac dec 1 1e6 10e6
wrdata core_cap_c16.txt v(xarray.c16) i(VAM16)
alter IAC16 acmag = 0
alter IAC15 acmag = 1
ac dec 1 1e6 10e6
wrdata core_cap_c15.txt v(xarray.c15) i(VAM15)
alter IAC15 acmag = 0
alter IAC14 acmag = 1
ac dec 1 1e6 10e6
wrdata core_cap_c14.txt v(xarray.c14) i(VAM14)
alter IAC14 acmag = 0
alter IAC13 acmag = 1
ac dec 1 1e6 10e6
wrdata core_cap_c13.txt v(xarray.c13) i(VAM13)
alter IAC13 acmag = 0
alter IAC12 acmag = 1
ac dec 1 1e6 10e6
wrdata core_cap_c12.txt v(xarray.c12) i(VAM12)
alter IAC12 acmag = 0
alter IAC11 acmag = 1
ac dec 1 1e6 10e6
wrdata core_cap_c11.txt v(xarray.c11) i(VAM11)
alter IAC11 acmag = 0
alter IAC10 acmag = 1
ac dec 1 1e6 10e6
wrdata core_cap_c10.txt v(xarray.c10) i(VAM10)
alter IAC10 acmag = 0
alter IAC9 acmag = 1
ac dec 1 1e6 10e6
wrdata core_cap_c9.txt v(xarray.c9) i(VAM9)
alter IAC9 acmag = 0
alter IAC8 acmag = 1
ac dec 1 1e6 10e6
wrdata core_cap_c8.txt v(xarray.c8) i(VAM8)
alter IAC8 acmag = 0
alter IAC7 acmag = 1
ac dec 1 1e6 10e6
wrdata core_cap_c7.txt v(xarray.c7) i(VAM7)
alter IAC7 acmag = 0
alter IAC6 acmag = 1
ac dec 1 1e6 10e6
wrdata core_cap_c6.txt v(xarray.c6) i(VAM6)
alter IAC6 acmag = 0
alter IAC5 acmag = 1
ac dec 1 1e6 10e6
wrdata core_cap_c5.txt v(xarray.c5) i(VAM5)
alter IAC5 acmag = 0
alter IAC4 acmag = 1
ac dec 1 1e6 10e6
wrdata core_cap_c4.txt v(xarray.c4) i(VAM4)
alter IAC4 acmag = 0
alter IAC3 acmag = 1
ac dec 1 1e6 10e6
wrdata core_cap_c3.txt v(xarray.c3) i(VAM3)
alter IAC3 acmag = 0
alter IAC2 acmag = 1
ac dec 1 1e6 10e6
wrdata core_cap_c2.txt v(xarray.c2) i(VAM2)
alter IAC2 acmag = 0
alter IAC1 acmag = 1
ac dec 1 1e6 10e6
wrdata core_cap_c1.txt v(xarray.c1) i(VAM1)
alter IAC1 acmag = 0
alter IAC0 acmag = 1
ac dec 1 1e6 10e6
wrdata core_cap_c0.txt v(xarray.c0) i(VAM0)
alter IAC0 acmag = 0
alter VHOLDP acmag = 1
ac dec 1 1e6 10e6
wrdata core_cap_ioutp.txt v(ioutp) i(VHOLDP)
alter VHOLDP acmag = 0
alter VHOLDN acmag = 1
ac dec 1 1e6 10e6
wrdata core_cap_ioutn.txt v(ioutn) i(VHOLDN)
alter VHOLDN acmag = 0
.endc

.end
