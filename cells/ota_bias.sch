v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -380 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -500 60 0 1 {name=p2 lab=VSSA}
C {opin.sym} -200 -180 0 1 {name=p3 lab=VGP}
C {opin.sym} 2450 -190 0 0 {name=p4 lab=VCT}
C {opin.sym} 300 -240 0 0 {name=p5 lab=VGN}
C {opin.sym} 1600 -230 0 0 {name=p6 lab=VCN}
N -500 -380 2020 -380 {}
N -500 60 2020 60 {}
T {SELF-BIASED CORE} -100 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 1 {name=MP1[1:0] W=2.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -20 -300 -20 -330 {}
N -20 -330 -20 -380 {}
T {PMOS diode, the OTA's tail unit at I_B;
two fingers, as drawn among MP2 to MP5} -160 -315 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=MP2[1:0] W=2.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 220 -300 220 -330 {}
N 220 -330 220 -380 {}
T {matched to MP1, feeds the NMOS diode} 340 -315 0 0 0.2 0.2 {}
N 20 -300 180 -300 {}
N 80 -300 80 -220 {}
N 80 -220 -20 -220 {}
N -20 -270 -20 -150 {}
N -20 -180 -200 -180 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 1 {name=MN2[7:0] W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -20 -120 -140 -120 {}
N -140 -120 -140 60 {}
T {K = 8 units: dVgs across RB sets I_B} -160 -135 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -120 0 0 {name=MN1[1:0] W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 -120 220 -90 {}
N 220 -90 220 60 {}
T {NMOS diode, the OTA's folding-sink unit;
two fingers, as drawn among MN2} 340 -135 0 0 0.2 0.2 {}
N 20 -120 180 -120 {}
N 120 -120 120 -200 {}
N 120 -200 220 -200 {}
N 220 -270 220 -150 {}
N 220 -240 300 -240 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -20 -30 0 0 {name=RB L=170 model=res_high_po_1p41 spiceprefix=X mult=1}
N -20 -90 -20 -60 {}
C {lab_wire.sym} -20 -75 0 0 {name=l1 sig_type=std_logic lab=RS}
N -20 0 -20 60 {}
N -40 -30 -140 -30 {}
T {about 40 kOhm: I_B 2.2 to 4.7 uA over corners} -160 -45 0 1 0.2 0.2 {}
T {START-UP} 680 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 0 {name=MP3[1:0] W=2.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -300 0 0 {name=l2 sig_type=std_logic lab=VGP}
N 720 -300 720 -330 {}
N 720 -330 720 -380 {}
T {start-up sense, one I_B copy} 820 -315 0 0 0.2 0.2 {}
N 720 -270 720 -200 {}
N 720 -200 1030 -200 {}
C {lab_wire.sym} 900 -200 0 0 {name=l3 sig_type=std_logic lab=SX}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -120 0 0 {name=CSX W=10 L=10 model=cap_mim_m3_1 spiceprefix=X MF=1}
N 800 -150 800 -200 {}
N 800 -90 800 60 {}
T {0.2 pF holds SX low while VDDA ramps,
so the injector fires} 900 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 -300 0 0 {name=MSI W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1030 -200 1030 -300 {}
N 1070 -330 1070 -350 {}
C {lab_pin.sym} 1070 -350 0 1 {name=l200 sig_type=std_logic lab=INJ}
N 1070 -300 1110 -300 {}
C {lab_pin.sym} 1110 -300 0 1 {name=l201 sig_type=std_logic lab=VDDA}
N 1070 -270 1070 -230 {}
C {lab_pin.sym} 1070 -230 0 1 {name=l4 sig_type=std_logic lab=VGN}
T {injector into the NMOS diode, off once SX is high;
lvt to act at ss, -40 C} 1170 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MW[31:0] W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 720 170 720 150 {}
N 720 150 840 150 {}
C {lab_pin.sym} 840 150 0 1 {name=l5 sig_type=std_logic lab=SX,W31,W30,W29,W28,W27,W26,W25,W24,W23,W22,W21,W20,W19,W18,W17,W16,W15,W14,W13,W12,W11,W10,W9,W8,W7,W6,W5,W4,W3,W2,W1}
N 720 230 720 250 {}
N 720 250 840 250 {}
C {lab_pin.sym} 840 250 0 1 {name=l6 sig_type=std_logic lab=W31,W30,W29,W28,W27,W26,W25,W24,W23,W22,W21,W20,W19,W18,W17,W16,W15,W14,W13,W12,W11,W10,W9,W8,W7,W6,W5,W4,W3,W2,W1,VSSA}
N 720 200 840 200 {}
C {lab_pin.sym} 840 200 0 1 {name=l7 sig_type=std_logic lab=VSSA}
N 680 200 640 200 {}
C {lab_pin.sym} 640 200 0 0 {name=l8 sig_type=std_logic lab=VDDA}
T {weak pull-down, 32 in series: about 0.1 uA, far below the sense copy} 560 290 0 0 0.2 0.2 {}
T {VCN LEG} 1480 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -300 0 0 {name=MP4[1:0] W=2.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 -300 0 0 {name=l9 sig_type=std_logic lab=VGP}
N 1520 -300 1520 -330 {}
N 1520 -330 1520 -380 {}
T {VCN feed, one I_B copy} 1640 -315 0 0 0.2 0.2 {}
N 1520 -270 1520 -150 {}
N 1520 -230 1600 -230 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -120 0 0 {name=MDC W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1480 -120 1450 -120 {}
N 1450 -120 1450 -200 {}
N 1450 -200 1520 -200 {}
N 1520 -120 1560 -120 {}
C {lab_pin.sym} 1560 -120 0 1 {name=l90 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 -60 0 0 {name=RCN L=350 model=res_high_po_1p41 spiceprefix=X mult=1}
N 1520 -30 1520 60 {}
N 1500 -60 1470 -60 {}
C {lab_pin.sym} 1470 -60 0 0 {name=l91 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1520 -90 0 1 {name=l92 sig_type=std_logic lab=CNS}
T {VCN diode over RCN: the folding cascodes' sources
sit above the degenerated sinks; W = 1 um keeps the output
cascode saturated at ff, 125 C} 1640 -135 0 0 0.2 0.2 {}
T {TAIL CASCODE LEG} 1980 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -300 0 0 {name=MDP W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1980 -300 1950 -300 {}
N 1950 -300 1950 -220 {}
N 1950 -220 2020 -220 {}
N 2020 -300 2020 -330 {}
N 2020 -330 2020 -380 {}
T {VCT diode, the OTA's tail cascode gate} 2140 -315 0 0 0.2 0.2 {}
N 2020 -270 2020 -150 {}
N 2020 -190 2450 -190 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -120 0 0 {name=MN3[1:0] W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -120 0 0 {name=l10 sig_type=std_logic lab=VGN}
N 2020 -120 2020 -90 {}
N 2020 -90 2020 60 {}
T {VCT sink, one I_B copy} 2140 -135 0 0 0.2 0.2 {}
C {opin.sym} 2450 -620 0 0 {name=p101 lab=VCP}
C {opin.sym} 2450 -580 0 0 {name=p102 lab=VGS}
T {WIDE-SWING VCP LEG} 2700 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 -330 0 0 {name=RCP L=260 model=res_high_po_1p41 spiceprefix=X mult=1}
N 2800 -360 2800 -380 {}
C {lab_pin.sym} 2800 -380 0 1 {name=l103 sig_type=std_logic lab=VDDA}
N 2800 -300 2800 -280 {}
C {lab_pin.sym} 2800 -280 0 1 {name=l104 sig_type=std_logic lab=CPS}
N 2780 -330 2760 -330 {}
C {lab_pin.sym} 2760 -330 0 0 {name=l105 sig_type=std_logic lab=VSSA}
T {I_B x 60 kOhm: the load mirror's V_SD, which grows
with its V_dsat as the beta multiplier's I_B x R does} 2890 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -170 0 0 {name=MDQ W=80 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2780 -170 2760 -170 {}
C {lab_pin.sym} 2760 -170 0 0 {name=l106 sig_type=std_logic lab=VCP}
N 2820 -140 2820 -120 {}
C {lab_pin.sym} 2820 -120 0 1 {name=l107 sig_type=std_logic lab=VCP}
N 2820 -200 2820 -220 {}
C {lab_pin.sym} 2820 -220 0 1 {name=l108 sig_type=std_logic lab=CPS}
N 2820 -170 2860 -170 {}
C {lab_pin.sym} 2860 -170 0 1 {name=l109 sig_type=std_logic lab=VDDA}
T {replica of the OTA's load cascode MLCB} 2890 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MN5[1:0] W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2780 0 2760 0 {}
C {lab_pin.sym} 2760 0 0 0 {name=l110 sig_type=std_logic lab=VGN}
N 2820 -30 2820 -50 {}
C {lab_pin.sym} 2820 -50 0 1 {name=l111 sig_type=std_logic lab=VCP}
N 2820 30 2820 50 {}
C {lab_pin.sym} 2820 50 0 1 {name=l112 sig_type=std_logic lab=VSSA}
N 2820 0 2860 0 {}
C {lab_pin.sym} 2860 0 0 1 {name=l113 sig_type=std_logic lab=VSSA}
T {VCP sink, one I_B copy} 2890 -15 0 0 0.2 0.2 {}
T {DEGENERATED SINK BIAS VGS} 3400 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -330 0 0 {name=MP5[1:0] W=2.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3480 -330 3460 -330 {}
C {lab_pin.sym} 3460 -330 0 0 {name=l114 sig_type=std_logic lab=VGP}
N 3520 -300 3520 -280 {}
C {lab_pin.sym} 3520 -280 0 1 {name=l115 sig_type=std_logic lab=VGS}
N 3520 -360 3520 -380 {}
C {lab_pin.sym} 3520 -380 0 1 {name=l116 sig_type=std_logic lab=VDDA}
N 3520 -330 3560 -330 {}
C {lab_pin.sym} 3560 -330 0 1 {name=l117 sig_type=std_logic lab=VDDA}
T {VGS feed, one I_B copy} 3590 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -170 0 0 {name=MNS W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3480 -170 3460 -170 {}
C {lab_pin.sym} 3460 -170 0 0 {name=l118 sig_type=std_logic lab=VGS}
N 3520 -200 3520 -220 {}
C {lab_pin.sym} 3520 -220 0 1 {name=l119 sig_type=std_logic lab=VGS}
N 3520 -140 3520 -120 {}
C {lab_pin.sym} 3520 -120 0 1 {name=l120 sig_type=std_logic lab=DS}
N 3520 -170 3560 -170 {}
C {lab_pin.sym} 3560 -170 0 1 {name=l121 sig_type=std_logic lab=VSSA}
T {diode, one unit of the OTA's folding sinks} 3590 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3500 0 0 0 {name=RDS L=350 model=res_high_po_1p41 spiceprefix=X mult=1}
N 3500 -30 3500 -50 {}
C {lab_pin.sym} 3500 -50 0 1 {name=l122 sig_type=std_logic lab=DS}
N 3500 30 3500 50 {}
C {lab_pin.sym} 3500 50 0 1 {name=l123 sig_type=std_logic lab=VSSA}
N 3480 0 3460 0 {}
C {lab_pin.sym} 3460 0 0 0 {name=l124 sig_type=std_logic lab=VSSA}
T {80 kOhm, three times the sinks' RSA, RSB} 3590 -15 0 0 0.2 0.2 {}
T {POWER-DOWN} 4100 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -330 0 0 {name=MPD_VGP W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4180 -330 4160 -330 {}
C {lab_pin.sym} 4160 -330 0 0 {name=l301 sig_type=std_logic lab=PDB}
N 4220 -360 4220 -380 {}
C {lab_pin.sym} 4220 -380 0 1 {name=l302 sig_type=std_logic lab=VDDA}
N 4220 -300 4220 -280 {}
C {lab_pin.sym} 4220 -280 0 1 {name=l303 sig_type=std_logic lab=VGP}
N 4220 -330 4260 -330 {}
C {lab_pin.sym} 4260 -330 0 1 {name=l304 sig_type=std_logic lab=VDDA}
T {PD: VGP to VDDA, every PMOS copy off} 4290 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -170 0 0 {name=MPD_VGN W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4180 -170 4160 -170 {}
C {lab_pin.sym} 4160 -170 0 0 {name=l305 sig_type=std_logic lab=PD}
N 4220 -200 4220 -220 {}
C {lab_pin.sym} 4220 -220 0 1 {name=l306 sig_type=std_logic lab=VGN}
N 4220 -140 4220 -120 {}
C {lab_pin.sym} 4220 -120 0 1 {name=l307 sig_type=std_logic lab=VSSA}
N 4220 -170 4260 -170 {}
C {lab_pin.sym} 4260 -170 0 1 {name=l308 sig_type=std_logic lab=VSSA}
T {PD: VGN to VSSA, every sink and the slew assist's limiter off} 4290 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -10 0 0 {name=MPD_SX W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4180 -10 4160 -10 {}
C {lab_pin.sym} 4160 -10 0 0 {name=l309 sig_type=std_logic lab=PD}
N 4220 -40 4220 -60 {}
C {lab_pin.sym} 4220 -60 0 1 {name=l310 sig_type=std_logic lab=SX}
N 4220 20 4220 40 {}
C {lab_pin.sym} 4220 40 0 1 {name=l311 sig_type=std_logic lab=VSSA}
N 4220 -10 4260 -10 {}
C {lab_pin.sym} 4260 -10 0 1 {name=l312 sig_type=std_logic lab=VSSA}
T {PD: SX held low, so the injector is armed for the wake-up} 4290 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 150 0 0 {name=MSE W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4180 150 4160 150 {}
C {lab_pin.sym} 4160 150 0 0 {name=l313 sig_type=std_logic lab=PD}
N 4220 120 4220 100 {}
C {lab_pin.sym} 4220 100 0 1 {name=l314 sig_type=std_logic lab=VDDA}
N 4220 180 4220 200 {}
C {lab_pin.sym} 4220 200 0 1 {name=l315 sig_type=std_logic lab=INJ}
N 4220 150 4260 150 {}
C {lab_pin.sym} 4260 150 0 1 {name=l316 sig_type=std_logic lab=VDDA}
T {in series with MSI: the armed injector draws nothing while PD is high;
wide so that MSI alone sets the injected current} 4290 135 0 0 0.2 0.2 {}
C {ipin.sym} -500 300 0 0 {name=p201 lab=PD}
C {ipin.sym} -500 340 0 0 {name=p202 lab=PDB}
