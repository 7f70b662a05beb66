v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -70 0 0 {name=p2 lab=VSSA}
C {opin.sym} -400 -40 0 0 {name=p3 lab=VGP}
C {opin.sym} -400 -10 0 0 {name=p4 lab=VCP}
C {opin.sym} -400 20 0 0 {name=p5 lab=VGN}
C {opin.sym} -400 50 0 0 {name=p6 lab=VCN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {PMOS diode, the OTA's tail unit at I_B} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=MP2 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {matched to MP1, feeds the NMOS diode} 400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MN1 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VSSA}
T {NMOS diode, the OTA's folding-sink unit} 820 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MN2[7:0] W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=VSSA}
T {K = 8 units: dVgs across RB sets I_B} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 260 0 0 {name=RB L=170 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 230 0 1 {name=l17 sig_type=std_logic lab=RS}
C {lab_pin.sym} 0 290 0 1 {name=l18 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -20 260 0 0 {name=l19 sig_type=std_logic lab=VSSA}
T {about 40 kOhm: I_B 2.2 to 4.7 uA over corners} -20 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 260 0 0 {name=MP3 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 400 260 0 0 {name=l21 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 440 290 0 1 {name=l22 sig_type=std_logic lab=SX}
C {lab_pin.sym} 440 260 0 1 {name=l23 sig_type=std_logic lab=VDDA}
T {start-up sense, one I_B copy} 400 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=MW[31:0] W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l24 sig_type=std_logic lab=SX,W31,W30,W29,W28,W27,W26,W25,W24,W23,W22,W21,W20,W19,W18,W17,W16,W15,W14,W13,W12,W11,W10,W9,W8,W7,W6,W5,W4,W3,W2,W1}
C {lab_pin.sym} 820 260 0 0 {name=l25 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 290 0 1 {name=l26 sig_type=std_logic lab=W31,W30,W29,W28,W27,W26,W25,W24,W23,W22,W21,W20,W19,W18,W17,W16,W15,W14,W13,W12,W11,W10,W9,W8,W7,W6,W5,W4,W3,W2,W1,VSSA}
C {lab_pin.sym} 860 260 0 1 {name=l27 sig_type=std_logic lab=VSSA}
T {weak pull-down, 32 in series: about 0.1 uA, far below the sense copy} 820 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 260 0 0 {name=MSI W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l28 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1240 260 0 0 {name=l29 sig_type=std_logic lab=SX}
C {lab_pin.sym} 1280 290 0 1 {name=l30 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1280 260 0 1 {name=l31 sig_type=std_logic lab=VDDA}
T {injector into the NMOS diode, off once SX is high; lvt to act at ss, -40 C} 1240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=CSX W=10 L=10 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {lab_pin.sym} 0 490 0 1 {name=l32 sig_type=std_logic lab=SX}
C {lab_pin.sym} 0 550 0 1 {name=l33 sig_type=std_logic lab=VSSA}
T {0.2 pF holds SX low while VDDA ramps, so the injector fires} -20 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 520 0 0 {name=MP4 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l34 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 400 520 0 0 {name=l35 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 440 550 0 1 {name=l36 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 440 520 0 1 {name=l37 sig_type=std_logic lab=VDDA}
T {VCN feed, one I_B copy} 400 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=MDC W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l38 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 820 520 0 0 {name=l39 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 860 550 0 1 {name=l40 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 860 520 0 1 {name=l41 sig_type=std_logic lab=VSSA}
T {VCN diode, W = 1 um keeps the output cascode saturated at ff, 125 C} 820 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 520 0 0 {name=MN3 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l42 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1240 520 0 0 {name=l43 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1280 550 0 1 {name=l44 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1280 520 0 1 {name=l45 sig_type=std_logic lab=VSSA}
T {VCP sink, one I_B copy} 1240 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MDP W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l46 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 780 0 0 {name=l47 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 810 0 1 {name=l48 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 780 0 1 {name=l49 sig_type=std_logic lab=VDDA}
T {VCP diode, OTA mirror Vsd near 0.25 V at tt} -20 830 0 0 0.2 0.2 {}
