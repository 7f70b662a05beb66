v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -400 -560 0 1 {name=p2 lab=VSSA}
C {ipin.sym} -400 -500 0 0 {name=p3 lab=GATE}
C {opin.sym} -400 -460 0 0 {name=p4 lab=SENSE}
C {opin.sym} -400 -420 0 0 {name=p5 lab=IBN}
C {opin.sym} -400 -380 0 0 {name=p6 lab=IBC}
C {opin.sym} -400 -340 0 0 {name=p7 lab=IBS}
C {ipin.sym} -400 -300 0 0 {name=p8 lab=VLOW}
T {REFERENCE: VREF ACROSS RREF} -100 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -560 0 0 {name=RSR[1:0] L=54.1 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 -590 0 -610 {}
C {lab_pin.sym} 0 -610 0 1 {name=l9 sig_type=std_logic lab=VDR,RMR}
N 0 -530 0 -510 {}
C {lab_pin.sym} 0 -510 0 1 {name=l10 sig_type=std_logic lab=RMR,SR}
N -20 -560 -40 -560 {}
C {lab_pin.sym} -40 -560 0 0 {name=l11 sig_type=std_logic lab=VSSA}
T {6.28 kohm, a quarter of RREF: I*Rs = VREF/4, g_m*Rs
about 2, so IBN/I_REF is mostly the resistor ratio.
Two segments of the drawn row's one length, each with its
own contact end; 54.1 um gives the single 109.5 um device's
resistance at tt (operating point)} 90 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MR[7:0] W=80 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -20 -400 -40 -400 {}
C {lab_pin.sym} -40 -400 0 0 {name=l12 sig_type=std_logic lab=GATE}
N 20 -370 20 -350 {}
C {lab_pin.sym} 20 -350 0 1 {name=l13 sig_type=std_logic lab=PR}
N 20 -430 20 -450 {}
C {lab_pin.sym} 20 -450 0 1 {name=l14 sig_type=std_logic lab=SR}
N 20 -400 60 -400 {}
C {lab_pin.sym} 60 -400 0 1 {name=l15 sig_type=std_logic lab=VDDA}
T {reference, 2.5 uA a unit; gate line driven by the OTA} 90 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -240 0 0 {name=MRC[7:0] W=80 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -20 -240 -40 -240 {}
C {lab_pin.sym} -40 -240 0 0 {name=l16 sig_type=std_logic lab=VCR}
N 20 -210 20 -190 {}
C {lab_pin.sym} 20 -190 0 1 {name=l17 sig_type=std_logic lab=SENSE}
N 20 -270 20 -290 {}
C {lab_pin.sym} 20 -290 0 1 {name=l18 sig_type=std_logic lab=PR}
N 20 -240 60 -240 {}
C {lab_pin.sym} 60 -240 0 1 {name=l19 sig_type=std_logic lab=VDDA}
T {cascode: short and wide for the least V_dsat
and gate capacitance on VCR} 90 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -60 0 0 {name=RREF L=440 model=res_high_po_5p73 spiceprefix=X mult=1}
N 0 -90 0 -110 {}
C {lab_pin.sym} 0 -110 0 1 {name=l20 sig_type=std_logic lab=SENSE}
N 0 -30 0 -10 {}
C {lab_pin.sym} 0 -10 0 1 {name=l21 sig_type=std_logic lab=VSSA}
N -20 -60 -40 -60 {}
C {lab_pin.sym} -40 -60 0 0 {name=l22 sig_type=std_logic lab=VSSA}
T {about 25 kOhm with heads, full scale 510 uA at tt;
W = 5.73 um for matching} 90 -75 0 0 0.2 0.2 {}
T {IBN} 600 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 -560 0 0 {name=RSN[1:0] L=54.1 model=res_high_po_5p73 spiceprefix=X mult=1}
N 700 -590 700 -610 {}
C {lab_pin.sym} 700 -610 0 1 {name=l23 sig_type=std_logic lab=VDR,RMN}
N 700 -530 700 -510 {}
C {lab_pin.sym} 700 -510 0 1 {name=l24 sig_type=std_logic lab=RMN,SN}
N 680 -560 660 -560 {}
C {lab_pin.sym} 660 -560 0 0 {name=l25 sig_type=std_logic lab=VSSA}
T {RSR's segments, interdigitated with them
so the centroids coincide: IBN = I_REF} 790 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -400 0 0 {name=MN[7:0] W=80 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 680 -400 660 -400 {}
C {lab_pin.sym} 660 -400 0 0 {name=l26 sig_type=std_logic lab=GATE}
N 720 -370 720 -350 {}
C {lab_pin.sym} 720 -350 0 1 {name=l27 sig_type=std_logic lab=PN}
N 720 -430 720 -450 {}
C {lab_pin.sym} 720 -450 0 1 {name=l28 sig_type=std_logic lab=SN}
N 720 -400 760 -400 {}
C {lab_pin.sym} 760 -400 0 1 {name=l29 sig_type=std_logic lab=VDDA}
T {IBN 20 uA, matches MR} 790 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -240 0 0 {name=MNC[7:0] W=80 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 680 -240 660 -240 {}
C {lab_pin.sym} 660 -240 0 0 {name=l30 sig_type=std_logic lab=VCR}
N 720 -210 720 -190 {}
C {lab_pin.sym} 720 -190 0 1 {name=l31 sig_type=std_logic lab=IBN}
N 720 -270 720 -290 {}
C {lab_pin.sym} 720 -290 0 1 {name=l32 sig_type=std_logic lab=PN}
N 720 -240 760 -240 {}
C {lab_pin.sym} 760 -240 0 1 {name=l33 sig_type=std_logic lab=VDDA}
T {matches MRC: equal drain junctions,
so VDDA ripple through them cancels} 790 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -60 0 0 {name=MSH W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 680 -60 660 -60 {}
C {lab_pin.sym} 660 -60 0 0 {name=l34 sig_type=std_logic lab=VLOW}
N 720 -90 720 -110 {}
C {lab_pin.sym} 720 -110 0 1 {name=l35 sig_type=std_logic lab=IBN}
N 720 -30 720 -10 {}
C {lab_pin.sym} 720 -10 0 1 {name=l36 sig_type=std_logic lab=VSSA}
N 720 -60 760 -60 {}
C {lab_pin.sym} 760 -60 0 1 {name=l37 sig_type=std_logic lab=VSSA}
T {shunts IBN while VREF is low: the lvt units
leak about 1 uA hot with the gate at VDDA} 790 -75 0 0 0.2 0.2 {}
T {IBC} 1300 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 -560 0 0 {name=RSC[3:0] L=54.1 model=res_high_po_5p73 spiceprefix=X mult=1}
N 1400 -590 1400 -610 {}
C {lab_pin.sym} 1400 -610 0 1 {name=l38 sig_type=std_logic lab=VDR,RMC[2:0]}
N 1400 -530 1400 -510 {}
C {lab_pin.sym} 1400 -510 0 1 {name=l39 sig_type=std_logic lab=RMC[2:0],SC}
N 1380 -560 1360 -560 {}
C {lab_pin.sym} 1360 -560 0 0 {name=l40 sig_type=std_logic lab=VSSA}
T {four segments: twice RSR for half the units} 1490 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -400 0 0 {name=MC[3:0] W=80 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1380 -400 1360 -400 {}
C {lab_pin.sym} 1360 -400 0 0 {name=l41 sig_type=std_logic lab=GATE}
N 1420 -370 1420 -350 {}
C {lab_pin.sym} 1420 -350 0 1 {name=l42 sig_type=std_logic lab=PC}
N 1420 -430 1420 -450 {}
C {lab_pin.sym} 1420 -450 0 1 {name=l43 sig_type=std_logic lab=SC}
N 1420 -400 1460 -400 {}
C {lab_pin.sym} 1460 -400 0 1 {name=l44 sig_type=std_logic lab=VDDA}
T {IBC 10 uA} 1490 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -240 0 0 {name=MCC[3:0] W=80 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1380 -240 1360 -240 {}
C {lab_pin.sym} 1360 -240 0 0 {name=l45 sig_type=std_logic lab=VCR}
N 1420 -210 1420 -190 {}
C {lab_pin.sym} 1420 -190 0 1 {name=l46 sig_type=std_logic lab=IBC}
N 1420 -270 1420 -290 {}
C {lab_pin.sym} 1420 -290 0 1 {name=l47 sig_type=std_logic lab=PC}
N 1420 -240 1460 -240 {}
C {lab_pin.sym} 1460 -240 0 1 {name=l48 sig_type=std_logic lab=VDDA}
T {output cascode, as MNC} 1490 -255 0 0 0.2 0.2 {}
T {IBS} 2000 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 -560 0 0 {name=RSS[3:0] L=54.1 model=res_high_po_5p73 spiceprefix=X mult=1}
N 2100 -590 2100 -610 {}
C {lab_pin.sym} 2100 -610 0 1 {name=l49 sig_type=std_logic lab=VDR,RMS[2:0]}
N 2100 -530 2100 -510 {}
C {lab_pin.sym} 2100 -510 0 1 {name=l50 sig_type=std_logic lab=RMS[2:0],SS}
N 2080 -560 2060 -560 {}
C {lab_pin.sym} 2060 -560 0 0 {name=l51 sig_type=std_logic lab=VSSA}
T {as RSC, centroid on RSC's} 2190 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -400 0 0 {name=MS[3:0] W=80 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2080 -400 2060 -400 {}
C {lab_pin.sym} 2060 -400 0 0 {name=l52 sig_type=std_logic lab=GATE}
N 2120 -370 2120 -350 {}
C {lab_pin.sym} 2120 -350 0 1 {name=l53 sig_type=std_logic lab=PS}
N 2120 -430 2120 -450 {}
C {lab_pin.sym} 2120 -450 0 1 {name=l54 sig_type=std_logic lab=SS}
N 2120 -400 2160 -400 {}
C {lab_pin.sym} 2160 -400 0 1 {name=l55 sig_type=std_logic lab=VDDA}
T {IBS 10 uA} 2190 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -240 0 0 {name=MSC[3:0] W=80 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2080 -240 2060 -240 {}
C {lab_pin.sym} 2060 -240 0 0 {name=l56 sig_type=std_logic lab=VCR}
N 2120 -210 2120 -190 {}
C {lab_pin.sym} 2120 -190 0 1 {name=l57 sig_type=std_logic lab=IBS}
N 2120 -270 2120 -290 {}
C {lab_pin.sym} 2120 -290 0 1 {name=l58 sig_type=std_logic lab=PS}
N 2120 -240 2160 -240 {}
C {lab_pin.sym} 2160 -240 0 1 {name=l59 sig_type=std_logic lab=VDDA}
T {output cascode, as MNC} 2190 -255 0 0 0.2 0.2 {}
T {CASCODE BIAS VCR} 2700 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 -560 0 0 {name=RSB L=216 model=res_high_po_1p41 spiceprefix=X mult=1}
N 2800 -590 2800 -610 {}
C {lab_pin.sym} 2800 -610 0 1 {name=l60 sig_type=std_logic lab=VDR}
N 2800 -530 2800 -510 {}
C {lab_pin.sym} 2800 -510 0 1 {name=l61 sig_type=std_logic lab=SB}
N 2780 -560 2760 -560 {}
C {lab_pin.sym} 2760 -560 0 0 {name=l62 sig_type=std_logic lab=VSSA}
T {one unit: eight times RSR} 2890 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -400 0 0 {name=MB1 W=80 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2780 -400 2760 -400 {}
C {lab_pin.sym} 2760 -400 0 0 {name=l63 sig_type=std_logic lab=GATE}
N 2820 -370 2820 -350 {}
C {lab_pin.sym} 2820 -350 0 1 {name=l64 sig_type=std_logic lab=ND}
N 2820 -430 2820 -450 {}
C {lab_pin.sym} 2820 -450 0 1 {name=l65 sig_type=std_logic lab=SB}
N 2820 -400 2860 -400 {}
C {lab_pin.sym} 2860 -400 0 1 {name=l66 sig_type=std_logic lab=VDDA}
T {one-unit copy of I_REF} 2890 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -200 0 0 {name=MDN W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2780 -200 2760 -200 {}
C {lab_pin.sym} 2760 -200 0 0 {name=l67 sig_type=std_logic lab=ND}
N 2820 -230 2820 -250 {}
C {lab_pin.sym} 2820 -250 0 1 {name=l68 sig_type=std_logic lab=ND}
N 2820 -170 2820 -150 {}
C {lab_pin.sym} 2820 -150 0 1 {name=l69 sig_type=std_logic lab=VSSA}
N 2820 -200 2860 -200 {}
C {lab_pin.sym} 2860 -200 0 1 {name=l70 sig_type=std_logic lab=VSSA}
T {turnaround diode} 2890 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3500 -560 0 0 {name=RX L=56 model=res_high_po_0p69 spiceprefix=X mult=1}
N 3500 -590 3500 -610 {}
C {lab_pin.sym} 3500 -610 0 1 {name=l71 sig_type=std_logic lab=VDR}
N 3500 -530 3500 -510 {}
C {lab_pin.sym} 3500 -510 0 1 {name=l72 sig_type=std_logic lab=RXS}
N 3480 -560 3460 -560 {}
C {lab_pin.sym} 3460 -560 0 0 {name=l73 sig_type=std_logic lab=VSSA}
T {4 x 2.5 uA x RX = I*Rs + 0.17 V: the reference
units' V_SD, a resistor ratio times VREF} 3590 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -400 0 0 {name=MDR[3:0] W=80 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 3480 -400 3460 -400 {}
C {lab_pin.sym} 3460 -400 0 0 {name=l74 sig_type=std_logic lab=VCR}
N 3520 -370 3520 -350 {}
C {lab_pin.sym} 3520 -350 0 1 {name=l75 sig_type=std_logic lab=VCR}
N 3520 -430 3520 -450 {}
C {lab_pin.sym} 3520 -450 0 1 {name=l76 sig_type=std_logic lab=RXS}
N 3520 -400 3560 -400 {}
C {lab_pin.sym} 3560 -400 0 1 {name=l77 sig_type=std_logic lab=VDDA}
T {four cascode units at their own density:
VCR tracks the cascodes' V_SG} 3590 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -200 0 0 {name=MB3[3:0] W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3480 -200 3460 -200 {}
C {lab_pin.sym} 3460 -200 0 0 {name=l78 sig_type=std_logic lab=ND}
N 3520 -230 3520 -250 {}
C {lab_pin.sym} 3520 -250 0 1 {name=l79 sig_type=std_logic lab=VCR}
N 3520 -170 3520 -150 {}
C {lab_pin.sym} 3520 -150 0 1 {name=l80 sig_type=std_logic lab=VSSA}
N 3520 -200 3560 -200 {}
C {lab_pin.sym} 3560 -200 0 1 {name=l81 sig_type=std_logic lab=VSSA}
T {VCR sink, four I_REF/8: charges the
cascode gates within about 1 us at start} 3590 -215 0 0 0.2 0.2 {}
T {GATE LINE} 4100 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 4200 -560 0 0 {name=RZ L=20 model=res_high_po_1p41 spiceprefix=X mult=1}
N 4200 -590 4200 -610 {}
C {lab_pin.sym} 4200 -610 0 1 {name=l82 sig_type=std_logic lab=GATE}
N 4200 -530 4200 -510 {}
C {lab_pin.sym} 4200 -510 0 1 {name=l83 sig_type=std_logic lab=CGB}
N 4180 -560 4160 -560 {}
C {lab_pin.sym} 4160 -560 0 0 {name=l84 sig_type=std_logic lab=VSSA}
T {4.9 kOhm: a zero near the sense-node pole} 4290 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 -400 0 0 {name=CG[6:0] W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
N 4200 -430 4200 -450 {}
C {lab_pin.sym} 4200 -450 0 1 {name=l85 sig_type=std_logic lab=CGB}
N 4200 -370 4200 -350 {}
C {lab_pin.sym} 4200 -350 0 1 {name=l86 sig_type=std_logic lab=VDDA}
T {7 x 1.8 pF to VDDA, none to VSSA: V_SG stays
still under supply ripple; with the unit gates
the dominant pole of the loop} 4290 -415 0 0 0.2 0.2 {}
T {POWER-DOWN} 4100 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -150 0 0 {name=MPD_GATE W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4180 -150 4160 -150 {}
C {lab_pin.sym} 4160 -150 0 0 {name=l301 sig_type=std_logic lab=PDB}
N 4220 -180 4220 -200 {}
C {lab_pin.sym} 4220 -200 0 1 {name=l302 sig_type=std_logic lab=VDDA}
N 4220 -120 4220 -100 {}
C {lab_pin.sym} 4220 -100 0 1 {name=l303 sig_type=std_logic lab=GATE}
N 4220 -150 4260 -150 {}
C {lab_pin.sym} 4260 -150 0 1 {name=l304 sig_type=std_logic lab=VDDA}
T {PD: gate line to VDDA, else its MIM holds V_SG
and the mirrors keep about 60 uA flowing} 4290 -165 0 0 0.2 0.2 {}
C {ipin.sym} -400 -260 0 0 {name=p201 lab=PDB}
C {sky130_fd_pr/pfet_01v8.sym} 4200 170 0 0 {name=MPD_HEAD W=900 L=0.5 nf=90 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4180 170 4160 170 {}
C {lab_pin.sym} 4160 170 0 0 {name=l321 sig_type=std_logic lab=PD}
N 4220 140 4220 120 {}
C {lab_pin.sym} 4220 120 0 1 {name=l322 sig_type=std_logic lab=VDDA}
N 4220 200 4220 220 {}
C {lab_pin.sym} 4220 220 0 1 {name=l323 sig_type=std_logic lab=VDR}
N 4220 170 4260 170 {}
C {lab_pin.sym} 4260 170 0 1 {name=l324 sig_type=std_logic lab=VDDA}
T {PD: header of every degeneration resistor. With the gate line at VDDA the 25 lvt units
still leak about 0.1 uA each at ff, 125 C; with VDR let go their V_SG turns negative.
L = 0.5 um: off, it leaks pA where L = 0.15 um leaks uA. 900 um wide: about 1 mV
drop at 75 uA, common to every branch, so the mirror ratios keep; at 300 um its
on-resistance, which follows VDDA, took IBN's 1 MHz ripple from 0.85 to 1.05 LSB at ss} 4290 155 0 0 0.2 0.2 {}
C {ipin.sym} -400 -220 0 0 {name=p202 lab=PD}
