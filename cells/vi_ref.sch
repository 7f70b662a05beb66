v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -380 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -400 140 0 1 {name=p2 lab=VSSA}
C {ipin.sym} -80 -60 0 0 {name=p3 lab=GATE}
C {opin.sym} -160 -10 0 1 {name=p4 lab=SENSE}
C {opin.sym} 580 -120 0 0 {name=p5 lab=IBN}
C {opin.sym} 1040 -120 0 0 {name=p6 lab=IBC}
C {opin.sym} 1600 -120 0 0 {name=p7 lab=IBS}
N -400 -380 2750 -380 {}
N -400 140 2640 140 {}
T {REFERENCE: VREF ACROSS RREF} -200 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MR[7:0] W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -300 20 -330 {}
N 20 -330 20 -380 {}
N -20 -300 -60 -300 {}
N -60 -300 -60 -150 {}
N -60 -150 20 -150 {}
T {reference 20 uA; W/L 10 a unit keeps
VGR >= 0.8 V at 1.62 V, ss, -40 C, res low} -100 -315 0 1 0.2 0.2 {}
N 20 -270 20 -240 {}
C {lab_wire.sym} 20 -250 0 0 {name=l1 sig_type=std_logic lab=PR}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -210 0 0 {name=MRC[7:0] W=40 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -210 0 0 {name=l2 sig_type=std_logic lab=VCR}
N 20 -210 130 -210 {}
N 130 -210 130 -380 {}
T {diode-side cascode, weak inversion for
the least V_SD; L = 2 against DIBL} 160 -225 0 0 0.2 0.2 {}
N 20 -180 20 -90 {}
C {lab_wire.sym} 20 -115 0 0 {name=l3 sig_type=std_logic lab=VGR}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 -60 0 0 {name=MF W=10 L=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
N -20 -60 -80 -60 {}
N 20 -60 130 -60 {}
N 130 -60 130 140 {}
T {native follower, low gate for OTA swing;
drain on the mirror diode} 160 -75 0 0 0.2 0.2 {}
N 20 -30 20 10 {}
N 20 -10 -160 -10 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 20 40 0 0 {name=RREF L=107.53 model=res_high_po_1p41 spiceprefix=X mult=1}
N 20 70 20 140 {}
N 0 40 -30 40 {}
N -30 40 -30 140 {}
T {about 25 kOhm with heads,
full scale 510 uA at tt} 160 25 0 0 0.2 0.2 {}
T {IBN} 480 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=MN[7:0] W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l4 sig_type=std_logic lab=VGR}
N 520 -300 520 -330 {}
N 520 -330 520 -380 {}
T {IBN 20 uA, matches reference} 640 -315 0 0 0.2 0.2 {}
N 520 -270 520 -240 {}
C {lab_wire.sym} 520 -250 0 0 {name=l5 sig_type=std_logic lab=PN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -210 0 0 {name=MNC[7:0] W=40 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -210 0 0 {name=l6 sig_type=std_logic lab=VCR}
N 520 -210 630 -210 {}
N 630 -210 630 -380 {}
T {output cascode, L = 2 against
DIBL; nf = 2 halves the drain
junction to the n-well that
couples VDDA ripple into IBN} 660 -225 0 0 0.2 0.2 {}
N 520 -180 520 -120 {}
N 520 -120 580 -120 {}
T {IBC} 940 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -300 0 0 {name=MC[3:0] W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -300 0 0 {name=l7 sig_type=std_logic lab=VGR}
N 980 -300 980 -330 {}
N 980 -330 980 -380 {}
T {IBC 10 uA} 1100 -315 0 0 0.2 0.2 {}
N 980 -270 980 -240 {}
C {lab_wire.sym} 980 -250 0 0 {name=l8 sig_type=std_logic lab=PC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -210 0 0 {name=MCC[3:0] W=40 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -210 0 0 {name=l9 sig_type=std_logic lab=VCR}
N 980 -210 1090 -210 {}
N 1090 -210 1090 -380 {}
T {output cascode, as MNC} 1120 -225 0 0 0.2 0.2 {}
N 980 -180 980 -120 {}
N 980 -120 1040 -120 {}
T {IBS} 1500 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 -300 0 0 {name=MS[3:0] W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 -300 0 0 {name=l10 sig_type=std_logic lab=VGR}
N 1540 -300 1540 -330 {}
N 1540 -330 1540 -380 {}
T {IBS 10 uA} 1660 -315 0 0 0.2 0.2 {}
N 1540 -270 1540 -240 {}
C {lab_wire.sym} 1540 -250 0 0 {name=l11 sig_type=std_logic lab=PS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 -210 0 0 {name=MSC[3:0] W=40 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 -210 0 0 {name=l12 sig_type=std_logic lab=VCR}
N 1540 -210 1650 -210 {}
N 1650 -210 1650 -380 {}
T {output cascode, as MNC} 1680 -225 0 0 0.2 0.2 {}
N 1540 -180 1540 -120 {}
N 1540 -120 1600 -120 {}
T {CASCODE BIAS VCR} 2080 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -300 0 0 {name=MB1 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 -300 0 0 {name=l13 sig_type=std_logic lab=VGR}
N 2120 -300 2120 -330 {}
N 2120 -330 2120 -380 {}
T {one-unit copy of I_REF
for the cascode bias} 2240 -315 0 0 0.2 0.2 {}
N 2120 -270 2120 -90 {}
C {lab_wire.sym} 2120 -200 0 0 {name=l14 sig_type=std_logic lab=ND}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -60 0 0 {name=MDN W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2080 -60 2060 -60 {}
N 2060 -60 2060 -150 {}
N 2060 -150 2120 -150 {}
N 2120 -60 2120 -30 {}
N 2120 -30 2120 140 {}
T {turnaround diode} 2240 -75 0 0 0.2 0.2 {}
N 2120 -120 2540 -120 {}
N 2540 -120 2540 -60 {}
N 2540 -60 2600 -60 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 -60 0 0 {name=MB3 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2640 -60 2640 -30 {}
N 2640 -30 2640 140 {}
T {VCR sink, I_REF/8} 2780 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2640 -310 0 0 {name=RX L=150 model=res_high_po_0p69 spiceprefix=X mult=1}
N 2640 -340 2640 -380 {}
N 2640 -280 2640 -240 {}
C {lab_wire.sym} 2640 -255 0 0 {name=l15 sig_type=std_logic lab=RXS}
N 2620 -310 2590 -310 {}
C {lab_pin.sym} 2590 -310 0 0 {name=l16 sig_type=std_logic lab=VSSA}
T {I_REF/8 x RX = mirror V_SD,
VREF x RX/(8 RREF), about 0.2 V} 2780 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 -210 0 0 {name=MDR W=40 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2600 -210 2570 -210 {}
N 2570 -210 2570 -150 {}
N 2570 -150 2640 -150 {}
N 2640 -210 2750 -210 {}
N 2750 -210 2750 -380 {}
T {replica of one cascode unit, body on
VDDA like the cascodes: VCR tracks them} 2780 -225 0 0 0.2 0.2 {}
N 2640 -180 2640 -90 {}
C {lab_wire.sym} 2640 -130 0 0 {name=l17 sig_type=std_logic lab=VCR}
