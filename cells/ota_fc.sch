v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -700 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -600 -660 0 1 {name=p2 lab=VSSA}
C {ipin.sym} -600 -600 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -560 0 0 {name=p4 lab=INN}
C {opin.sym} -600 -520 0 1 {name=p5 lab=OUT}
C {ipin.sym} -600 -460 0 0 {name=p6 lab=VGP}
C {ipin.sym} -600 -420 0 0 {name=p7 lab=VCP}
C {ipin.sym} -600 -380 0 0 {name=p8 lab=VCT}
C {ipin.sym} -600 -340 0 0 {name=p9 lab=VGN}
C {ipin.sym} -600 -300 0 0 {name=p10 lab=VGS}
C {ipin.sym} -600 -260 0 0 {name=p11 lab=VCN}
C {opin.sym} -600 -220 0 1 {name=p12 lab=VLOW}
T {TAIL AND INPUT PAIR} -100 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -640 0 0 {name=MT[3:0] W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -20 -640 -40 -640 {}
C {lab_pin.sym} -40 -640 0 0 {name=l13 sig_type=std_logic lab=VGP}
N 20 -610 20 -590 {}
C {lab_pin.sym} 20 -590 0 1 {name=l14 sig_type=std_logic lab=TL}
N 20 -670 20 -690 {}
C {lab_pin.sym} 20 -690 0 1 {name=l15 sig_type=std_logic lab=VDDA}
N 20 -640 60 -640 {}
C {lab_pin.sym} 60 -640 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {tail 4 I_B, mirror units of ota_bias} 90 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=MTC[3:0] W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -20 -500 -40 -500 {}
C {lab_pin.sym} -40 -500 0 0 {name=l17 sig_type=std_logic lab=VCT}
N 20 -470 20 -450 {}
C {lab_pin.sym} 20 -450 0 1 {name=l18 sig_type=std_logic lab=TAIL}
N 20 -530 20 -550 {}
C {lab_pin.sym} 20 -550 0 1 {name=l19 sig_type=std_logic lab=TL}
N 20 -500 60 -500 {}
C {lab_pin.sym} 60 -500 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {tail cascode for supply rejection;
its own gate bias VCT} 90 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -340 0 0 {name=M1[7:0] W=40 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -20 -340 -40 -340 {}
C {lab_pin.sym} -40 -340 0 0 {name=l21 sig_type=std_logic lab=INP}
N 20 -310 20 -290 {}
C {lab_pin.sym} 20 -290 0 1 {name=l22 sig_type=std_logic lab=FA}
N 20 -370 20 -390 {}
C {lab_pin.sym} 20 -390 0 1 {name=l23 sig_type=std_logic lab=TAIL}
N 20 -340 60 -340 {}
C {lab_pin.sym} 60 -340 0 1 {name=l24 sig_type=std_logic lab=TAIL}
T {input pair, weak inversion; 640 um2 a side
for an input offset sigma near 0.9 mV} 90 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -180 0 0 {name=M2[7:0] W=40 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -20 -180 -40 -180 {}
C {lab_pin.sym} -40 -180 0 0 {name=l25 sig_type=std_logic lab=INN}
N 20 -150 20 -130 {}
C {lab_pin.sym} 20 -130 0 1 {name=l26 sig_type=std_logic lab=FB}
N 20 -210 20 -230 {}
C {lab_pin.sym} 20 -230 0 1 {name=l27 sig_type=std_logic lab=TAIL}
N 20 -180 60 -180 {}
C {lab_pin.sym} 60 -180 0 1 {name=l28 sig_type=std_logic lab=TAIL}
T {matched to M1, bulk on tail} 90 -195 0 0 0.2 0.2 {}
T {FOLDING BRANCH A} 700 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -640 0 0 {name=MLA W=80 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 780 -640 760 -640 {}
C {lab_pin.sym} 760 -640 0 0 {name=l29 sig_type=std_logic lab=XA}
N 820 -610 820 -590 {}
C {lab_pin.sym} 820 -590 0 1 {name=l30 sig_type=std_logic lab=LA}
N 820 -670 820 -690 {}
C {lab_pin.sym} 820 -690 0 1 {name=l31 sig_type=std_logic lab=VDDA}
N 820 -640 860 -640 {}
C {lab_pin.sym} 860 -640 0 1 {name=l32 sig_type=std_logic lab=VDDA}
T {load mirror: wide for a low V_dsat, so the
output reaches within 0.3 V of VDDA at ff, 125 C} 890 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -500 0 0 {name=MLCA W=80 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 780 -500 760 -500 {}
C {lab_pin.sym} 760 -500 0 0 {name=l33 sig_type=std_logic lab=VCP}
N 820 -470 820 -450 {}
C {lab_pin.sym} 820 -450 0 1 {name=l34 sig_type=std_logic lab=XA}
N 820 -530 820 -550 {}
C {lab_pin.sym} 820 -550 0 1 {name=l35 sig_type=std_logic lab=LA}
N 820 -500 860 -500 {}
C {lab_pin.sym} 860 -500 0 1 {name=l36 sig_type=std_logic lab=VDDA}
T {wide-swing load cascode, replicated in ota_bias} 890 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -340 0 0 {name=MCA W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 780 -340 760 -340 {}
C {lab_pin.sym} 760 -340 0 0 {name=l37 sig_type=std_logic lab=VCN}
N 820 -370 820 -390 {}
C {lab_pin.sym} 820 -390 0 1 {name=l38 sig_type=std_logic lab=XA}
N 820 -310 820 -290 {}
C {lab_pin.sym} 820 -290 0 1 {name=l39 sig_type=std_logic lab=FA}
N 820 -340 860 -340 {}
C {lab_pin.sym} 860 -340 0 1 {name=l40 sig_type=std_logic lab=VSSA}
T {folding cascode, I_B} 890 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -180 0 0 {name=MSA[2:0] W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 780 -180 760 -180 {}
C {lab_pin.sym} 760 -180 0 0 {name=l41 sig_type=std_logic lab=VGS}
N 820 -210 820 -230 {}
C {lab_pin.sym} 820 -230 0 1 {name=l42 sig_type=std_logic lab=FA}
N 820 -150 820 -130 {}
C {lab_pin.sym} 820 -130 0 1 {name=l43 sig_type=std_logic lab=SA}
N 820 -180 860 -180 {}
C {lab_pin.sym} 860 -180 0 1 {name=l44 sig_type=std_logic lab=VSSA}
T {folding sink 3 I_B} 890 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 -20 0 0 {name=RSA L=115.93 model=res_high_po_1p41 spiceprefix=X mult=1}
N 800 -50 800 -70 {}
C {lab_pin.sym} 800 -70 0 1 {name=l45 sig_type=std_logic lab=SA}
N 800 10 800 30 {}
C {lab_pin.sym} 800 30 0 1 {name=l46 sig_type=std_logic lab=VSSA}
N 780 -20 760 -20 {}
C {lab_pin.sym} 760 -20 0 0 {name=l47 sig_type=std_logic lab=VSSA}
T {a third of the bias leg's RDS: about 0.2 V;
degeneration cuts the sinks' share of the offset} 890 -35 0 0 0.2 0.2 {}
T {FOLDING BRANCH B AND OUTPUT} 1500 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -640 0 0 {name=MLB W=80 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1580 -640 1560 -640 {}
C {lab_pin.sym} 1560 -640 0 0 {name=l48 sig_type=std_logic lab=XA}
N 1620 -610 1620 -590 {}
C {lab_pin.sym} 1620 -590 0 1 {name=l49 sig_type=std_logic lab=LB}
N 1620 -670 1620 -690 {}
C {lab_pin.sym} 1620 -690 0 1 {name=l50 sig_type=std_logic lab=VDDA}
N 1620 -640 1660 -640 {}
C {lab_pin.sym} 1660 -640 0 1 {name=l51 sig_type=std_logic lab=VDDA}
T {load mirror, as MLA} 1690 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -500 0 0 {name=MLCB W=80 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1580 -500 1560 -500 {}
C {lab_pin.sym} 1560 -500 0 0 {name=l52 sig_type=std_logic lab=VCP}
N 1620 -470 1620 -450 {}
C {lab_pin.sym} 1620 -450 0 1 {name=l53 sig_type=std_logic lab=OUT}
N 1620 -530 1620 -550 {}
C {lab_pin.sym} 1620 -550 0 1 {name=l54 sig_type=std_logic lab=LB}
N 1620 -500 1660 -500 {}
C {lab_pin.sym} 1660 -500 0 1 {name=l55 sig_type=std_logic lab=VDDA}
T {output cascode, as MLCA} 1690 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -340 0 0 {name=MCB W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1580 -340 1560 -340 {}
C {lab_pin.sym} 1560 -340 0 0 {name=l56 sig_type=std_logic lab=VCN}
N 1620 -370 1620 -390 {}
C {lab_pin.sym} 1620 -390 0 1 {name=l57 sig_type=std_logic lab=OUT}
N 1620 -310 1620 -290 {}
C {lab_pin.sym} 1620 -290 0 1 {name=l58 sig_type=std_logic lab=FB}
N 1620 -340 1660 -340 {}
C {lab_pin.sym} 1660 -340 0 1 {name=l59 sig_type=std_logic lab=VSSA}
T {folding cascode, I_B} 1690 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -180 0 0 {name=MSB[2:0] W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1580 -180 1560 -180 {}
C {lab_pin.sym} 1560 -180 0 0 {name=l60 sig_type=std_logic lab=VGS}
N 1620 -210 1620 -230 {}
C {lab_pin.sym} 1620 -230 0 1 {name=l61 sig_type=std_logic lab=FB}
N 1620 -150 1620 -130 {}
C {lab_pin.sym} 1620 -130 0 1 {name=l62 sig_type=std_logic lab=SB}
N 1620 -180 1660 -180 {}
C {lab_pin.sym} 1660 -180 0 1 {name=l63 sig_type=std_logic lab=VSSA}
T {folding sink 3 I_B} 1690 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 -20 0 0 {name=RSB L=115.93 model=res_high_po_1p41 spiceprefix=X mult=1}
N 1600 -50 1600 -70 {}
C {lab_pin.sym} 1600 -70 0 1 {name=l64 sig_type=std_logic lab=SB}
N 1600 10 1600 30 {}
C {lab_pin.sym} 1600 30 0 1 {name=l65 sig_type=std_logic lab=VSSA}
N 1580 -20 1560 -20 {}
C {lab_pin.sym} 1560 -20 0 0 {name=l66 sig_type=std_logic lab=VSSA}
T {as RSA} 1690 -35 0 0 0.2 0.2 {}
T {OUT drives the reference's gate line, whose own MIM to VDDA
is the compensation: no capacitor from OUT to VSSA here} 1500 120 0 0 0.2 0.2 {}
T {SLEW ASSIST} 2300 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -640 0 0 {name=MQT W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2380 -640 2360 -640 {}
C {lab_pin.sym} 2360 -640 0 0 {name=l67 sig_type=std_logic lab=VGP}
N 2420 -610 2420 -590 {}
C {lab_pin.sym} 2420 -590 0 1 {name=l68 sig_type=std_logic lab=QT}
N 2420 -670 2420 -690 {}
C {lab_pin.sym} 2420 -690 0 1 {name=l69 sig_type=std_logic lab=VDDA}
N 2420 -640 2460 -640 {}
C {lab_pin.sym} 2460 -640 0 1 {name=l70 sig_type=std_logic lab=VDDA}
T {comparator tail, I_B} 2490 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -500 0 0 {name=MQA W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2380 -500 2360 -500 {}
C {lab_pin.sym} 2360 -500 0 0 {name=l71 sig_type=std_logic lab=INP}
N 2420 -470 2420 -450 {}
C {lab_pin.sym} 2420 -450 0 1 {name=l72 sig_type=std_logic lab=EN}
N 2420 -530 2420 -550 {}
C {lab_pin.sym} 2420 -550 0 1 {name=l73 sig_type=std_logic lab=QT}
N 2420 -500 2460 -500 {}
C {lab_pin.sym} 2460 -500 0 1 {name=l74 sig_type=std_logic lab=QT}
T {one unit against four: EN rises only while INP
sits about 2.8 nkT/q (0.07 to 0.12 V) below INN} 2490 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -500 0 0 {name=MQB[3:0] W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2880 -500 2860 -500 {}
C {lab_pin.sym} 2860 -500 0 0 {name=l75 sig_type=std_logic lab=INN}
N 2920 -470 2920 -450 {}
C {lab_pin.sym} 2920 -450 0 1 {name=l76 sig_type=std_logic lab=QB}
N 2920 -530 2920 -550 {}
C {lab_pin.sym} 2920 -550 0 1 {name=l77 sig_type=std_logic lab=QT}
N 2920 -500 2960 -500 {}
C {lab_pin.sym} 2960 -500 0 1 {name=l78 sig_type=std_logic lab=QT}
T {four units on INN} 2990 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -340 0 0 {name=MQN1 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2880 -340 2860 -340 {}
C {lab_pin.sym} 2860 -340 0 0 {name=l79 sig_type=std_logic lab=QB}
N 2920 -370 2920 -390 {}
C {lab_pin.sym} 2920 -390 0 1 {name=l80 sig_type=std_logic lab=QB}
N 2920 -310 2920 -290 {}
C {lab_pin.sym} 2920 -290 0 1 {name=l81 sig_type=std_logic lab=VSSA}
N 2920 -340 2960 -340 {}
C {lab_pin.sym} 2960 -340 0 1 {name=l82 sig_type=std_logic lab=VSSA}
T {diode of the INN side} 2990 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -340 0 0 {name=MQN2[3:0] W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2380 -340 2360 -340 {}
C {lab_pin.sym} 2360 -340 0 0 {name=l83 sig_type=std_logic lab=QB}
N 2420 -370 2420 -390 {}
C {lab_pin.sym} 2420 -390 0 1 {name=l84 sig_type=std_logic lab=EN}
N 2420 -310 2420 -290 {}
C {lab_pin.sym} 2420 -290 0 1 {name=l85 sig_type=std_logic lab=VSSA}
N 2420 -340 2460 -340 {}
C {lab_pin.sym} 2460 -340 0 1 {name=l86 sig_type=std_logic lab=VSSA}
T {four times the INN side's current} 2490 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -180 0 0 {name=MAS W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2380 -180 2360 -180 {}
C {lab_pin.sym} 2360 -180 0 0 {name=l87 sig_type=std_logic lab=EN}
N 2420 -210 2420 -230 {}
C {lab_pin.sym} 2420 -230 0 1 {name=l88 sig_type=std_logic lab=OUT}
N 2420 -150 2420 -130 {}
C {lab_pin.sym} 2420 -130 0 1 {name=l89 sig_type=std_logic lab=AL}
N 2420 -180 2460 -180 {}
C {lab_pin.sym} 2460 -180 0 1 {name=l90 sig_type=std_logic lab=VSSA}
T {pulls the gate line down after power-up
until SENSE nears VREF; off at VREF = 0} 2490 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -20 0 0 {name=MAL[7:0] W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2380 -20 2360 -20 {}
C {lab_pin.sym} 2360 -20 0 0 {name=l91 sig_type=std_logic lab=VGN}
N 2420 -50 2420 -70 {}
C {lab_pin.sym} 2420 -70 0 1 {name=l92 sig_type=std_logic lab=AL}
N 2420 10 2420 30 {}
C {lab_pin.sym} 2420 30 0 1 {name=l93 sig_type=std_logic lab=VSSA}
N 2420 -20 2460 -20 {}
C {lab_pin.sym} 2460 -20 0 1 {name=l94 sig_type=std_logic lab=VSSA}
T {limits the pull to 8 I_B} 2490 -35 0 0 0.2 0.2 {}
T {VREF-LOW CLAMP} 3500 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -640 0 0 {name=MXP W=1 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3580 -640 3560 -640 {}
C {lab_pin.sym} 3560 -640 0 0 {name=l95 sig_type=std_logic lab=VGP}
N 3620 -610 3620 -590 {}
C {lab_pin.sym} 3620 -590 0 1 {name=l96 sig_type=std_logic lab=VLOW}
N 3620 -670 3620 -690 {}
C {lab_pin.sym} 3620 -690 0 1 {name=l97 sig_type=std_logic lab=VDDA}
N 3620 -640 3660 -640 {}
C {lab_pin.sym} 3660 -640 0 1 {name=l98 sig_type=std_logic lab=VDDA}
T {weak pull-up, about I_B / 20} 3690 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 -480 0 0 {name=MVD W=80 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 3580 -480 3560 -480 {}
C {lab_pin.sym} 3560 -480 0 0 {name=l99 sig_type=std_logic lab=INN}
N 3620 -510 3620 -530 {}
C {lab_pin.sym} 3620 -530 0 1 {name=l100 sig_type=std_logic lab=VLOW}
N 3620 -450 3620 -430 {}
C {lab_pin.sym} 3620 -430 0 1 {name=l101 sig_type=std_logic lab=VSSA}
N 3620 -480 3660 -480 {}
C {lab_pin.sym} 3660 -480 0 1 {name=l102 sig_type=std_logic lab=VSSA}
T {VREF detector: sinks far more than MXP once VREF
is a few tenths of a volt up, well below its 0.5 V} 3690 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 -640 0 0 {name=MOP W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 4180 -640 4160 -640 {}
C {lab_pin.sym} 4160 -640 0 0 {name=l103 sig_type=std_logic lab=VGP}
N 4220 -610 4220 -590 {}
C {lab_pin.sym} 4220 -590 0 1 {name=l104 sig_type=std_logic lab=VON}
N 4220 -670 4220 -690 {}
C {lab_pin.sym} 4220 -690 0 1 {name=l105 sig_type=std_logic lab=VDDA}
N 4220 -640 4260 -640 {}
C {lab_pin.sym} 4260 -640 0 1 {name=l106 sig_type=std_logic lab=VDDA}
T {weak pull-up of VON} 4290 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -480 0 0 {name=MON W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4180 -480 4160 -480 {}
C {lab_pin.sym} 4160 -480 0 0 {name=l107 sig_type=std_logic lab=VLOW}
N 4220 -510 4220 -530 {}
C {lab_pin.sym} 4220 -530 0 1 {name=l108 sig_type=std_logic lab=VON}
N 4220 -450 4220 -430 {}
C {lab_pin.sym} 4220 -430 0 1 {name=l109 sig_type=std_logic lab=VSSA}
N 4220 -480 4260 -480 {}
C {lab_pin.sym} 4260 -480 0 1 {name=l110 sig_type=std_logic lab=VSSA}
T {inverts VLOW} 4290 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -300 0 0 {name=MEN W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3580 -300 3560 -300 {}
C {lab_pin.sym} 3560 -300 0 0 {name=l111 sig_type=std_logic lab=VLOW}
N 3620 -330 3620 -350 {}
C {lab_pin.sym} 3620 -350 0 1 {name=l112 sig_type=std_logic lab=EN}
N 3620 -270 3620 -250 {}
C {lab_pin.sym} 3620 -250 0 1 {name=l113 sig_type=std_logic lab=VSSA}
N 3620 -300 3660 -300 {}
C {lab_pin.sym} 3660 -300 0 1 {name=l114 sig_type=std_logic lab=VSSA}
T {holds the slew assist off while VREF is low,
where its own pair starves as well} 3690 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 -320 0 0 {name=MPU W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 4180 -320 4160 -320 {}
C {lab_pin.sym} 4160 -320 0 0 {name=l115 sig_type=std_logic lab=VON}
N 4220 -290 4220 -270 {}
C {lab_pin.sym} 4220 -270 0 1 {name=l116 sig_type=std_logic lab=OUT}
N 4220 -350 4220 -370 {}
C {lab_pin.sym} 4220 -370 0 1 {name=l117 sig_type=std_logic lab=VDDA}
N 4220 -320 4260 -320 {}
C {lab_pin.sym} 4260 -320 0 1 {name=l118 sig_type=std_logic lab=VDDA}
T {holds the gate line at VDDA while VREF is low: the
input pair starves at a common mode near 0 V and
would leave the reference partly on} 4290 -335 0 0 0.2 0.2 {}
