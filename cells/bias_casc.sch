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
C {sky130_fd_pr/nfet_01v8.sym} -200 -250 0 0 {name=REPLICA_CASC W=20 L=0.5 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -280 0 1 {name=l1 lab=IBN}
C {lab_pin.sym} -220 -250 0 0 {name=l2 lab=VBC}
C {lab_pin.sym} -180 -220 0 1 {name=l3 lab=replica_drain}
C {lab_pin.sym} -180 -250 0 1 {name=l4 lab=VSSA}
T {10 cascode slices of 2 um:
unit V_DS as in the array} -260 -205 0 0 0.20 0.20 {}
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
T {CASCODE BIAS VBC} 350 -420 0 0 0.30 0.30 {}
C {sky130_fd_pr/res_high_po.sym} 450 -250 0 0 {name=RSHIFT W=1.41 L=172.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 -280 0 1 {name=l12 lab=IBC}
C {lab_pin.sym} 450 -220 0 1 {name=l13 lab=vbc_foot}
C {lab_pin.sym} 430 -250 0 0 {name=l14 lab=VSSA}
T {40 kohm: IBC*R = 0.4 V above V_GS,
tracks VREF as R_REF is the same poly} 390 -205 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 430 -50 0 0 {name=VBC_REPLICA[4:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 450 -80 0 1 {name=l15 lab=vbc_foot}
C {lab_pin.sym} 410 -50 0 0 {name=l16 lab=vbc_foot}
C {lab_pin.sym} 450 -20 0 1 {name=l17 lab=VSSA}
C {lab_pin.sym} 450 -50 0 1 {name=l18 lab=VSSA}
T {5 units at 2 uA: V_GS as VBN} 370 -5 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 700 -250 0 0 {name=RVBC W=1.41 L=21.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -280 0 1 {name=l19 lab=IBC}
C {lab_pin.sym} 700 -220 0 1 {name=l20 lab=VBC}
C {lab_pin.sym} 680 -250 0 0 {name=l21 lab=VSSA}
T {5 kohm: keeps the pin
off the decoupled line} 640 -205 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -50 0 0 {name=CVBC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -80 0 1 {name=l22 lab=VBC}
C {lab_pin.sym} 700 -20 0 1 {name=l23 lab=VSSA}
T {1.8 pF: holds VBC
against cell-node kicks} 640 -5 0 0 0.20 0.20 {}
T {SWITCH LOW RAIL VSWL} 950 -420 0 0 0.30 0.30 {}
C {sky130_fd_pr/res_high_po.sym} 1050 -250 0 0 {name=RSWL W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1050 -280 0 1 {name=l24 lab=IBS}
C {lab_pin.sym} 1050 -220 0 1 {name=l25 lab=VSWL}
C {lab_pin.sym} 1030 -250 0 0 {name=l26 lab=VSSA}
T {5 kohm: lifts the IBS pin
50 mV above VSWL} 990 -205 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1030 -50 0 0 {name=SHUNT W=40 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1050 -80 0 1 {name=l27 lab=VSWL}
C {lab_pin.sym} 1010 -50 0 0 {name=l28 lab=VSWL}
C {lab_pin.sym} 1050 -20 0 1 {name=l29 lab=VSSA}
C {lab_pin.sym} 1050 -50 0 1 {name=l30 lab=VSSA}
T {weak inversion at 10 uA:
0.47 V tt, sinks gate charge} 970 -5 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -50 0 0 {name=CSWL[2:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -80 0 1 {name=l31 lab=VSWL}
C {lab_pin.sym} 1300 -20 0 1 {name=l32 lab=VSSA}
T {3 x 1.8 pF: gate charge
of 19 switches} 1240 -5 0 0 0.20 0.20 {}
T {VBC is referenced to VSSA, not to a switch replica, so supply ripple does not reach the unit V_DS.
VDDA is not used inside: every branch runs from the reference's sourced currents (40 uA).} -300 150 0 0 0.22 0.22 {}
