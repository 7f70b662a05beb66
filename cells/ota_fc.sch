v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -70 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -40 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -10 0 0 {name=p4 lab=INN}
C {opin.sym} -400 20 0 0 {name=p5 lab=OUT}
C {ipin.sym} -400 50 0 0 {name=p6 lab=VGP}
C {ipin.sym} -400 80 0 0 {name=p7 lab=VCP}
C {ipin.sym} -400 110 0 0 {name=p8 lab=VGN}
C {ipin.sym} -400 140 0 0 {name=p9 lab=VCN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MT[3:0] W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=TL}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {tail 10 uA, 4 mirror units} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=MTC[3:0] W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 440 -30 0 1 {name=l7 sig_type=std_logic lab=TL}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {tail cascode for supply rejection} 400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=M1[3:0] W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l9 sig_type=std_logic lab=FA}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} 860 -30 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=TAIL}
T {input pair, weak inversion for gm} 820 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=M2[3:0] W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l13 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=TAIL}
T {matched to M1, bulk on tail} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MSA[2:0] W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=FA}
C {lab_pin.sym} -20 260 0 0 {name=l18 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 20 290 0 1 {name=l19 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 260 0 1 {name=l20 sig_type=std_logic lab=VSSA}
T {folding sink 7.5 uA, 2.5 uA to the cascode for gain} -20 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=MSB[2:0] W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l21 sig_type=std_logic lab=FB}
C {lab_pin.sym} 400 260 0 0 {name=l22 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 440 290 0 1 {name=l23 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 440 260 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {folding sink 7.5 uA, 2.5 uA to the cascode for gain} 400 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=MCA W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l25 sig_type=std_logic lab=XA}
C {lab_pin.sym} 820 260 0 0 {name=l26 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 860 290 0 1 {name=l27 sig_type=std_logic lab=FA}
C {lab_pin.sym} 860 260 0 1 {name=l28 sig_type=std_logic lab=VSSA}
T {folding cascode 2.5 uA} 820 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=MCB W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1240 260 0 0 {name=l30 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1280 290 0 1 {name=l31 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1280 260 0 1 {name=l32 sig_type=std_logic lab=VSSA}
T {folding cascode 2.5 uA} 1240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MLA W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l33 sig_type=std_logic lab=LA}
C {lab_pin.sym} -20 520 0 0 {name=l34 sig_type=std_logic lab=XA}
C {lab_pin.sym} 20 490 0 1 {name=l35 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 520 0 1 {name=l36 sig_type=std_logic lab=VDDA}
T {load mirror, wider than mirror unit for gain} -20 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 520 0 0 {name=MLB W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 550 0 1 {name=l37 sig_type=std_logic lab=LB}
C {lab_pin.sym} 400 520 0 0 {name=l38 sig_type=std_logic lab=XA}
C {lab_pin.sym} 440 490 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 520 0 1 {name=l40 sig_type=std_logic lab=VDDA}
T {load mirror, wider than mirror unit for gain} 400 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 520 0 0 {name=MLCA W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 550 0 1 {name=l41 sig_type=std_logic lab=XA}
C {lab_pin.sym} 820 520 0 0 {name=l42 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 860 490 0 1 {name=l43 sig_type=std_logic lab=LA}
C {lab_pin.sym} 860 520 0 1 {name=l44 sig_type=std_logic lab=VDDA}
T {wide-swing load cascode} 820 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 520 0 0 {name=MLCB W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 550 0 1 {name=l45 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1240 520 0 0 {name=l46 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1280 490 0 1 {name=l47 sig_type=std_logic lab=LB}
C {lab_pin.sym} 1280 520 0 1 {name=l48 sig_type=std_logic lab=VDDA}
T {wide-swing load cascode} 1240 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=CC W=32 L=32 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 0 750 0 1 {name=l49 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 0 810 0 1 {name=l50 sig_type=std_logic lab=VSSA}
T {2.1 pF dominant pole, UGB near 4 MHz: gain margin >= 10 dB over the 20-50 MHz notch} -20 830 0 0 0.2 0.2 {}
