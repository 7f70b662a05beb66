v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -70 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -40 0 0 {name=p3 lab=GATE}
C {opin.sym} -400 -10 0 0 {name=p4 lab=SENSE}
C {opin.sym} -400 20 0 0 {name=p5 lab=VGP}
C {opin.sym} -400 50 0 0 {name=p6 lab=VCP}
C {opin.sym} -400 80 0 0 {name=p7 lab=VGN}
C {opin.sym} -400 110 0 0 {name=p8 lab=VCN}
C {opin.sym} -400 140 0 0 {name=p9 lab=IBN}
C {opin.sym} -400 170 0 0 {name=p10 lab=IBC}
C {opin.sym} -400 200 0 0 {name=p11 lab=IBS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=MF W=10 L=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VGP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {native follower, low gate for OTA swing} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 0 0 0 {name=RREF L=107.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 420 30 0 1 {name=l6 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 400 0 0 0 {name=l7 sig_type=std_logic lab=VSSA}
T {25.0 kOhm with heads, tuned at tt} 400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=MR[7:0] W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l8 sig_type=std_logic lab=PR}
C {lab_pin.sym} 820 0 0 0 {name=l9 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 860 -30 0 1 {name=l10 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 0 0 1 {name=l11 sig_type=std_logic lab=VDDA}
T {reference 20 uA, strong inversion keeps cascode saturated hot} 820 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=MRC[7:0] W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l12 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1240 0 0 0 {name=l13 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1280 -30 0 1 {name=l14 sig_type=std_logic lab=PR}
C {lab_pin.sym} 1280 0 0 1 {name=l15 sig_type=std_logic lab=VDDA}
T {wide-swing cascode, L=4 for output resistance} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MN[7:0] W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l16 sig_type=std_logic lab=PN}
C {lab_pin.sym} -20 260 0 0 {name=l17 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 20 230 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 260 0 1 {name=l19 sig_type=std_logic lab=VDDA}
T {IBN 20 uA, matches reference} -20 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 260 0 0 {name=MNC[7:0] W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l20 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 400 260 0 0 {name=l21 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 440 230 0 1 {name=l22 sig_type=std_logic lab=PN}
C {lab_pin.sym} 440 260 0 1 {name=l23 sig_type=std_logic lab=VDDA}
T {output cascode} 400 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 260 0 0 {name=MC[3:0] W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l24 sig_type=std_logic lab=PC}
C {lab_pin.sym} 820 260 0 0 {name=l25 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 860 230 0 1 {name=l26 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 260 0 1 {name=l27 sig_type=std_logic lab=VDDA}
T {IBC 10 uA} 820 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 260 0 0 {name=MCC[3:0] W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l28 sig_type=std_logic lab=IBC}
C {lab_pin.sym} 1240 260 0 0 {name=l29 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1280 230 0 1 {name=l30 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1280 260 0 1 {name=l31 sig_type=std_logic lab=VDDA}
T {output cascode} 1240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MS[3:0] W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l32 sig_type=std_logic lab=PS}
C {lab_pin.sym} -20 520 0 0 {name=l33 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 20 490 0 1 {name=l34 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 520 0 1 {name=l35 sig_type=std_logic lab=VDDA}
T {IBS 10 uA} -20 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 520 0 0 {name=MSC[3:0] W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 550 0 1 {name=l36 sig_type=std_logic lab=IBS}
C {lab_pin.sym} 400 520 0 0 {name=l37 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 440 490 0 1 {name=l38 sig_type=std_logic lab=PS}
C {lab_pin.sym} 440 520 0 1 {name=l39 sig_type=std_logic lab=VDDA}
T {output cascode} 400 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 520 0 0 {name=MB1 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 550 0 1 {name=l40 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 820 520 0 0 {name=l41 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 860 490 0 1 {name=l42 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 520 0 1 {name=l43 sig_type=std_logic lab=VDDA}
T {uncascoded so VGN starts before VCP} 820 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 520 0 0 {name=MDN W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l44 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1240 520 0 0 {name=l45 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1280 550 0 1 {name=l46 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1280 520 0 1 {name=l47 sig_type=std_logic lab=VSSA}
T {VGN diode, folding sink unit} 1240 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MB2 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l48 sig_type=std_logic lab=PB2}
C {lab_pin.sym} -20 780 0 0 {name=l49 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 20 750 0 1 {name=l50 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 780 0 1 {name=l51 sig_type=std_logic lab=VDDA}
T {VCN feed 2.5 uA} -20 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 780 0 0 {name=MB2C W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=l52 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 400 780 0 0 {name=l53 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 440 750 0 1 {name=l54 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 440 780 0 1 {name=l55 sig_type=std_logic lab=VDDA}
T {feed cascode} 400 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 780 0 0 {name=MDC W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l56 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 820 780 0 0 {name=l57 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 860 810 0 1 {name=l58 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 860 780 0 1 {name=l59 sig_type=std_logic lab=VSSA}
T {VCN diode, folding nodes near 0.3 V} 820 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 780 0 0 {name=MB3 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l60 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1240 780 0 0 {name=l61 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1280 810 0 1 {name=l62 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1280 780 0 1 {name=l63 sig_type=std_logic lab=VSSA}
T {VCP sink 2.5 uA} 1240 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=MDP W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l64 sig_type=std_logic lab=VCP}
C {lab_pin.sym} -20 1040 0 0 {name=l65 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 1010 0 1 {name=l66 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1040 0 1 {name=l67 sig_type=std_logic lab=VDDA}
T {VCP diode, mirror Vsd near 0.25 V at tt} -20 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1040 0 0 {name=MU1 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1070 0 1 {name=l68 sig_type=std_logic lab=SU}
C {lab_pin.sym} 400 1040 0 0 {name=l69 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 440 1010 0 1 {name=l70 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 1040 0 1 {name=l71 sig_type=std_logic lab=VDDA}
T {start-up sense, 2.5 uA copy} 400 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1040 0 0 {name=MU2[3:0] W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=l72 sig_type=std_logic lab=SU,W3,W2,W1}
C {lab_pin.sym} 820 1040 0 0 {name=l73 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 1070 0 1 {name=l74 sig_type=std_logic lab=W3,W2,W1,VSSA}
C {lab_pin.sym} 860 1040 0 1 {name=l75 sig_type=std_logic lab=VSSA}
T {weak pull-down, 4 in series, below half the sense copy} 820 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1040 0 0 {name=MU3 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 1 {name=l76 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1240 1040 0 0 {name=l77 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1280 1010 0 1 {name=l78 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 1040 0 1 {name=l79 sig_type=std_logic lab=VDDA}
T {injector into follower gate, standard Vth for low leakage} 1240 1090 0 0 0.2 0.2 {}
