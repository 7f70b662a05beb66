v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 80 0 1 {name=p1 lab=VSSA}
C {iopin.sym} -300 0 0 1 {name=p2 lab=VBN}
C {iopin.sym} -300 -320 0 1 {name=p3 lab=VBC}
C {iopin.sym} -300 -280 0 1 {name=p4 lab=C[18:0]}
T {UNIT SIZING} -300 -760 0 0 0.35 0.35 {}
T {Closed-form yield: sigma_u <= 1/(2C*sqrt(2^N)), C = inverse-normal((1+Y)/2) = 2.576 for Y = 99 %,
so 1.21 % for N = 8. Design target 0.7 %.
A_VT of the kit, nfet_01v8 pairs W/L = 3/4 um at V_GS = V_DS = 0.9 V, tt 27 C, mismatch on,
seeds 1-200, one pair a seed (200 pairs): sigma(dVT) = 1.42 mV, A_VT = 4.92 mV*um.
sigma_u = (g_m/I_D)*A_VT/sqrt(2*W*L) <= 0.7 % at the worst corner, ss -40 C, where g_m/I_D = 9.1 /V,
gives W*L >= 20.6 um^2 (12.9 um^2 would do at tt, g_m/I_D = 7.3 /V).
Unit W/L = 2.5/10 um, 25 um^2, V_ov 0.27 V at 2 uA, tt: the spare area covers the model's narrow-width term.
Measured at that size, V_DS = 0.45 V, 400 units (seeds 1-4, 100 each): sigma(I)/I = 0.51 % at tt 27 C, 0.64 % at ss -40 C.} -300 -710 0 0 0.22 0.22 {}
T {CELL CASCODES, ONE ROW AT THE EDGE} -20 -420 0 0 0.30 0.30 {}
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
C {lab_pin.sym} 20 -280 0 1 {name=l1 sig_type=std_logic lab=C[18]}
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
C {lab_pin.sym} 260 -280 0 1 {name=l3 sig_type=std_logic lab=C[17]}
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
C {lab_pin.sym} 500 -280 0 1 {name=l6 sig_type=std_logic lab=C[16]}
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
C {lab_pin.sym} 740 -280 0 1 {name=l9 sig_type=std_logic lab=C[15]}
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
C {lab_pin.sym} 980 -280 0 1 {name=l12 sig_type=std_logic lab=C[14]}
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
C {lab_pin.sym} 1220 -280 0 1 {name=l15 sig_type=std_logic lab=C[13]}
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
C {lab_pin.sym} 1460 -280 0 1 {name=l18 sig_type=std_logic lab=C[12]}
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
C {lab_pin.sym} 1700 -280 0 1 {name=l21 sig_type=std_logic lab=C[11]}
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
C {lab_pin.sym} 1940 -280 0 1 {name=l24 sig_type=std_logic lab=C[10]}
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
C {lab_pin.sym} 2180 -280 0 1 {name=l27 sig_type=std_logic lab=C[9]}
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
C {lab_pin.sym} 2420 -280 0 1 {name=l30 sig_type=std_logic lab=C[8]}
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
C {lab_pin.sym} 2660 -280 0 1 {name=l33 sig_type=std_logic lab=C[7]}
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
C {lab_pin.sym} 2900 -280 0 1 {name=l36 sig_type=std_logic lab=C[6]}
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
C {lab_pin.sym} 3140 -280 0 1 {name=l39 sig_type=std_logic lab=C[5]}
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
C {lab_pin.sym} 3380 -280 0 1 {name=l42 sig_type=std_logic lab=C[4]}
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
C {lab_pin.sym} 3620 -280 0 1 {name=l45 sig_type=std_logic lab=C[3]}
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
C {lab_pin.sym} 3860 -280 0 1 {name=l48 sig_type=std_logic lab=C[2]}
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
C {lab_pin.sym} 4100 -280 0 1 {name=l51 sig_type=std_logic lab=C[1]}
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
C {lab_pin.sym} 4340 -280 0 1 {name=l54 sig_type=std_logic lab=C[0]}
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
