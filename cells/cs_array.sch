v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UNIT SIZING} -400 -760 0 0 0.35 0.35 {}
T {Closed-form yield: sigma_u <= 1/(2C*sqrt(2^N)), C = inverse-normal((1+Y)/2) = 2.576 for Y = 99 %,
so 1.21 % for N = 8. Design target 0.7 %.
A_VT of the kit, nfet_01v8 pairs W/L = 3/4 um at V_GS = V_DS = 0.9 V, tt 27 C, mismatch on,
seeds 1-200, one pair a seed (200 pairs): sigma(dVT) = 1.42 mV, A_VT = 4.92 mV*um.
sigma_u = (g_m/I_D)*A_VT/sqrt(2*W*L) <= 0.7 % at the worst corner, ss -40 C, where g_m/I_D = 9.1 /V,
gives W*L >= 20.6 um^2 (12.9 um^2 would do at tt, g_m/I_D = 7.3 /V).
Unit W/L = 2.5/10 um, 25 um^2, V_ov 0.27 V at 2 uA, tt: the spare area covers the model's narrow-width term.
Measured at that size, V_DS = 0.45 V, 400 units (seeds 1-4, 100 each): sigma(I)/I = 0.51 % at tt 27 C, 0.64 % at ss -40 C.} -400 -710 0 0 0.22 0.22 {}
C {iopin.sym} -400 -440 0 1 {name=p1 lab=VSSA}
C {iopin.sym} -400 -410 0 1 {name=p2 lab=VBN}
C {iopin.sym} -400 -380 0 1 {name=p3 lab=VBC}
C {iopin.sym} -400 -350 0 1 {name=p4 lab=C[18:0]}
C {sky130_fd_pr/nfet_01v8.sym} -200 -220 0 0 {name=CASC18 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -250 0 1 {name=l1 lab=C[18]}
C {lab_pin.sym} -220 -220 0 0 {name=l2 lab=VBC}
C {lab_pin.sym} -180 -190 0 1 {name=l3 lab=unit_drain18}
C {lab_pin.sym} -180 -220 0 1 {name=l4 lab=VSSA}
T {16 x 2 um: same current
density in every cell} -260 -175 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=U18[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l5 lab=unit_drain18}
C {lab_pin.sym} -220 0 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} -180 30 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} -180 0 0 1 {name=l8 lab=VSSA}
T {thermometer 14: 16 units} -260 45 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -220 0 0 {name=CASC17 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 -250 0 1 {name=l9 lab=C[17]}
C {lab_pin.sym} 20 -220 0 0 {name=l10 lab=VBC}
C {lab_pin.sym} 60 -190 0 1 {name=l11 lab=unit_drain17}
C {lab_pin.sym} 60 -220 0 1 {name=l12 lab=VSSA}
T {16 x 2 um: same current
density in every cell} -20 -175 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 0 0 0 {name=U17[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 -30 0 1 {name=l13 lab=unit_drain17}
C {lab_pin.sym} 20 0 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 60 30 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 60 0 0 1 {name=l16 lab=VSSA}
T {thermometer 13: 16 units} -20 45 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 -220 0 0 {name=CASC16 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -250 0 1 {name=l17 lab=C[16]}
C {lab_pin.sym} 260 -220 0 0 {name=l18 lab=VBC}
C {lab_pin.sym} 300 -190 0 1 {name=l19 lab=unit_drain16}
C {lab_pin.sym} 300 -220 0 1 {name=l20 lab=VSSA}
T {16 x 2 um: same current
density in every cell} 220 -175 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 0 0 0 {name=U16[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l21 lab=unit_drain16}
C {lab_pin.sym} 260 0 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 300 30 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 300 0 0 1 {name=l24 lab=VSSA}
T {thermometer 12: 16 units} 220 45 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -220 0 0 {name=CASC15 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -250 0 1 {name=l25 lab=C[15]}
C {lab_pin.sym} 500 -220 0 0 {name=l26 lab=VBC}
C {lab_pin.sym} 540 -190 0 1 {name=l27 lab=unit_drain15}
C {lab_pin.sym} 540 -220 0 1 {name=l28 lab=VSSA}
T {16 x 2 um: same current
density in every cell} 460 -175 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=U15[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l29 lab=unit_drain15}
C {lab_pin.sym} 500 0 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 540 30 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 540 0 0 1 {name=l32 lab=VSSA}
T {thermometer 11: 16 units} 460 45 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -220 0 0 {name=CASC14 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -250 0 1 {name=l33 lab=C[14]}
C {lab_pin.sym} 740 -220 0 0 {name=l34 lab=VBC}
C {lab_pin.sym} 780 -190 0 1 {name=l35 lab=unit_drain14}
C {lab_pin.sym} 780 -220 0 1 {name=l36 lab=VSSA}
T {16 x 2 um: same current
density in every cell} 700 -175 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 0 0 0 {name=U14[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l37 lab=unit_drain14}
C {lab_pin.sym} 740 0 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 780 30 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 780 0 0 1 {name=l40 lab=VSSA}
T {thermometer 10: 16 units} 700 45 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -220 0 0 {name=CASC13 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -250 0 1 {name=l41 lab=C[13]}
C {lab_pin.sym} 980 -220 0 0 {name=l42 lab=VBC}
C {lab_pin.sym} 1020 -190 0 1 {name=l43 lab=unit_drain13}
C {lab_pin.sym} 1020 -220 0 1 {name=l44 lab=VSSA}
T {16 x 2 um: same current
density in every cell} 940 -175 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=U13[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l45 lab=unit_drain13}
C {lab_pin.sym} 980 0 0 0 {name=l46 lab=VBN}
C {lab_pin.sym} 1020 30 0 1 {name=l47 lab=VSSA}
C {lab_pin.sym} 1020 0 0 1 {name=l48 lab=VSSA}
T {thermometer 9: 16 units} 940 45 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -220 0 0 {name=CASC12 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -250 0 1 {name=l49 lab=C[12]}
C {lab_pin.sym} 1220 -220 0 0 {name=l50 lab=VBC}
C {lab_pin.sym} 1260 -190 0 1 {name=l51 lab=unit_drain12}
C {lab_pin.sym} 1260 -220 0 1 {name=l52 lab=VSSA}
T {16 x 2 um: same current
density in every cell} 1180 -175 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=U12[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l53 lab=unit_drain12}
C {lab_pin.sym} 1220 0 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} 1260 30 0 1 {name=l55 lab=VSSA}
C {lab_pin.sym} 1260 0 0 1 {name=l56 lab=VSSA}
T {thermometer 8: 16 units} 1180 45 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -220 0 0 {name=CASC11 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 -250 0 1 {name=l57 lab=C[11]}
C {lab_pin.sym} 1460 -220 0 0 {name=l58 lab=VBC}
C {lab_pin.sym} 1500 -190 0 1 {name=l59 lab=unit_drain11}
C {lab_pin.sym} 1500 -220 0 1 {name=l60 lab=VSSA}
T {16 x 2 um: same current
density in every cell} 1420 -175 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=U11[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l61 lab=unit_drain11}
C {lab_pin.sym} 1460 0 0 0 {name=l62 lab=VBN}
C {lab_pin.sym} 1500 30 0 1 {name=l63 lab=VSSA}
C {lab_pin.sym} 1500 0 0 1 {name=l64 lab=VSSA}
T {thermometer 7: 16 units} 1420 45 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -220 0 0 {name=CASC10 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -250 0 1 {name=l65 lab=C[10]}
C {lab_pin.sym} 1700 -220 0 0 {name=l66 lab=VBC}
C {lab_pin.sym} 1740 -190 0 1 {name=l67 lab=unit_drain10}
C {lab_pin.sym} 1740 -220 0 1 {name=l68 lab=VSSA}
T {16 x 2 um: same current
density in every cell} 1660 -175 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 0 0 0 {name=U10[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -30 0 1 {name=l69 lab=unit_drain10}
C {lab_pin.sym} 1700 0 0 0 {name=l70 lab=VBN}
C {lab_pin.sym} 1740 30 0 1 {name=l71 lab=VSSA}
C {lab_pin.sym} 1740 0 0 1 {name=l72 lab=VSSA}
T {thermometer 6: 16 units} 1660 45 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -220 0 0 {name=CASC9 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -250 0 1 {name=l73 lab=C[9]}
C {lab_pin.sym} 1940 -220 0 0 {name=l74 lab=VBC}
C {lab_pin.sym} 1980 -190 0 1 {name=l75 lab=unit_drain9}
C {lab_pin.sym} 1980 -220 0 1 {name=l76 lab=VSSA}
T {16 x 2 um: same current
density in every cell} 1900 -175 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 0 0 0 {name=U9[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -30 0 1 {name=l77 lab=unit_drain9}
C {lab_pin.sym} 1940 0 0 0 {name=l78 lab=VBN}
C {lab_pin.sym} 1980 30 0 1 {name=l79 lab=VSSA}
C {lab_pin.sym} 1980 0 0 1 {name=l80 lab=VSSA}
T {thermometer 5: 16 units} 1900 45 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -220 0 0 {name=CASC8 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -250 0 1 {name=l81 lab=C[8]}
C {lab_pin.sym} 2180 -220 0 0 {name=l82 lab=VBC}
C {lab_pin.sym} 2220 -190 0 1 {name=l83 lab=unit_drain8}
C {lab_pin.sym} 2220 -220 0 1 {name=l84 lab=VSSA}
T {16 x 2 um: same current
density in every cell} 2140 -175 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=U8[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l85 lab=unit_drain8}
C {lab_pin.sym} 2180 0 0 0 {name=l86 lab=VBN}
C {lab_pin.sym} 2220 30 0 1 {name=l87 lab=VSSA}
C {lab_pin.sym} 2220 0 0 1 {name=l88 lab=VSSA}
T {thermometer 4: 16 units} 2140 45 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 -220 0 0 {name=CASC7 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 -250 0 1 {name=l89 lab=C[7]}
C {lab_pin.sym} 2420 -220 0 0 {name=l90 lab=VBC}
C {lab_pin.sym} 2460 -190 0 1 {name=l91 lab=unit_drain7}
C {lab_pin.sym} 2460 -220 0 1 {name=l92 lab=VSSA}
T {16 x 2 um: same current
density in every cell} 2380 -175 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 0 0 0 {name=U7[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 -30 0 1 {name=l93 lab=unit_drain7}
C {lab_pin.sym} 2420 0 0 0 {name=l94 lab=VBN}
C {lab_pin.sym} 2460 30 0 1 {name=l95 lab=VSSA}
C {lab_pin.sym} 2460 0 0 1 {name=l96 lab=VSSA}
T {thermometer 3: 16 units} 2380 45 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2680 -220 0 0 {name=CASC6 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2700 -250 0 1 {name=l97 lab=C[6]}
C {lab_pin.sym} 2660 -220 0 0 {name=l98 lab=VBC}
C {lab_pin.sym} 2700 -190 0 1 {name=l99 lab=unit_drain6}
C {lab_pin.sym} 2700 -220 0 1 {name=l100 lab=VSSA}
T {16 x 2 um: same current
density in every cell} 2620 -175 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2680 0 0 0 {name=U6[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 1 {name=l101 lab=unit_drain6}
C {lab_pin.sym} 2660 0 0 0 {name=l102 lab=VBN}
C {lab_pin.sym} 2700 30 0 1 {name=l103 lab=VSSA}
C {lab_pin.sym} 2700 0 0 1 {name=l104 lab=VSSA}
T {thermometer 2: 16 units} 2620 45 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 -220 0 0 {name=CASC5 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 -250 0 1 {name=l105 lab=C[5]}
C {lab_pin.sym} 2900 -220 0 0 {name=l106 lab=VBC}
C {lab_pin.sym} 2940 -190 0 1 {name=l107 lab=unit_drain5}
C {lab_pin.sym} 2940 -220 0 1 {name=l108 lab=VSSA}
T {16 x 2 um: same current
density in every cell} 2860 -175 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 0 0 0 {name=U5[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 -30 0 1 {name=l109 lab=unit_drain5}
C {lab_pin.sym} 2900 0 0 0 {name=l110 lab=VBN}
C {lab_pin.sym} 2940 30 0 1 {name=l111 lab=VSSA}
C {lab_pin.sym} 2940 0 0 1 {name=l112 lab=VSSA}
T {thermometer 1: 16 units} 2860 45 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 3160 -220 0 0 {name=CASC4 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 -250 0 1 {name=l113 lab=C[4]}
C {lab_pin.sym} 3140 -220 0 0 {name=l114 lab=VBC}
C {lab_pin.sym} 3180 -190 0 1 {name=l115 lab=unit_drain4}
C {lab_pin.sym} 3180 -220 0 1 {name=l116 lab=VSSA}
T {16 x 2 um: same current
density in every cell} 3100 -175 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 3160 0 0 0 {name=U4[15:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 -30 0 1 {name=l117 lab=unit_drain4}
C {lab_pin.sym} 3140 0 0 0 {name=l118 lab=VBN}
C {lab_pin.sym} 3180 30 0 1 {name=l119 lab=VSSA}
C {lab_pin.sym} 3180 0 0 1 {name=l120 lab=VSSA}
T {thermometer 0: 16 units} 3100 45 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -220 0 0 {name=CASC3 W=16 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -250 0 1 {name=l121 lab=C[3]}
C {lab_pin.sym} 3380 -220 0 0 {name=l122 lab=VBC}
C {lab_pin.sym} 3420 -190 0 1 {name=l123 lab=unit_drain3}
C {lab_pin.sym} 3420 -220 0 1 {name=l124 lab=VSSA}
T {8 x 2 um: same current
density in every cell} 3340 -175 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 0 0 0 {name=U3[7:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=l125 lab=unit_drain3}
C {lab_pin.sym} 3380 0 0 0 {name=l126 lab=VBN}
C {lab_pin.sym} 3420 30 0 1 {name=l127 lab=VSSA}
C {lab_pin.sym} 3420 0 0 1 {name=l128 lab=VSSA}
T {bit 3: 8 units} 3340 45 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 3640 -220 0 0 {name=CASC2 W=8 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 -250 0 1 {name=l129 lab=C[2]}
C {lab_pin.sym} 3620 -220 0 0 {name=l130 lab=VBC}
C {lab_pin.sym} 3660 -190 0 1 {name=l131 lab=unit_drain2}
C {lab_pin.sym} 3660 -220 0 1 {name=l132 lab=VSSA}
T {4 x 2 um: same current
density in every cell} 3580 -175 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 3640 0 0 0 {name=U2[3:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 -30 0 1 {name=l133 lab=unit_drain2}
C {lab_pin.sym} 3620 0 0 0 {name=l134 lab=VBN}
C {lab_pin.sym} 3660 30 0 1 {name=l135 lab=VSSA}
C {lab_pin.sym} 3660 0 0 1 {name=l136 lab=VSSA}
T {bit 2: 4 units} 3580 45 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 3880 -220 0 0 {name=CASC1 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 -250 0 1 {name=l137 lab=C[1]}
C {lab_pin.sym} 3860 -220 0 0 {name=l138 lab=VBC}
C {lab_pin.sym} 3900 -190 0 1 {name=l139 lab=unit_drain1}
C {lab_pin.sym} 3900 -220 0 1 {name=l140 lab=VSSA}
T {2 x 2 um: same current
density in every cell} 3820 -175 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 3880 0 0 0 {name=U1[1:0] W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 -30 0 1 {name=l141 lab=unit_drain1}
C {lab_pin.sym} 3860 0 0 0 {name=l142 lab=VBN}
C {lab_pin.sym} 3900 30 0 1 {name=l143 lab=VSSA}
C {lab_pin.sym} 3900 0 0 1 {name=l144 lab=VSSA}
T {bit 1: 2 units} 3820 45 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 4120 -220 0 0 {name=CASC0 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4140 -250 0 1 {name=l145 lab=C[0]}
C {lab_pin.sym} 4100 -220 0 0 {name=l146 lab=VBC}
C {lab_pin.sym} 4140 -190 0 1 {name=l147 lab=unit_drain0}
C {lab_pin.sym} 4140 -220 0 1 {name=l148 lab=VSSA}
T {1 x 2 um: same current
density in every cell} 4060 -175 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 4120 0 0 0 {name=U0 W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4140 -30 0 1 {name=l149 lab=unit_drain0}
C {lab_pin.sym} 4100 0 0 0 {name=l150 lab=VBN}
C {lab_pin.sym} 4140 30 0 1 {name=l151 lab=VSSA}
C {lab_pin.sym} 4140 0 0 1 {name=l152 lab=VSSA}
T {bit 0: 1 unit} 4060 45 0 0 0.20 0.20 {}
T {CELL CASCODES, ONE ROW AT THE EDGE} -200 -320 0 0 0.30 0.30 {}
T {UNIT SOURCES} -200 -90 0 0 0.30 0.30 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 220 0 0 {name=DUMMY W=2.5 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 190 0 1 {name=l153 lab=VSSA}
C {lab_pin.sym} -220 220 0 0 {name=l154 lab=VSSA}
C {lab_pin.sym} -180 250 0 1 {name=l155 lab=VSSA}
C {lab_pin.sym} -180 220 0 1 {name=l156 lab=VSSA}
T {fills the 16 x 16 core} -260 265 0 0 0.20 0.20 {}
T {DUMMY} -200 130 0 0 0.30 0.30 {}
