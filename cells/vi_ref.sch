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
C {opin.sym} -400 20 0 0 {name=p5 lab=IBN}
C {opin.sym} -400 50 0 0 {name=p6 lab=IBC}
C {opin.sym} -400 80 0 0 {name=p7 lab=IBS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=MF W=10 L=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VGR}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {native follower, low gate for OTA swing; drain on the mirror diode} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 0 0 0 {name=RREF L=107.53 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 420 30 0 1 {name=l6 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 400 0 0 0 {name=l7 sig_type=std_logic lab=VSSA}
T {about 25 kOhm with heads, full scale 510 uA at tt} 400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=MR[7:0] W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 0 0 0 {name=l9 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 860 30 0 1 {name=l10 sig_type=std_logic lab=PR}
C {lab_pin.sym} 860 0 0 1 {name=l11 sig_type=std_logic lab=VDDA}
T {reference 20 uA; W/L 10 a unit keeps VGR >= 0.8 V at 1.62 V, ss, -40 C, res low} 820 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=MRC[7:0] W=40 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l12 sig_type=std_logic lab=PR}
C {lab_pin.sym} 1240 0 0 0 {name=l13 sig_type=std_logic lab=VCR}
C {lab_pin.sym} 1280 30 0 1 {name=l14 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 1280 0 0 1 {name=l15 sig_type=std_logic lab=VDDA}
T {diode-side cascode, weak inversion for the least V_SD; L = 2 against DIBL} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MN[7:0] W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 260 0 0 {name=l17 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 20 290 0 1 {name=l18 sig_type=std_logic lab=PN}
C {lab_pin.sym} 20 260 0 1 {name=l19 sig_type=std_logic lab=VDDA}
T {IBN 20 uA, matches reference} -20 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 260 0 0 {name=MNC[7:0] W=40 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l20 sig_type=std_logic lab=PN}
C {lab_pin.sym} 400 260 0 0 {name=l21 sig_type=std_logic lab=VCR}
C {lab_pin.sym} 440 290 0 1 {name=l22 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 440 260 0 1 {name=l23 sig_type=std_logic lab=VDDA}
T {output cascode, L = 2 against DIBL; nf = 2 halves the drain junction to the n-well that couples VDDA ripple into IBN} 400 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 260 0 0 {name=MC[3:0] W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 260 0 0 {name=l25 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 860 290 0 1 {name=l26 sig_type=std_logic lab=PC}
C {lab_pin.sym} 860 260 0 1 {name=l27 sig_type=std_logic lab=VDDA}
T {IBC 10 uA} 820 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 260 0 0 {name=MCC[3:0] W=40 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l28 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1240 260 0 0 {name=l29 sig_type=std_logic lab=VCR}
C {lab_pin.sym} 1280 290 0 1 {name=l30 sig_type=std_logic lab=IBC}
C {lab_pin.sym} 1280 260 0 1 {name=l31 sig_type=std_logic lab=VDDA}
T {output cascode, as MNC} 1240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MS[3:0] W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l32 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 520 0 0 {name=l33 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 20 550 0 1 {name=l34 sig_type=std_logic lab=PS}
C {lab_pin.sym} 20 520 0 1 {name=l35 sig_type=std_logic lab=VDDA}
T {IBS 10 uA} -20 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 520 0 0 {name=MSC[3:0] W=40 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l36 sig_type=std_logic lab=PS}
C {lab_pin.sym} 400 520 0 0 {name=l37 sig_type=std_logic lab=VCR}
C {lab_pin.sym} 440 550 0 1 {name=l38 sig_type=std_logic lab=IBS}
C {lab_pin.sym} 440 520 0 1 {name=l39 sig_type=std_logic lab=VDDA}
T {output cascode, as MNC} 400 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 520 0 0 {name=MB1 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l40 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 520 0 0 {name=l41 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 860 550 0 1 {name=l42 sig_type=std_logic lab=ND}
C {lab_pin.sym} 860 520 0 1 {name=l43 sig_type=std_logic lab=VDDA}
T {one-unit copy of I_REF for the cascode bias} 820 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 520 0 0 {name=MDN W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l44 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1240 520 0 0 {name=l45 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1280 550 0 1 {name=l46 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1280 520 0 1 {name=l47 sig_type=std_logic lab=VSSA}
T {turnaround diode} 1240 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MB3 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l48 sig_type=std_logic lab=VCR}
C {lab_pin.sym} -20 780 0 0 {name=l49 sig_type=std_logic lab=ND}
C {lab_pin.sym} 20 810 0 1 {name=l50 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 780 0 1 {name=l51 sig_type=std_logic lab=VSSA}
T {VCR sink, I_REF/8} -20 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 780 0 0 {name=RX L=150 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 420 750 0 1 {name=l52 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 810 0 1 {name=l53 sig_type=std_logic lab=RXS}
C {lab_pin.sym} 400 780 0 0 {name=l54 sig_type=std_logic lab=VSSA}
T {I_REF/8 x RX = mirror V_SD, VREF x RX/(8 RREF), about 0.2 V} 400 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 780 0 0 {name=MDR W=40 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l55 sig_type=std_logic lab=RXS}
C {lab_pin.sym} 820 780 0 0 {name=l56 sig_type=std_logic lab=VCR}
C {lab_pin.sym} 860 810 0 1 {name=l57 sig_type=std_logic lab=VCR}
C {lab_pin.sym} 860 780 0 1 {name=l58 sig_type=std_logic lab=VDDA}
T {replica of one cascode unit, body on VDDA like the cascodes: VCR tracks them} 820 830 0 0 0.2 0.2 {}
