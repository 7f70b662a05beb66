v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 80 0 1 {name=p1 lab=VSSA sim_pinnumber=1}
C {iopin.sym} -300 0 0 1 {name=p2 lab=VBN sim_pinnumber=2}
C {iopin.sym} -300 -320 0 1 {name=p3 lab=VBC sim_pinnumber=3}
C {ipin.sym} -300 -600 0 0 {name=p4 lab=GP[18:0] sim_pinnumber=4}
C {ipin.sym} -300 -560 0 0 {name=p5 lab=GN[18:0] sim_pinnumber=5}
C {iopin.sym} -300 -440 0 1 {name=p6 lab=IOUTP sim_pinnumber=6}
C {iopin.sym} -300 -400 0 1 {name=p7 lab=IOUTN sim_pinnumber=7}
T {UNIT SIZING} -300 -760 0 0 0.35 0.35 {}
T {Closed-form yield: sigma_u <= 1/(2C*sqrt(2^N)), C = inverse-normal((1+Y)/2) = 2.576 for Y = 99 %,
so 1.21 % for N = 8. Design target 0.7 %.
A_VT of the kit, nfet_01v8 pairs W/L = 3/4 um at V_GS = V_DS = 0.9 V, tt 27 C, mismatch on,
seeds 1-200, one pair a seed (200 pairs): sigma(dVT) = 1.42 mV, A_VT = 4.92 mV*um.
sigma_u = (g_m/I_D)*A_VT/sqrt(2*W*L) <= 0.7 % at the worst corner, ss -40 C, where g_m/I_D = 9.1 /V,
gives W*L >= 20.6 um^2 (12.9 um^2 would do at tt, g_m/I_D = 7.3 /V).
Unit W/L = 2.5/10 um, 25 um^2, V_ov 0.27 V at 2 uA, tt: the spare area covers the model's narrow-width term.
Measured at that size, V_DS = 0.45 V, 400 units (seeds 1-4, 100 each): sigma(I)/I = 0.51 % at tt 27 C, 0.64 % at ss -40 C.} -300 -710 0 0 0.22 0.22 {}
T {CELL CASCODES, ONE ROW AT THE EDGE} -20 -370 0 0 0.30 0.30 {}
T {SWITCH PAIRS AT THE CASCODE DRAINS} -20 -680 0 0 0.30 0.30 {}
T {UNIT SOURCES} -300 -80 0 0 0.30 0.30 {}
N -300 80 4640 80 {}
N -300 -320 4300 -320 {}
N -300 0 -20 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=CASC18 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 20 -250 20 -280 {}
C {lab_pin.sym} 20 -280 0 1 {name=l1 sig_type=std_logic lab=c18}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -500 0 0 {name=SWP18 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 20 -530 20 -560 {}
C {lab_pin.sym} 20 -560 0 1 {name=l1127 sig_type=std_logic lab=c18}
N 20 -470 20 -440 {}
C {lab_pin.sym} 20 -440 0 1 {name=l1128 sig_type=std_logic lab=IOUTP}
N -20 -500 -40 -500 {}
C {lab_pin.sym} -40 -500 0 0 {name=l1129 sig_type=std_logic lab=GP[18]}
N 20 -500 50 -500 {}
C {lab_pin.sym} 50 -500 0 1 {name=l1130 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 -500 0 1 {name=SWN18 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 100 -530 100 -560 {}
C {lab_pin.sym} 100 -560 0 1 {name=l1131 sig_type=std_logic lab=c18}
N 100 -470 100 -440 {}
C {lab_pin.sym} 100 -440 0 1 {name=l1132 sig_type=std_logic lab=IOUTN}
N 140 -500 160 -500 {}
C {lab_pin.sym} 160 -500 0 1 {name=l1133 sig_type=std_logic lab=GN[18]}
N 100 -500 70 -500 {}
C {lab_pin.sym} 70 -500 0 0 {name=l1518 sig_type=std_logic lab=VSSA}
T {10 um in 4 fingers: V_GS - V_th of the on
switch <= 0.13 V at ff 125 C, 1.52 V,
res low; the cell node on the two
inner strips keeps its junction small} -20 -640 0 0 0.20 0.20 {}
N -20 -220 -20 -320 {}
N 20 -220 125 -220 {}
N 125 -220 125 80 {}
T {16 x 2 um: same
current density
in every cell} 30 -180 0 0 0.20 0.20 {}
N 20 -190 20 -30 {}
C {lab_wire.sym} 20 -70 0 0 {name=l2 sig_type=std_logic lab=unit_drain18}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=U18[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 20 0 20 30 {}
N 20 30 20 80 {}
T {thermometer 14:
16 units} 30 36 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -220 0 0 {name=CASC17 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 260 -250 260 -280 {}
C {lab_pin.sym} 260 -280 0 1 {name=l3 sig_type=std_logic lab=c17}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 -500 0 0 {name=SWP17 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 260 -530 260 -560 {}
C {lab_pin.sym} 260 -560 0 1 {name=l1120 sig_type=std_logic lab=c17}
N 260 -470 260 -440 {}
C {lab_pin.sym} 260 -440 0 1 {name=l1121 sig_type=std_logic lab=IOUTP}
N 220 -500 200 -500 {}
C {lab_pin.sym} 200 -500 0 0 {name=l1122 sig_type=std_logic lab=GP[17]}
N 260 -500 290 -500 {}
C {lab_pin.sym} 290 -500 0 1 {name=l1123 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -500 0 1 {name=SWN17 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 340 -530 340 -560 {}
C {lab_pin.sym} 340 -560 0 1 {name=l1124 sig_type=std_logic lab=c17}
N 340 -470 340 -440 {}
C {lab_pin.sym} 340 -440 0 1 {name=l1125 sig_type=std_logic lab=IOUTN}
N 380 -500 400 -500 {}
C {lab_pin.sym} 400 -500 0 1 {name=l1126 sig_type=std_logic lab=GN[17]}
N 340 -500 310 -500 {}
C {lab_pin.sym} 310 -500 0 0 {name=l1517 sig_type=std_logic lab=VSSA}
N 220 -220 220 -320 {}
N 260 -220 365 -220 {}
N 365 -220 365 80 {}
T {16 x 2 um: same
current density
in every cell} 270 -180 0 0 0.20 0.20 {}
N 260 -190 260 -30 {}
C {lab_wire.sym} 260 -70 0 0 {name=l4 sig_type=std_logic lab=unit_drain17}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=U17[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 0 0 0 {name=l5 sig_type=std_logic lab=VBN}
N 260 0 260 30 {}
N 260 30 260 80 {}
T {thermometer 13:
16 units} 270 36 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -220 0 0 {name=CASC16 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 500 -250 500 -280 {}
C {lab_pin.sym} 500 -280 0 1 {name=l6 sig_type=std_logic lab=c16}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -500 0 0 {name=SWP16 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 500 -530 500 -560 {}
C {lab_pin.sym} 500 -560 0 1 {name=l1113 sig_type=std_logic lab=c16}
N 500 -470 500 -440 {}
C {lab_pin.sym} 500 -440 0 1 {name=l1114 sig_type=std_logic lab=IOUTP}
N 460 -500 440 -500 {}
C {lab_pin.sym} 440 -500 0 0 {name=l1115 sig_type=std_logic lab=GP[16]}
N 500 -500 530 -500 {}
C {lab_pin.sym} 530 -500 0 1 {name=l1116 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -500 0 1 {name=SWN16 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 580 -530 580 -560 {}
C {lab_pin.sym} 580 -560 0 1 {name=l1117 sig_type=std_logic lab=c16}
N 580 -470 580 -440 {}
C {lab_pin.sym} 580 -440 0 1 {name=l1118 sig_type=std_logic lab=IOUTN}
N 620 -500 640 -500 {}
C {lab_pin.sym} 640 -500 0 1 {name=l1119 sig_type=std_logic lab=GN[16]}
N 580 -500 550 -500 {}
C {lab_pin.sym} 550 -500 0 0 {name=l1516 sig_type=std_logic lab=VSSA}
N 460 -220 460 -320 {}
N 500 -220 605 -220 {}
N 605 -220 605 80 {}
T {16 x 2 um: same
current density
in every cell} 510 -180 0 0 0.20 0.20 {}
N 500 -190 500 -30 {}
C {lab_wire.sym} 500 -70 0 0 {name=l7 sig_type=std_logic lab=unit_drain16}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=U16[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 0 0 0 {name=l8 sig_type=std_logic lab=VBN}
N 500 0 500 30 {}
N 500 30 500 80 {}
T {thermometer 12:
16 units} 510 36 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -220 0 0 {name=CASC15 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 740 -250 740 -280 {}
C {lab_pin.sym} 740 -280 0 1 {name=l9 sig_type=std_logic lab=c15}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -500 0 0 {name=SWP15 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 740 -530 740 -560 {}
C {lab_pin.sym} 740 -560 0 1 {name=l1106 sig_type=std_logic lab=c15}
N 740 -470 740 -440 {}
C {lab_pin.sym} 740 -440 0 1 {name=l1107 sig_type=std_logic lab=IOUTP}
N 700 -500 680 -500 {}
C {lab_pin.sym} 680 -500 0 0 {name=l1108 sig_type=std_logic lab=GP[15]}
N 740 -500 770 -500 {}
C {lab_pin.sym} 770 -500 0 1 {name=l1109 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -500 0 1 {name=SWN15 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 820 -530 820 -560 {}
C {lab_pin.sym} 820 -560 0 1 {name=l1110 sig_type=std_logic lab=c15}
N 820 -470 820 -440 {}
C {lab_pin.sym} 820 -440 0 1 {name=l1111 sig_type=std_logic lab=IOUTN}
N 860 -500 880 -500 {}
C {lab_pin.sym} 880 -500 0 1 {name=l1112 sig_type=std_logic lab=GN[15]}
N 820 -500 790 -500 {}
C {lab_pin.sym} 790 -500 0 0 {name=l1515 sig_type=std_logic lab=VSSA}
N 700 -220 700 -320 {}
N 740 -220 845 -220 {}
N 845 -220 845 80 {}
T {16 x 2 um: same
current density
in every cell} 750 -180 0 0 0.20 0.20 {}
N 740 -190 740 -30 {}
C {lab_wire.sym} 740 -70 0 0 {name=l10 sig_type=std_logic lab=unit_drain15}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=U15[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 0 0 0 {name=l11 sig_type=std_logic lab=VBN}
N 740 0 740 30 {}
N 740 30 740 80 {}
T {thermometer 11:
16 units} 750 36 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -220 0 0 {name=CASC14 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 980 -250 980 -280 {}
C {lab_pin.sym} 980 -280 0 1 {name=l12 sig_type=std_logic lab=c14}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -500 0 0 {name=SWP14 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 980 -530 980 -560 {}
C {lab_pin.sym} 980 -560 0 1 {name=l1099 sig_type=std_logic lab=c14}
N 980 -470 980 -440 {}
C {lab_pin.sym} 980 -440 0 1 {name=l1100 sig_type=std_logic lab=IOUTP}
N 940 -500 920 -500 {}
C {lab_pin.sym} 920 -500 0 0 {name=l1101 sig_type=std_logic lab=GP[14]}
N 980 -500 1010 -500 {}
C {lab_pin.sym} 1010 -500 0 1 {name=l1102 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -500 0 1 {name=SWN14 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 1060 -530 1060 -560 {}
C {lab_pin.sym} 1060 -560 0 1 {name=l1103 sig_type=std_logic lab=c14}
N 1060 -470 1060 -440 {}
C {lab_pin.sym} 1060 -440 0 1 {name=l1104 sig_type=std_logic lab=IOUTN}
N 1100 -500 1120 -500 {}
C {lab_pin.sym} 1120 -500 0 1 {name=l1105 sig_type=std_logic lab=GN[14]}
N 1060 -500 1030 -500 {}
C {lab_pin.sym} 1030 -500 0 0 {name=l1514 sig_type=std_logic lab=VSSA}
N 940 -220 940 -320 {}
N 980 -220 1085 -220 {}
N 1085 -220 1085 80 {}
T {16 x 2 um: same
current density
in every cell} 990 -180 0 0 0.20 0.20 {}
N 980 -190 980 -30 {}
C {lab_wire.sym} 980 -70 0 0 {name=l13 sig_type=std_logic lab=unit_drain14}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=U14[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=VBN}
N 980 0 980 30 {}
N 980 30 980 80 {}
T {thermometer 10:
16 units} 990 36 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -220 0 0 {name=CASC13 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 1220 -250 1220 -280 {}
C {lab_pin.sym} 1220 -280 0 1 {name=l15 sig_type=std_logic lab=c13}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -500 0 0 {name=SWP13 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 1220 -530 1220 -560 {}
C {lab_pin.sym} 1220 -560 0 1 {name=l1092 sig_type=std_logic lab=c13}
N 1220 -470 1220 -440 {}
C {lab_pin.sym} 1220 -440 0 1 {name=l1093 sig_type=std_logic lab=IOUTP}
N 1180 -500 1160 -500 {}
C {lab_pin.sym} 1160 -500 0 0 {name=l1094 sig_type=std_logic lab=GP[13]}
N 1220 -500 1250 -500 {}
C {lab_pin.sym} 1250 -500 0 1 {name=l1095 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 -500 0 1 {name=SWN13 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 1300 -530 1300 -560 {}
C {lab_pin.sym} 1300 -560 0 1 {name=l1096 sig_type=std_logic lab=c13}
N 1300 -470 1300 -440 {}
C {lab_pin.sym} 1300 -440 0 1 {name=l1097 sig_type=std_logic lab=IOUTN}
N 1340 -500 1360 -500 {}
C {lab_pin.sym} 1360 -500 0 1 {name=l1098 sig_type=std_logic lab=GN[13]}
N 1300 -500 1270 -500 {}
C {lab_pin.sym} 1270 -500 0 0 {name=l1513 sig_type=std_logic lab=VSSA}
N 1180 -220 1180 -320 {}
N 1220 -220 1325 -220 {}
N 1325 -220 1325 80 {}
T {16 x 2 um: same
current density
in every cell} 1230 -180 0 0 0.20 0.20 {}
N 1220 -190 1220 -30 {}
C {lab_wire.sym} 1220 -70 0 0 {name=l16 sig_type=std_logic lab=unit_drain13}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=U13[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l17 sig_type=std_logic lab=VBN}
N 1220 0 1220 30 {}
N 1220 30 1220 80 {}
T {thermometer 9:
16 units} 1230 36 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -220 0 0 {name=CASC12 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 1460 -250 1460 -280 {}
C {lab_pin.sym} 1460 -280 0 1 {name=l18 sig_type=std_logic lab=c12}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 -500 0 0 {name=SWP12 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 1460 -530 1460 -560 {}
C {lab_pin.sym} 1460 -560 0 1 {name=l1085 sig_type=std_logic lab=c12}
N 1460 -470 1460 -440 {}
C {lab_pin.sym} 1460 -440 0 1 {name=l1086 sig_type=std_logic lab=IOUTP}
N 1420 -500 1400 -500 {}
C {lab_pin.sym} 1400 -500 0 0 {name=l1087 sig_type=std_logic lab=GP[12]}
N 1460 -500 1490 -500 {}
C {lab_pin.sym} 1490 -500 0 1 {name=l1088 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 -500 0 1 {name=SWN12 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 1540 -530 1540 -560 {}
C {lab_pin.sym} 1540 -560 0 1 {name=l1089 sig_type=std_logic lab=c12}
N 1540 -470 1540 -440 {}
C {lab_pin.sym} 1540 -440 0 1 {name=l1090 sig_type=std_logic lab=IOUTN}
N 1580 -500 1600 -500 {}
C {lab_pin.sym} 1600 -500 0 1 {name=l1091 sig_type=std_logic lab=GN[12]}
N 1540 -500 1510 -500 {}
C {lab_pin.sym} 1510 -500 0 0 {name=l1512 sig_type=std_logic lab=VSSA}
N 1420 -220 1420 -320 {}
N 1460 -220 1565 -220 {}
N 1565 -220 1565 80 {}
T {16 x 2 um: same
current density
in every cell} 1470 -180 0 0 0.20 0.20 {}
N 1460 -190 1460 -30 {}
C {lab_wire.sym} 1460 -70 0 0 {name=l19 sig_type=std_logic lab=unit_drain12}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=U12[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 0 0 0 {name=l20 sig_type=std_logic lab=VBN}
N 1460 0 1460 30 {}
N 1460 30 1460 80 {}
T {thermometer 8:
16 units} 1470 36 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -220 0 0 {name=CASC11 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 1700 -250 1700 -280 {}
C {lab_pin.sym} 1700 -280 0 1 {name=l21 sig_type=std_logic lab=c11}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 -500 0 0 {name=SWP11 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 1700 -530 1700 -560 {}
C {lab_pin.sym} 1700 -560 0 1 {name=l1078 sig_type=std_logic lab=c11}
N 1700 -470 1700 -440 {}
C {lab_pin.sym} 1700 -440 0 1 {name=l1079 sig_type=std_logic lab=IOUTP}
N 1660 -500 1640 -500 {}
C {lab_pin.sym} 1640 -500 0 0 {name=l1080 sig_type=std_logic lab=GP[11]}
N 1700 -500 1730 -500 {}
C {lab_pin.sym} 1730 -500 0 1 {name=l1081 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -500 0 1 {name=SWN11 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 1780 -530 1780 -560 {}
C {lab_pin.sym} 1780 -560 0 1 {name=l1082 sig_type=std_logic lab=c11}
N 1780 -470 1780 -440 {}
C {lab_pin.sym} 1780 -440 0 1 {name=l1083 sig_type=std_logic lab=IOUTN}
N 1820 -500 1840 -500 {}
C {lab_pin.sym} 1840 -500 0 1 {name=l1084 sig_type=std_logic lab=GN[11]}
N 1780 -500 1750 -500 {}
C {lab_pin.sym} 1750 -500 0 0 {name=l1511 sig_type=std_logic lab=VSSA}
N 1660 -220 1660 -320 {}
N 1700 -220 1805 -220 {}
N 1805 -220 1805 80 {}
T {16 x 2 um: same
current density
in every cell} 1710 -180 0 0 0.20 0.20 {}
N 1700 -190 1700 -30 {}
C {lab_wire.sym} 1700 -70 0 0 {name=l22 sig_type=std_logic lab=unit_drain11}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=U11[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 0 0 0 {name=l23 sig_type=std_logic lab=VBN}
N 1700 0 1700 30 {}
N 1700 30 1700 80 {}
T {thermometer 7:
16 units} 1710 36 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -220 0 0 {name=CASC10 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 1940 -250 1940 -280 {}
C {lab_pin.sym} 1940 -280 0 1 {name=l24 sig_type=std_logic lab=c10}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 -500 0 0 {name=SWP10 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 1940 -530 1940 -560 {}
C {lab_pin.sym} 1940 -560 0 1 {name=l1071 sig_type=std_logic lab=c10}
N 1940 -470 1940 -440 {}
C {lab_pin.sym} 1940 -440 0 1 {name=l1072 sig_type=std_logic lab=IOUTP}
N 1900 -500 1880 -500 {}
C {lab_pin.sym} 1880 -500 0 0 {name=l1073 sig_type=std_logic lab=GP[10]}
N 1940 -500 1970 -500 {}
C {lab_pin.sym} 1970 -500 0 1 {name=l1074 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 -500 0 1 {name=SWN10 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 2020 -530 2020 -560 {}
C {lab_pin.sym} 2020 -560 0 1 {name=l1075 sig_type=std_logic lab=c10}
N 2020 -470 2020 -440 {}
C {lab_pin.sym} 2020 -440 0 1 {name=l1076 sig_type=std_logic lab=IOUTN}
N 2060 -500 2080 -500 {}
C {lab_pin.sym} 2080 -500 0 1 {name=l1077 sig_type=std_logic lab=GN[10]}
N 2020 -500 1990 -500 {}
C {lab_pin.sym} 1990 -500 0 0 {name=l1510 sig_type=std_logic lab=VSSA}
N 1900 -220 1900 -320 {}
N 1940 -220 2045 -220 {}
N 2045 -220 2045 80 {}
T {16 x 2 um: same
current density
in every cell} 1950 -180 0 0 0.20 0.20 {}
N 1940 -190 1940 -30 {}
C {lab_wire.sym} 1940 -70 0 0 {name=l25 sig_type=std_logic lab=unit_drain10}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=U10[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 0 0 0 {name=l26 sig_type=std_logic lab=VBN}
N 1940 0 1940 30 {}
N 1940 30 1940 80 {}
T {thermometer 6:
16 units} 1950 36 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -220 0 0 {name=CASC9 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 2180 -250 2180 -280 {}
C {lab_pin.sym} 2180 -280 0 1 {name=l27 sig_type=std_logic lab=c9}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 -500 0 0 {name=SWP9 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 2180 -530 2180 -560 {}
C {lab_pin.sym} 2180 -560 0 1 {name=l1064 sig_type=std_logic lab=c9}
N 2180 -470 2180 -440 {}
C {lab_pin.sym} 2180 -440 0 1 {name=l1065 sig_type=std_logic lab=IOUTP}
N 2140 -500 2120 -500 {}
C {lab_pin.sym} 2120 -500 0 0 {name=l1066 sig_type=std_logic lab=GP[9]}
N 2180 -500 2210 -500 {}
C {lab_pin.sym} 2210 -500 0 1 {name=l1067 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 -500 0 1 {name=SWN9 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 2260 -530 2260 -560 {}
C {lab_pin.sym} 2260 -560 0 1 {name=l1068 sig_type=std_logic lab=c9}
N 2260 -470 2260 -440 {}
C {lab_pin.sym} 2260 -440 0 1 {name=l1069 sig_type=std_logic lab=IOUTN}
N 2300 -500 2320 -500 {}
C {lab_pin.sym} 2320 -500 0 1 {name=l1070 sig_type=std_logic lab=GN[9]}
N 2260 -500 2230 -500 {}
C {lab_pin.sym} 2230 -500 0 0 {name=l1509 sig_type=std_logic lab=VSSA}
N 2140 -220 2140 -320 {}
N 2180 -220 2285 -220 {}
N 2285 -220 2285 80 {}
T {16 x 2 um: same
current density
in every cell} 2190 -180 0 0 0.20 0.20 {}
N 2180 -190 2180 -30 {}
C {lab_wire.sym} 2180 -70 0 0 {name=l28 sig_type=std_logic lab=unit_drain9}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=U9[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 0 0 0 {name=l29 sig_type=std_logic lab=VBN}
N 2180 0 2180 30 {}
N 2180 30 2180 80 {}
T {thermometer 5:
16 units} 2190 36 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -220 0 0 {name=CASC8 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 2420 -250 2420 -280 {}
C {lab_pin.sym} 2420 -280 0 1 {name=l30 sig_type=std_logic lab=c8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -500 0 0 {name=SWP8 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 2420 -530 2420 -560 {}
C {lab_pin.sym} 2420 -560 0 1 {name=l1057 sig_type=std_logic lab=c8}
N 2420 -470 2420 -440 {}
C {lab_pin.sym} 2420 -440 0 1 {name=l1058 sig_type=std_logic lab=IOUTP}
N 2380 -500 2360 -500 {}
C {lab_pin.sym} 2360 -500 0 0 {name=l1059 sig_type=std_logic lab=GP[8]}
N 2420 -500 2450 -500 {}
C {lab_pin.sym} 2450 -500 0 1 {name=l1060 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 -500 0 1 {name=SWN8 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 2500 -530 2500 -560 {}
C {lab_pin.sym} 2500 -560 0 1 {name=l1061 sig_type=std_logic lab=c8}
N 2500 -470 2500 -440 {}
C {lab_pin.sym} 2500 -440 0 1 {name=l1062 sig_type=std_logic lab=IOUTN}
N 2540 -500 2560 -500 {}
C {lab_pin.sym} 2560 -500 0 1 {name=l1063 sig_type=std_logic lab=GN[8]}
N 2500 -500 2470 -500 {}
C {lab_pin.sym} 2470 -500 0 0 {name=l1508 sig_type=std_logic lab=VSSA}
N 2380 -220 2380 -320 {}
N 2420 -220 2525 -220 {}
N 2525 -220 2525 80 {}
T {16 x 2 um: same
current density
in every cell} 2430 -180 0 0 0.20 0.20 {}
N 2420 -190 2420 -30 {}
C {lab_wire.sym} 2420 -70 0 0 {name=l31 sig_type=std_logic lab=unit_drain8}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=U8[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l32 sig_type=std_logic lab=VBN}
N 2420 0 2420 30 {}
N 2420 30 2420 80 {}
T {thermometer 4:
16 units} 2430 36 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -220 0 0 {name=CASC7 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 2660 -250 2660 -280 {}
C {lab_pin.sym} 2660 -280 0 1 {name=l33 sig_type=std_logic lab=c7}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 -500 0 0 {name=SWP7 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 2660 -530 2660 -560 {}
C {lab_pin.sym} 2660 -560 0 1 {name=l1050 sig_type=std_logic lab=c7}
N 2660 -470 2660 -440 {}
C {lab_pin.sym} 2660 -440 0 1 {name=l1051 sig_type=std_logic lab=IOUTP}
N 2620 -500 2600 -500 {}
C {lab_pin.sym} 2600 -500 0 0 {name=l1052 sig_type=std_logic lab=GP[7]}
N 2660 -500 2690 -500 {}
C {lab_pin.sym} 2690 -500 0 1 {name=l1053 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2760 -500 0 1 {name=SWN7 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 2740 -530 2740 -560 {}
C {lab_pin.sym} 2740 -560 0 1 {name=l1054 sig_type=std_logic lab=c7}
N 2740 -470 2740 -440 {}
C {lab_pin.sym} 2740 -440 0 1 {name=l1055 sig_type=std_logic lab=IOUTN}
N 2780 -500 2800 -500 {}
C {lab_pin.sym} 2800 -500 0 1 {name=l1056 sig_type=std_logic lab=GN[7]}
N 2740 -500 2710 -500 {}
C {lab_pin.sym} 2710 -500 0 0 {name=l1507 sig_type=std_logic lab=VSSA}
N 2620 -220 2620 -320 {}
N 2660 -220 2765 -220 {}
N 2765 -220 2765 80 {}
T {16 x 2 um: same
current density
in every cell} 2670 -180 0 0 0.20 0.20 {}
N 2660 -190 2660 -30 {}
C {lab_wire.sym} 2660 -70 0 0 {name=l34 sig_type=std_logic lab=unit_drain7}
C {sky130_fd_pr/nfet_01v8.sym} 2640 0 0 0 {name=U7[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 0 0 0 {name=l35 sig_type=std_logic lab=VBN}
N 2660 0 2660 30 {}
N 2660 30 2660 80 {}
T {thermometer 3:
16 units} 2670 36 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 -220 0 0 {name=CASC6 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 2900 -250 2900 -280 {}
C {lab_pin.sym} 2900 -280 0 1 {name=l36 sig_type=std_logic lab=c6}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2880 -500 0 0 {name=SWP6 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 2900 -530 2900 -560 {}
C {lab_pin.sym} 2900 -560 0 1 {name=l1043 sig_type=std_logic lab=c6}
N 2900 -470 2900 -440 {}
C {lab_pin.sym} 2900 -440 0 1 {name=l1044 sig_type=std_logic lab=IOUTP}
N 2860 -500 2840 -500 {}
C {lab_pin.sym} 2840 -500 0 0 {name=l1045 sig_type=std_logic lab=GP[6]}
N 2900 -500 2930 -500 {}
C {lab_pin.sym} 2930 -500 0 1 {name=l1046 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -500 0 1 {name=SWN6 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 2980 -530 2980 -560 {}
C {lab_pin.sym} 2980 -560 0 1 {name=l1047 sig_type=std_logic lab=c6}
N 2980 -470 2980 -440 {}
C {lab_pin.sym} 2980 -440 0 1 {name=l1048 sig_type=std_logic lab=IOUTN}
N 3020 -500 3040 -500 {}
C {lab_pin.sym} 3040 -500 0 1 {name=l1049 sig_type=std_logic lab=GN[6]}
N 2980 -500 2950 -500 {}
C {lab_pin.sym} 2950 -500 0 0 {name=l1506 sig_type=std_logic lab=VSSA}
N 2860 -220 2860 -320 {}
N 2900 -220 3005 -220 {}
N 3005 -220 3005 80 {}
T {16 x 2 um: same
current density
in every cell} 2910 -180 0 0 0.20 0.20 {}
N 2900 -190 2900 -30 {}
C {lab_wire.sym} 2900 -70 0 0 {name=l37 sig_type=std_logic lab=unit_drain6}
C {sky130_fd_pr/nfet_01v8.sym} 2880 0 0 0 {name=U6[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2860 0 0 0 {name=l38 sig_type=std_logic lab=VBN}
N 2900 0 2900 30 {}
N 2900 30 2900 80 {}
T {thermometer 2:
16 units} 2910 36 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 -220 0 0 {name=CASC5 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 3140 -250 3140 -280 {}
C {lab_pin.sym} 3140 -280 0 1 {name=l39 sig_type=std_logic lab=c5}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3120 -500 0 0 {name=SWP5 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 3140 -530 3140 -560 {}
C {lab_pin.sym} 3140 -560 0 1 {name=l1036 sig_type=std_logic lab=c5}
N 3140 -470 3140 -440 {}
C {lab_pin.sym} 3140 -440 0 1 {name=l1037 sig_type=std_logic lab=IOUTP}
N 3100 -500 3080 -500 {}
C {lab_pin.sym} 3080 -500 0 0 {name=l1038 sig_type=std_logic lab=GP[5]}
N 3140 -500 3170 -500 {}
C {lab_pin.sym} 3170 -500 0 1 {name=l1039 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3240 -500 0 1 {name=SWN5 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 3220 -530 3220 -560 {}
C {lab_pin.sym} 3220 -560 0 1 {name=l1040 sig_type=std_logic lab=c5}
N 3220 -470 3220 -440 {}
C {lab_pin.sym} 3220 -440 0 1 {name=l1041 sig_type=std_logic lab=IOUTN}
N 3260 -500 3280 -500 {}
C {lab_pin.sym} 3280 -500 0 1 {name=l1042 sig_type=std_logic lab=GN[5]}
N 3220 -500 3190 -500 {}
C {lab_pin.sym} 3190 -500 0 0 {name=l1505 sig_type=std_logic lab=VSSA}
N 3100 -220 3100 -320 {}
N 3140 -220 3245 -220 {}
N 3245 -220 3245 80 {}
T {16 x 2 um: same
current density
in every cell} 3150 -180 0 0 0.20 0.20 {}
N 3140 -190 3140 -30 {}
C {lab_wire.sym} 3140 -70 0 0 {name=l40 sig_type=std_logic lab=unit_drain5}
C {sky130_fd_pr/nfet_01v8.sym} 3120 0 0 0 {name=U5[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 0 0 0 {name=l41 sig_type=std_logic lab=VBN}
N 3140 0 3140 30 {}
N 3140 30 3140 80 {}
T {thermometer 1:
16 units} 3150 36 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 -220 0 0 {name=CASC4 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 3380 -250 3380 -280 {}
C {lab_pin.sym} 3380 -280 0 1 {name=l42 sig_type=std_logic lab=c4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3360 -500 0 0 {name=SWP4 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 3380 -530 3380 -560 {}
C {lab_pin.sym} 3380 -560 0 1 {name=l1029 sig_type=std_logic lab=c4}
N 3380 -470 3380 -440 {}
C {lab_pin.sym} 3380 -440 0 1 {name=l1030 sig_type=std_logic lab=IOUTP}
N 3340 -500 3320 -500 {}
C {lab_pin.sym} 3320 -500 0 0 {name=l1031 sig_type=std_logic lab=GP[4]}
N 3380 -500 3410 -500 {}
C {lab_pin.sym} 3410 -500 0 1 {name=l1032 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3480 -500 0 1 {name=SWN4 W=10 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 3460 -530 3460 -560 {}
C {lab_pin.sym} 3460 -560 0 1 {name=l1033 sig_type=std_logic lab=c4}
N 3460 -470 3460 -440 {}
C {lab_pin.sym} 3460 -440 0 1 {name=l1034 sig_type=std_logic lab=IOUTN}
N 3500 -500 3520 -500 {}
C {lab_pin.sym} 3520 -500 0 1 {name=l1035 sig_type=std_logic lab=GN[4]}
N 3460 -500 3430 -500 {}
C {lab_pin.sym} 3430 -500 0 0 {name=l1504 sig_type=std_logic lab=VSSA}
N 3340 -220 3340 -320 {}
N 3380 -220 3485 -220 {}
N 3485 -220 3485 80 {}
T {16 x 2 um: same
current density
in every cell} 3390 -180 0 0 0.20 0.20 {}
N 3380 -190 3380 -30 {}
C {lab_wire.sym} 3380 -70 0 0 {name=l43 sig_type=std_logic lab=unit_drain4}
C {sky130_fd_pr/nfet_01v8.sym} 3360 0 0 0 {name=U4[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3340 0 0 0 {name=l44 sig_type=std_logic lab=VBN}
N 3380 0 3380 30 {}
N 3380 30 3380 80 {}
T {thermometer 0:
16 units} 3390 36 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -220 0 0 {name=CASC3 W=16 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 3620 -250 3620 -280 {}
C {lab_pin.sym} 3620 -280 0 1 {name=l45 sig_type=std_logic lab=c3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 -500 0 0 {name=SWP3 W=6 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 3620 -530 3620 -560 {}
C {lab_pin.sym} 3620 -560 0 1 {name=l1022 sig_type=std_logic lab=c3}
N 3620 -470 3620 -440 {}
C {lab_pin.sym} 3620 -440 0 1 {name=l1023 sig_type=std_logic lab=IOUTP}
N 3580 -500 3560 -500 {}
C {lab_pin.sym} 3560 -500 0 0 {name=l1024 sig_type=std_logic lab=GP[3]}
N 3620 -500 3650 -500 {}
C {lab_pin.sym} 3650 -500 0 1 {name=l1025 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3720 -500 0 1 {name=SWN3 W=6 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 3700 -530 3700 -560 {}
C {lab_pin.sym} 3700 -560 0 1 {name=l1026 sig_type=std_logic lab=c3}
N 3700 -470 3700 -440 {}
C {lab_pin.sym} 3700 -440 0 1 {name=l1027 sig_type=std_logic lab=IOUTN}
N 3740 -500 3760 -500 {}
C {lab_pin.sym} 3760 -500 0 1 {name=l1028 sig_type=std_logic lab=GN[3]}
N 3700 -500 3670 -500 {}
C {lab_pin.sym} 3670 -500 0 0 {name=l1503 sig_type=std_logic lab=VSSA}
T {narrow lvt switches have a higher
threshold: the binary cells are wider
than their share of 10 um, so each
cell node sits at or above a 16-unit one} 3580 -640 0 0 0.20 0.20 {}
N 3580 -220 3580 -320 {}
N 3620 -220 3725 -220 {}
N 3725 -220 3725 80 {}
T {8 x 2 um: same
current density
in every cell} 3630 -180 0 0 0.20 0.20 {}
N 3620 -190 3620 -30 {}
C {lab_wire.sym} 3620 -70 0 0 {name=l46 sig_type=std_logic lab=unit_drain3}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=U3[7:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 0 0 0 {name=l47 sig_type=std_logic lab=VBN}
N 3620 0 3620 30 {}
N 3620 30 3620 80 {}
T {bit 3: 8 units} 3630 36 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 -220 0 0 {name=CASC2 W=8 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 3860 -250 3860 -280 {}
C {lab_pin.sym} 3860 -280 0 1 {name=l48 sig_type=std_logic lab=c2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3840 -500 0 0 {name=SWP2 W=3.5 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 3860 -530 3860 -560 {}
C {lab_pin.sym} 3860 -560 0 1 {name=l1015 sig_type=std_logic lab=c2}
N 3860 -470 3860 -440 {}
C {lab_pin.sym} 3860 -440 0 1 {name=l1016 sig_type=std_logic lab=IOUTP}
N 3820 -500 3800 -500 {}
C {lab_pin.sym} 3800 -500 0 0 {name=l1017 sig_type=std_logic lab=GP[2]}
N 3860 -500 3890 -500 {}
C {lab_pin.sym} 3890 -500 0 1 {name=l1018 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3960 -500 0 1 {name=SWN2 W=3.5 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 3940 -530 3940 -560 {}
C {lab_pin.sym} 3940 -560 0 1 {name=l1019 sig_type=std_logic lab=c2}
N 3940 -470 3940 -440 {}
C {lab_pin.sym} 3940 -440 0 1 {name=l1020 sig_type=std_logic lab=IOUTN}
N 3980 -500 4000 -500 {}
C {lab_pin.sym} 4000 -500 0 1 {name=l1021 sig_type=std_logic lab=GN[2]}
N 3940 -500 3910 -500 {}
C {lab_pin.sym} 3910 -500 0 0 {name=l1502 sig_type=std_logic lab=VSSA}
N 3820 -220 3820 -320 {}
N 3860 -220 3965 -220 {}
N 3965 -220 3965 80 {}
T {4 x 2 um: same
current density
in every cell} 3870 -180 0 0 0.20 0.20 {}
N 3860 -190 3860 -30 {}
C {lab_wire.sym} 3860 -70 0 0 {name=l49 sig_type=std_logic lab=unit_drain2}
C {sky130_fd_pr/nfet_01v8.sym} 3840 0 0 0 {name=U2[3:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 0 0 0 {name=l50 sig_type=std_logic lab=VBN}
N 3860 0 3860 30 {}
N 3860 30 3860 80 {}
T {bit 2: 4 units} 3870 36 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 4080 -220 0 0 {name=CASC1 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 4100 -250 4100 -280 {}
C {lab_pin.sym} 4100 -280 0 1 {name=l51 sig_type=std_logic lab=c1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4080 -500 0 0 {name=SWP1 W=2 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 4100 -530 4100 -560 {}
C {lab_pin.sym} 4100 -560 0 1 {name=l1008 sig_type=std_logic lab=c1}
N 4100 -470 4100 -440 {}
C {lab_pin.sym} 4100 -440 0 1 {name=l1009 sig_type=std_logic lab=IOUTP}
N 4060 -500 4040 -500 {}
C {lab_pin.sym} 4040 -500 0 0 {name=l1010 sig_type=std_logic lab=GP[1]}
N 4100 -500 4130 -500 {}
C {lab_pin.sym} 4130 -500 0 1 {name=l1011 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 -500 0 1 {name=SWN1 W=2 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 4180 -530 4180 -560 {}
C {lab_pin.sym} 4180 -560 0 1 {name=l1012 sig_type=std_logic lab=c1}
N 4180 -470 4180 -440 {}
C {lab_pin.sym} 4180 -440 0 1 {name=l1013 sig_type=std_logic lab=IOUTN}
N 4220 -500 4240 -500 {}
C {lab_pin.sym} 4240 -500 0 1 {name=l1014 sig_type=std_logic lab=GN[1]}
N 4180 -500 4150 -500 {}
C {lab_pin.sym} 4150 -500 0 0 {name=l1501 sig_type=std_logic lab=VSSA}
N 4060 -220 4060 -320 {}
N 4100 -220 4205 -220 {}
N 4205 -220 4205 80 {}
T {2 x 2 um: same
current density
in every cell} 4110 -180 0 0 0.20 0.20 {}
N 4100 -190 4100 -30 {}
C {lab_wire.sym} 4100 -70 0 0 {name=l52 sig_type=std_logic lab=unit_drain1}
C {sky130_fd_pr/nfet_01v8.sym} 4080 0 0 0 {name=U1[1:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4060 0 0 0 {name=l53 sig_type=std_logic lab=VBN}
N 4100 0 4100 30 {}
N 4100 30 4100 80 {}
T {bit 1: 2 units} 4110 36 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 4320 -220 0 0 {name=CASC0 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 4340 -250 4340 -280 {}
C {lab_pin.sym} 4340 -280 0 1 {name=l54 sig_type=std_logic lab=c0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4320 -500 0 0 {name=SWP0 W=2 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 4340 -530 4340 -560 {}
C {lab_pin.sym} 4340 -560 0 1 {name=l1001 sig_type=std_logic lab=c0}
N 4340 -470 4340 -440 {}
C {lab_pin.sym} 4340 -440 0 1 {name=l1002 sig_type=std_logic lab=IOUTP}
N 4300 -500 4280 -500 {}
C {lab_pin.sym} 4280 -500 0 0 {name=l1003 sig_type=std_logic lab=GP[0]}
N 4340 -500 4370 -500 {}
C {lab_pin.sym} 4370 -500 0 1 {name=l1004 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4440 -500 0 1 {name=SWN0 W=2 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 4420 -530 4420 -560 {}
C {lab_pin.sym} 4420 -560 0 1 {name=l1005 sig_type=std_logic lab=c0}
N 4420 -470 4420 -440 {}
C {lab_pin.sym} 4420 -440 0 1 {name=l1006 sig_type=std_logic lab=IOUTN}
N 4460 -500 4480 -500 {}
C {lab_pin.sym} 4480 -500 0 1 {name=l1007 sig_type=std_logic lab=GN[0]}
N 4420 -500 4390 -500 {}
C {lab_pin.sym} 4390 -500 0 0 {name=l1500 sig_type=std_logic lab=VSSA}
N 4300 -220 4300 -320 {}
N 4340 -220 4445 -220 {}
N 4445 -220 4445 80 {}
T {1 x 2 um: same
current density
in every cell} 4350 -180 0 0 0.20 0.20 {}
N 4340 -190 4340 -30 {}
C {lab_wire.sym} 4340 -70 0 0 {name=l55 sig_type=std_logic lab=unit_drain0}
C {sky130_fd_pr/nfet_01v8.sym} 4320 0 0 0 {name=U0 W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4300 0 0 0 {name=l56 sig_type=std_logic lab=VBN}
N 4340 0 4340 30 {}
N 4340 30 4340 80 {}
T {bit 0: 1 unit} 4350 36 0 0 0.20 0.20 {}
T {DUMMY} 4580 -110 0 0 0.30 0.30 {}
C {sky130_fd_pr/nfet_01v8.sym} 4620 0 0 0 {name=DUMMY W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 4640 -30 4640 -60 {}
N 4640 -60 4580 -60 {}
N 4580 -60 4580 80 {}
N 4600 0 4580 0 {}
N 4640 0 4640 30 {}
N 4640 30 4640 80 {}
T {fills the 16 x
16 core} 4650 36 0 0 0.20 0.20 {}
