v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1100 -420 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -1100 200 0 1 {name=p2 lab=VSSA}
C {ipin.sym} -160 -100 0 0 {name=p3 lab=INP}
C {ipin.sym} 100 -100 0 0 {name=p4 lab=INN}
C {opin.sym} 1400 -150 0 0 {name=p5 lab=OUT}
C {ipin.sym} -80 -350 0 0 {name=p6 lab=VGP}
C {ipin.sym} -80 -260 0 0 {name=p7 lab=VCP}
C {ipin.sym} -240 160 0 0 {name=p8 lab=VGN}
C {ipin.sym} 540 -40 0 0 {name=p9 lab=VCN}
N -1100 -420 730 -420 {}
N -1100 200 1000 200 {}
T {TAIL AND INPUT PAIR} -120 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -350 0 0 {name=MT[3:0] W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -350 20 -380 {}
N 20 -380 20 -420 {}
N -20 -350 -80 -350 {}
T {tail 10 uA, 4 mirror units} 160 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -260 0 0 {name=MTC[3:0] W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -320 20 -290 {}
C {lab_wire.sym} 20 -300 0 0 {name=l1 sig_type=std_logic lab=TL}
N -20 -260 -80 -260 {}
N 20 -260 130 -260 {}
N 130 -260 130 -420 {}
T {tail cascode for supply rejection} 160 -285 0 0 0.2 0.2 {}
N 20 -230 20 -180 {}
N -80 -180 180 -180 {}
C {lab_wire.sym} 100 -180 0 0 {name=l2 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -100 0 0 {name=M1[3:0] W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -80 -100 -80 -130 {}
N -80 -130 -80 -180 {}
N -120 -100 -160 -100 {}
T {input pair, weak inversion for gm} -120 -40 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -100 0 0 {name=M2[3:0] W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 180 -100 180 -130 {}
N 180 -130 180 -180 {}
N 140 -100 100 -100 {}
T {matched to M1, bulk on tail} 290 -115 0 0 0.2 0.2 {}
N -80 -70 -80 40 {}
N -80 40 -620 40 {}
C {lab_wire.sym} -300 40 0 0 {name=l3 sig_type=std_logic lab=FA}
N 180 -70 180 40 {}
N 180 40 620 40 {}
C {lab_wire.sym} 400 40 0 0 {name=l4 sig_type=std_logic lab=FB}
T {FOLDING BRANCH A} -820 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -350 0 1 {name=MLA W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -620 -350 -620 -380 {}
N -620 -380 -620 -420 {}
N -580 -350 -500 -350 {}
N -500 -350 -500 -130 {}
N -500 -130 -620 -130 {}
T {load mirror, wider than
mirror unit for gain} -760 -370 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -260 0 1 {name=MLCA W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -620 -320 -620 -290 {}
C {lab_wire.sym} -620 -300 0 0 {name=l5 sig_type=std_logic lab=LA}
C {lab_pin.sym} -580 -260 0 1 {name=l6 sig_type=std_logic lab=VCP}
N -620 -260 -730 -260 {}
N -730 -260 -730 -420 {}
T {wide-swing load cascode} -760 -280 0 1 0.2 0.2 {}
N -620 -230 -620 -70 {}
C {lab_wire.sym} -620 -160 0 0 {name=l7 sig_type=std_logic lab=XA}
C {sky130_fd_pr/nfet_01v8.sym} -600 -40 0 1 {name=MCA W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -40 0 1 {name=l8 sig_type=std_logic lab=VCN}
N -620 -40 -730 -40 {}
N -730 -40 -730 200 {}
T {folding cascode 2.5 uA} -760 -60 0 1 0.2 0.2 {}
N -620 -10 -620 90 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 120 0 1 {name=MSA[2:0] W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -620 120 -620 150 {}
N -620 150 -620 200 {}
T {folding sink 7.5 uA, 2.5 uA
to the cascode for gain} -760 100 0 1 0.2 0.2 {}
N -580 120 580 120 {}
N -200 120 -200 160 {}
N -200 160 -240 160 {}
T {FOLDING BRANCH B AND OUTPUT} 540 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -350 0 0 {name=MLB W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 620 -350 620 -380 {}
N 620 -380 620 -420 {}
C {lab_pin.sym} 580 -350 0 0 {name=l9 sig_type=std_logic lab=XA}
T {load mirror, wider than
mirror unit for gain} 760 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -260 0 0 {name=MLCB W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 620 -320 620 -290 {}
C {lab_wire.sym} 620 -300 0 0 {name=l10 sig_type=std_logic lab=LB}
C {lab_pin.sym} 580 -260 0 0 {name=l11 sig_type=std_logic lab=VCP}
N 620 -260 730 -260 {}
N 730 -260 730 -420 {}
T {wide-swing load cascode} 760 -280 0 0 0.2 0.2 {}
N 620 -230 620 -70 {}
N 620 -150 1400 -150 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -40 0 0 {name=MCB W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 580 -40 540 -40 {}
N 620 -40 730 -40 {}
N 730 -40 730 200 {}
T {folding cascode 2.5 uA} 760 -60 0 0 0.2 0.2 {}
N 620 -10 620 90 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=MSB[2:0] W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 120 620 150 {}
N 620 150 620 200 {}
T {folding sink 7.5 uA, 2.5 uA
to the cascode for gain} 760 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -60 0 0 {name=CC W=32 L=32 model=cap_mim_m3_1 spiceprefix=X MF=1}
N 1000 -90 1000 -150 {}
N 1000 -30 1000 200 {}
T {2.1 pF dominant pole, UGB near 4 MHz:
gain margin >= 10 dB over the
20-50 MHz notch} 1100 -70 0 0 0.2 0.2 {}
