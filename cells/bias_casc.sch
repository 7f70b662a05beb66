v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -700 40 0 1 {name=p2 lab=VSSA}
C {iopin.sym} -160 -300 0 1 {name=p3 lab=IBN}
C {iopin.sym} 460 -150 0 1 {name=p4 lab=IBC}
C {iopin.sym} 3900 -150 0 1 {name=p5 lab=IBS}
C {iopin.sym} 300 -150 0 0 {name=p6 lab=VBN}
C {iopin.sym} 3400 -280 0 0 {name=p7 lab=VBC}
C {iopin.sym} 4700 -200 0 0 {name=p8 lab=VSWL}
C {ipin.sym} -700 300 0 0 {name=p9 lab=PD}
N -700 -400 4560 -400 {}
N -700 40 4420 40 {}
T {VBN HELD UNTIL VBC IS UP} -1700 -520 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_01v8.sym} -1580 -330 0 0 {name=HOLD_PULLUP W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N -1560 -360 -1560 -400 {}
C {lab_pin.sym} -1560 -400 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -1600 -330 0 0 {name=l19 sig_type=std_logic lab=VSSA}
N -1560 -330 -1520 -330 {}
C {lab_pin.sym} -1520 -330 0 1 {name=l20 sig_type=std_logic lab=VDDA}
N -1560 -300 -1560 -230 {}
C {lab_wire.sym} -1560 -265 0 0 {name=l21 sig_type=std_logic lab=hold}
T {about 0.5 uA from VDDA, there as
soon as the supply is, whatever
the reference does} -1470 -410 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} -1580 -200 0 0 {name=HOLD_SENSE W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1600 -200 0 0 {name=l22 sig_type=std_logic lab=VBC}
N -1560 -200 -1520 -200 {}
C {lab_pin.sym} -1520 -200 0 1 {name=l23 sig_type=std_logic lab=VSSA}
N -1560 -170 -1560 -100 {}
C {lab_pin.sym} -1560 -100 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {lets go once VBC passes about
0.6 to 0.7 V, against its final
1.3 V: the cascodes conduct
before VBN rises} -1620 -215 0 1 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -200 0 0 {name=HOLD_SWITCH W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N -1280 -230 -1280 -260 {}
C {lab_pin.sym} -1280 -260 0 1 {name=l25 sig_type=std_logic lab=IBN}
C {lab_pin.sym} -1320 -200 0 0 {name=l26 sig_type=std_logic lab=hold}
N -1280 -200 -1240 -200 {}
C {lab_pin.sym} -1240 -200 0 1 {name=l27 sig_type=std_logic lab=VSSA}
N -1280 -170 -1280 -100 {}
C {lab_pin.sym} -1280 -100 0 1 {name=l28 sig_type=std_logic lab=VSSA}
T {replica gate to VSSA while
held; 60 pA at ff 125 C
once released} -1230 -160 0 0 0.20 0.20 {}
T {REPLICA KEEPER} -1000 -520 0 0 0.30 0.30 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 -220 0 0 {name=KEEPER W=20 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N -880 -250 -880 -300 {}
N -920 -220 -920 -300 {}
N -920 -300 -880 -300 {}
C {lab_pin.sym} -880 -300 0 1 {name=l29 sig_type=std_logic lab=IBN}
N -880 -190 -880 -160 {}
C {lab_pin.sym} -880 -160 0 1 {name=l30 sig_type=std_logic lab=replica_drain}
N -880 -220 -840 -220 {}
C {lab_pin.sym} -840 -220 0 1 {name=l31 sig_type=std_logic lab=VSSA}
T {takes IBN round a starved
cascode, so the replica stays
saturated and VBN within a few
mV of its final value; 14 nA at
ff 125 C once started, into the
replica all the same} -1000 -120 0 0 0.20 0.20 {}
T {UNIT REPLICA FOR VBN} -300 -520 0 0 0.30 0.30 {}
N -160 -300 240 -300 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=REPLICA_CASC W=12 L=0.5 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 20 -250 20 -300 {}
C {lab_pin.sym} -20 -220 0 0 {name=l1 sig_type=std_logic lab=VBC}
N 20 -220 140 -220 {}
T {cascode replica at 5/3 of the array's density:
its drain sits about 20 mV below the
unit drains and it keeps 90 mV above
V_dsat at ff 125 C 1.98 V} -130 -255 0 1 0.20 0.20 {}
N 20 -190 20 -130 {}
C {lab_wire.sym} 20 -160 0 0 {name=l2 sig_type=std_logic lab=replica_drain}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=REPLICA[9:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 20 -100 20 -70 {}
N 20 -70 20 40 {}
N -20 -100 -100 -100 {}
N -100 -100 -100 -300 {}
T {10 units: 20 uA sets 2 uA a unit} -130 -115 0 1 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 240 -230 0 0 {name=RFILT W=1.41 L=44.6 model=res_high_po spiceprefix=X mult=1}
N 240 -260 240 -300 {}
N 220 -230 140 -230 {}
N 140 -230 140 40 {}
N 240 -200 240 -150 {}
N 240 -150 300 -150 {}
T {10.5 kohm into 37 pF of array gates: tau 0.65 us
with the replica's 7 kohm. At 7 kohm the reference's
IBN ripple reached the output as about 0.3 LSB at
1 MHz; at 28 kohm the start took 12.4 us at ss -40 C} 340 -250 0 0 0.20 0.20 {}
T {IBC TURNED TO A VDDA SOURCE} 450 -520 0 0 0.30 0.30 {}
N 460 -150 700 -150 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 1 {name=NIC_IN W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 580 -90 580 -150 {}
N 580 -60 580 -30 {}
N 580 -30 580 40 {}
N 620 -60 740 -60 {}
N 700 -150 700 -60 {}
T {diode: holds the IBC pin at
0.72-0.82 V, under 1.07 V} 470 -80 0 1 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -60 0 0 {name=NIC_OUT W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 780 -60 780 -30 {}
N 780 -30 780 40 {}
T {1:1, 10 uA into the PMOS diode} 900 -75 0 0 0.20 0.20 {}
N 780 -90 780 -300 {}
C {lab_wire.sym} 780 -120 0 0 {name=l3 sig_type=std_logic lab=pdiode}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -330 0 1 {name=PIC_IN W=200 L=8 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
N 780 -330 780 -360 {}
N 780 -360 780 -400 {}
N 820 -330 860 -330 {}
N 860 -330 860 -200 {}
N 860 -200 780 -200 {}
T {lvt diode, 20 um fingers (one row with PIC_VOV
and PIC_VBC, interleaved: fewer gate heads on
the n-well hold pdiode to VDDA less), L = 8 um for
output resistance: V_SG small enough
for NIC_OUT at ss -40 C, 1.52 V} 900 -345 0 0 0.20 0.20 {}
T {UNIT V_OV PLUS ABOUT 0.25 V} 1350 -520 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -330 0 0 {name=PIC_VOV W=160 L=8 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -330 0 0 {name=l4 sig_type=std_logic lab=pdiode}
N 1420 -330 1420 -360 {}
N 1420 -360 1420 -400 {}
T {8 uA into the V_ov source; L = 8 um: at
L = 2 um its current moved 4 % with 0.2 V
of ripple, 18 mV p-p on vov_top} 1560 -345 0 0 0.20 0.20 {}
N 1420 -300 1420 -230 {}
N 1420 -270 2200 -270 {}
N 2200 -270 2200 -330 {}
N 2200 -330 2230 -330 {}
C {lab_wire.sym} 1700 -270 0 0 {name=l5 sig_type=std_logic lab=vov_top}
C {sky130_fd_pr/res_high_po.sym} 1420 -200 0 0 {name=RVOV W=1.41 L=240 model=res_high_po spiceprefix=X mult=1}
N 1400 -200 1370 -200 {}
C {lab_pin.sym} 1370 -200 0 0 {name=l6 sig_type=std_logic lab=VSSA}
T {55 kohm, 0.44 V at 8 uA; the same poly
as R_REF, so I*R holds over corners} 1560 -215 0 0 0.20 0.20 {}
N 1420 -170 1420 -110 {}
C {lab_wire.sym} 1420 -140 0 0 {name=l7 sig_type=std_logic lab=vov_foot}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -80 0 0 {name=VOV_DIODE[3:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 1380 -80 1360 -80 {}
N 1360 -80 1360 -130 {}
N 1360 -130 1420 -130 {}
N 1420 -80 1420 -50 {}
N 1420 -50 1420 40 {}
T {4 units at 2 uA: V_GS of a unit} 1560 -95 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 -220 0 0 {name=CVOV[3:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1880 -250 1880 -270 {}
N 1880 -190 1880 40 {}
T {4 x 1.8 pF: with RVOV a pole at
0.4 MHz on the supply's path in} 1970 -215 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 -330 0 0 {name=FOLLOWER[19:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 2270 -360 2270 -400 {}
N 2270 -330 2380 -330 {}
C {lab_pin.sym} 2380 -330 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {20 units at about 0.17 uA each, near V_th:
vbc_src = unit V_GS + I*R - V_GS(follower)
= V_ov + 0.19 to 0.28 V over the corners} 2460 -345 0 0 0.20 0.20 {}
N 2270 -300 2270 -50 {}
C {lab_wire.sym} 2270 -200 0 0 {name=l9 sig_type=std_logic lab=vbc_src}
C {sky130_fd_pr/nfet_01v8.sym} 2250 -20 0 0 {name=NIC_SINK W=4.8 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2230 -20 0 0 {name=l10 sig_type=std_logic lab=IBC}
N 2270 -20 2270 10 {}
N 2270 10 2270 40 {}
T {sinks 12 uA: 8 uA of the replica,
3-4 uA of the follower} 2410 -35 0 0 0.20 0.20 {}
N 2270 -130 3120 -130 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 -80 0 0 {name=CSRC[3:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 2760 -110 2760 -130 {}
N 2760 -50 2760 40 {}
T {4 x 1.8 pF on the follower's
12 kohm output} 2850 -75 0 0 0.20 0.20 {}
T {CASCODE BIAS VBC} 3050 -520 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -330 0 0 {name=PIC_VBC W=160 L=8 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3080 -330 0 0 {name=l11 sig_type=std_logic lab=pdiode}
N 3120 -330 3120 -360 {}
N 3120 -360 3120 -400 {}
T {8 uA into the VBC replica; wide for
low V_dsat: saturated with VBC at
1.2 V and VDDA at 1.52 V} 3460 -355 0 0 0.20 0.20 {}
N 3120 -300 3120 -230 {}
N 3120 -280 3400 -280 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -200 0 0 {name=VBC_REPLICA W=8 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 3080 -200 3060 -200 {}
N 3060 -200 3060 -260 {}
N 3060 -260 3120 -260 {}
N 3120 -170 3120 -130 {}
N 3120 -200 3180 -200 {}
C {lab_pin.sym} 3180 -200 0 1 {name=l12 sig_type=std_logic lab=VSSA}
T {diode at the array cascode's density and
finger: VBC - V_GS puts the unit drains
at vbc_src} 3460 -230 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -200 0 0 {name=CVBC[3:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 3300 -230 3300 -280 {}
N 3300 -170 3300 40 {}
T {4 x 1.8 pF against the cascodes'
C_gd kicks, with the replica's 1/g_m;
8 took the late-VREF start to 8.2 us at ss} 3320 -160 0 0 0.20 0.20 {}
T {SWITCH LOW RAIL VSWL} 3900 -520 0 0 0.30 0.30 {}
N 3900 -150 4100 -150 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -60 0 1 {name=NIS_IN W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 3980 -90 3980 -150 {}
N 3980 -60 3980 -30 {}
N 3980 -30 3980 40 {}
N 4020 -60 4160 -60 {}
N 4100 -150 4100 -60 {}
T {diode: holds the IBS pin under 1.07 V} 3880 -60 0 1 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 4180 -60 0 0 {name=NIS_SHIFT W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 4200 -60 4200 -30 {}
N 4200 -30 4200 40 {}
T {10 uA through RSHIFT} 4220 10 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 4200 -250 0 0 {name=RSHIFT W=1.41 L=150 model=res_high_po spiceprefix=X mult=1}
N 4200 -280 4200 -400 {}
N 4180 -250 4150 -250 {}
C {lab_pin.sym} 4150 -250 0 0 {name=l13 sig_type=std_logic lab=VSSA}
N 4200 -220 4200 -90 {}
C {lab_wire.sym} 4200 -120 0 0 {name=l14 sig_type=std_logic lab=swl_gate}
N 4200 -160 4340 -160 {}
N 4340 -160 4340 -330 {}
N 4340 -330 4380 -330 {}
T {35 kohm: the replica gate 0.35 V
below VDDA, where the on-gates sit} 4090 -265 0 1 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 -330 0 0 {name=SWL_REPLICA W=5 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 4420 -360 4420 -400 {}
N 4420 -330 4530 -330 {}
C {lab_pin.sym} 4530 -330 0 1 {name=l15 sig_type=std_logic lab=VSSA}
T {half a 16-unit switch at half its
current: VSWL = cell node - 0.3 V,
off V_GS -0.23 to -0.33 V over corners} 4760 -345 0 0 0.20 0.20 {}
N 4420 -300 4420 -90 {}
N 4420 -200 4700 -200 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -60 0 0 {name=NIS_SINK W=6 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 -60 0 0 {name=l16 sig_type=std_logic lab=IBS}
N 4420 -60 4420 -30 {}
N 4420 -30 4420 40 {}
T {sinks 15 uA: the replica's current
and the drivers' gate charge} 4560 -75 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4560 -260 2 0 {name=CSWL[2:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 4560 -290 4560 -400 {}
N 4560 -230 4560 -200 {}
T {3 x 1.8 pF to VDDA: VSWL
rides the supply as the cell
nodes do, and takes gate charge} 4760 -250 0 0 0.20 0.20 {}
T {Every input pin sinks into an NMOS diode (IBN, IBC, IBS at 0.72-0.85 V), so the reference's PMOS mirrors keep their
V_SD at the 1.52 V ripple trough. VBC and VSWL are sourced from VDDA through saturated mirrors and replicas.} -300 140 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 300 0 0 {name=MPD_VBN W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N -1280 270 -1280 230 {}
C {lab_pin.sym} -1280 230 0 1 {name=lpd0a sig_type=std_logic lab=VBN}
C {lab_pin.sym} -1320 300 0 0 {name=lpd0b sig_type=std_logic lab=PD}
N -1280 300 -1240 300 {}
C {lab_pin.sym} -1240 300 0 1 {name=lpd0c sig_type=std_logic lab=VSSA}
N -1280 330 -1280 400 {}
C {lab_pin.sym} -1280 400 0 1 {name=lpd0d sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} -900 300 0 0 {name=MPD_VBC W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N -880 270 -880 230 {}
C {lab_pin.sym} -880 230 0 1 {name=lpd1a sig_type=std_logic lab=VBC}
C {lab_pin.sym} -920 300 0 0 {name=lpd1b sig_type=std_logic lab=PD}
N -880 300 -840 300 {}
C {lab_pin.sym} -840 300 0 1 {name=lpd1c sig_type=std_logic lab=VSSA}
N -880 330 -880 400 {}
C {lab_pin.sym} -880 400 0 1 {name=lpd1d sig_type=std_logic lab=VSSA}
T {power-down: PD high takes VBN and VBC to VSSA,
so the units and cascodes are off; L = 0.5 keeps
their off-state leakage far below an LSB} -1400 430 0 0 0.20 0.20 {}
