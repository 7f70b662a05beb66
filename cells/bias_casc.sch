v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -300 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -500 -270 0 1 {name=p2 lab=VSSA}
C {iopin.sym} -500 -240 0 1 {name=p3 lab=IBN}
C {iopin.sym} -500 -210 0 1 {name=p4 lab=IBC}
C {iopin.sym} -500 -180 0 1 {name=p5 lab=IBS}
C {iopin.sym} -500 -150 0 1 {name=p6 lab=VBN}
C {iopin.sym} -500 -120 0 1 {name=p7 lab=VBC}
C {iopin.sym} -500 -90 0 1 {name=p8 lab=VSWL}
T {UNIT REPLICA FOR VBN} -300 -420 0 0 0.30 0.30 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -250 0 0 {name=REPLICA_CASC W=12 L=0.5 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -280 0 1 {name=l1 lab=IBN}
C {lab_pin.sym} -220 -250 0 0 {name=l2 lab=VBC}
C {lab_pin.sym} -180 -220 0 1 {name=l3 lab=replica_drain}
C {lab_pin.sym} -180 -250 0 1 {name=l4 lab=VSSA}
T {cascode replica at 5/3 of the array's density:
its drain sits about 20 mV below the
unit drains and it keeps 90 mV above
V_dsat at ff 125 C 1.98 V} -260 -205 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -50 0 0 {name=REPLICA[9:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -80 0 1 {name=l5 lab=replica_drain}
C {lab_pin.sym} -220 -50 0 0 {name=l6 lab=IBN}
C {lab_pin.sym} -180 -20 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} -180 -50 0 1 {name=l8 lab=VSSA}
T {10 units: 20 uA sets 2 uA a unit} -260 -5 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 100 -150 0 0 {name=RFILT W=1.41 L=59.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -180 0 1 {name=l9 lab=IBN}
C {lab_pin.sym} 100 -120 0 1 {name=l10 lab=VBN}
C {lab_pin.sym} 80 -150 0 0 {name=l11 lab=VSSA}
T {14 kohm into 37 pF of array gates:
tau 0.77 us with the replica's 7 kohm} 40 -105 0 0 0.20 0.20 {}
T {IBC TURNED TO A VDDA SOURCE} 350 -420 0 0 0.30 0.30 {}
C {sky130_fd_pr/nfet_01v8.sym} 430 -250 0 0 {name=NIC_IN W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 450 -280 0 1 {name=l12 lab=IBC}
C {lab_pin.sym} 410 -250 0 0 {name=l13 lab=IBC}
C {lab_pin.sym} 450 -220 0 1 {name=l14 lab=VSSA}
C {lab_pin.sym} 450 -250 0 1 {name=l15 lab=VSSA}
T {diode: holds the IBC pin at
0.72-0.82 V, under 1.07 V} 370 -205 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 430 -50 0 0 {name=NIC_OUT W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 450 -80 0 1 {name=l16 lab=pdiode}
C {lab_pin.sym} 410 -50 0 0 {name=l17 lab=IBC}
C {lab_pin.sym} 450 -20 0 1 {name=l18 lab=VSSA}
C {lab_pin.sym} 450 -50 0 1 {name=l19 lab=VSSA}
T {1:1, 10 uA into the PMOS diode} 370 -5 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -250 0 0 {name=PIC_IN W=200 L=8 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -280 0 1 {name=l20 lab=VDDA}
C {lab_pin.sym} 680 -250 0 0 {name=l21 lab=pdiode}
C {lab_pin.sym} 720 -220 0 1 {name=l22 lab=pdiode}
C {lab_pin.sym} 720 -250 0 1 {name=l23 lab=VDDA}
T {lvt diode, 5 um fingers, L = 8 um for
output resistance: V_SG small enough
for NIC_OUT at ss -40 C, 1.52 V} 640 -205 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -50 0 0 {name=PIC_VBC W=160 L=8 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -80 0 1 {name=l24 lab=VDDA}
C {lab_pin.sym} 680 -50 0 0 {name=l25 lab=pdiode}
C {lab_pin.sym} 720 -20 0 1 {name=l26 lab=VBC}
C {lab_pin.sym} 720 -50 0 1 {name=l27 lab=VDDA}
T {8 uA into the VBC replica; wide for
low V_dsat: saturated with VBC at
1.2 V and VDDA at 1.52 V} 640 -5 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 150 0 0 {name=PIC_VOV W=160 L=8 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l28 lab=VDDA}
C {lab_pin.sym} 680 150 0 0 {name=l29 lab=pdiode}
C {lab_pin.sym} 720 180 0 1 {name=l30 lab=vov_top}
C {lab_pin.sym} 720 150 0 1 {name=l31 lab=VDDA}
T {8 uA into the V_ov source; L = 8 um: at
L = 2 um its current moved 4 % with 0.2 V
of ripple, 18 mV p-p on vov_top} 640 195 0 0 0.20 0.20 {}
T {UNIT V_OV PLUS ABOUT 0.25 V} 950 -420 0 0 0.30 0.30 {}
C {sky130_fd_pr/res_high_po.sym} 1050 -250 0 0 {name=RVOV W=1.41 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1050 -280 0 1 {name=l32 lab=vov_top}
C {lab_pin.sym} 1050 -220 0 1 {name=l33 lab=vov_foot}
C {lab_pin.sym} 1030 -250 0 0 {name=l34 lab=VSSA}
T {55 kohm, 0.44 V at 8 uA; the same poly
as R_REF, so I*R holds over corners} 990 -205 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1030 -50 0 0 {name=VOV_DIODE[3:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1050 -80 0 1 {name=l35 lab=vov_foot}
C {lab_pin.sym} 1010 -50 0 0 {name=l36 lab=vov_foot}
C {lab_pin.sym} 1050 -20 0 1 {name=l37 lab=VSSA}
C {lab_pin.sym} 1050 -50 0 1 {name=l38 lab=VSSA}
T {4 units at 2 uA: V_GS of a unit} 970 -5 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1030 150 0 0 {name=FOLLOWER[19:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1050 120 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 1010 150 0 0 {name=l40 lab=vov_top}
C {lab_pin.sym} 1050 180 0 1 {name=l41 lab=vbc_src}
C {lab_pin.sym} 1050 150 0 1 {name=l42 lab=VSSA}
T {20 units at about 0.17 uA each, near V_th:
vbc_src = unit V_GS + I*R - V_GS(follower)
= V_ov + 0.19 to 0.28 V over the corners} 970 195 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1030 350 0 0 {name=NIC_SINK W=4.8 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1050 320 0 1 {name=l43 lab=vbc_src}
C {lab_pin.sym} 1010 350 0 0 {name=l44 lab=IBC}
C {lab_pin.sym} 1050 380 0 1 {name=l45 lab=VSSA}
C {lab_pin.sym} 1050 350 0 1 {name=l46 lab=VSSA}
T {sinks 12 uA: 8 uA of the replica,
3-4 uA of the follower} 970 395 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 550 0 0 {name=CVOV[1:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 520 0 1 {name=l200 lab=vov_top}
C {lab_pin.sym} 1050 580 0 1 {name=l201 lab=VSSA}
T {2 x 1.8 pF: with RVOV a pole at
0.8 MHz on the supply's path in} 990 595 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 750 0 0 {name=CSRC[1:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 720 0 1 {name=l202 lab=vbc_src}
C {lab_pin.sym} 1050 780 0 1 {name=l203 lab=VSSA}
T {2 x 1.8 pF on the follower's
12 kohm output} 990 795 0 0 0.20 0.20 {}
T {CASCODE BIAS VBC} 1350 -420 0 0 0.30 0.30 {}
C {sky130_fd_pr/nfet_01v8.sym} 1430 -250 0 0 {name=VBC_REPLICA W=8 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1450 -280 0 1 {name=l47 lab=VBC}
C {lab_pin.sym} 1410 -250 0 0 {name=l48 lab=VBC}
C {lab_pin.sym} 1450 -220 0 1 {name=l49 lab=vbc_src}
C {lab_pin.sym} 1450 -250 0 1 {name=l50 lab=VSSA}
T {diode at the array cascode's density and
finger: VBC - V_GS puts the unit drains
at vbc_src} 1370 -205 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1430 -50 0 0 {name=CVBC[3:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1430 -80 0 1 {name=l51 lab=VBC}
C {lab_pin.sym} 1430 -20 0 1 {name=l52 lab=VSSA}
T {4 x 1.8 pF against the cascodes'
C_gd kicks, with the replica's 1/g_m} 1370 -5 0 0 0.20 0.20 {}
T {SWITCH LOW RAIL VSWL} 1750 -420 0 0 0.30 0.30 {}
C {sky130_fd_pr/nfet_01v8.sym} 1830 -250 0 0 {name=NIS_IN W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1850 -280 0 1 {name=l53 lab=IBS}
C {lab_pin.sym} 1810 -250 0 0 {name=l54 lab=IBS}
C {lab_pin.sym} 1850 -220 0 1 {name=l55 lab=VSSA}
C {lab_pin.sym} 1850 -250 0 1 {name=l56 lab=VSSA}
T {diode: holds the IBS pin under 1.07 V} 1770 -205 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1830 -50 0 0 {name=NIS_SHIFT W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1850 -80 0 1 {name=l57 lab=swl_gate}
C {lab_pin.sym} 1810 -50 0 0 {name=l58 lab=IBS}
C {lab_pin.sym} 1850 -20 0 1 {name=l59 lab=VSSA}
C {lab_pin.sym} 1850 -50 0 1 {name=l60 lab=VSSA}
T {10 uA through RSHIFT} 1770 -5 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 2100 -250 0 0 {name=RSHIFT W=1.41 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -280 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 2100 -220 0 1 {name=l62 lab=swl_gate}
C {lab_pin.sym} 2080 -250 0 0 {name=l63 lab=VSSA}
T {35 kohm: the replica gate 0.35 V
below VDDA, where the on-gates sit} 2040 -205 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -50 0 0 {name=SWL_REPLICA W=5 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 -80 0 1 {name=l64 lab=VDDA}
C {lab_pin.sym} 2060 -50 0 0 {name=l65 lab=swl_gate}
C {lab_pin.sym} 2100 -20 0 1 {name=l66 lab=VSWL}
C {lab_pin.sym} 2100 -50 0 1 {name=l67 lab=VSSA}
T {half a 16-unit switch at half its
current: VSWL = cell node - 0.3 V,
off V_GS -0.23 to -0.33 V over corners} 2020 -5 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1830 150 0 0 {name=NIS_SINK W=6 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1850 120 0 1 {name=l68 lab=VSWL}
C {lab_pin.sym} 1810 150 0 0 {name=l69 lab=IBS}
C {lab_pin.sym} 1850 180 0 1 {name=l70 lab=VSSA}
C {lab_pin.sym} 1850 150 0 1 {name=l71 lab=VSSA}
T {sinks 15 uA: the replica's current
and the drivers' gate charge} 1770 195 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 150 0 0 {name=CSWL[2:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 120 0 1 {name=l72 lab=VSWL}
C {lab_pin.sym} 2100 180 0 1 {name=l73 lab=VDDA}
T {3 x 1.8 pF to VDDA: VSWL
rides the supply as the cell
nodes do, and takes gate charge} 2040 195 0 0 0.20 0.20 {}
T {Every input pin sinks into an NMOS diode (IBN, IBC, IBS at 0.72-0.85 V), so the reference's PMOS mirrors keep their
V_SD at the 1.52 V ripple trough. VBC and VSWL are sourced from VDDA through saturated mirrors and replicas.} -300 950 0 0 0.20 0.20 {}
