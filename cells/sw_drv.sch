v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 1 {name=p1 lab=VDDA sim_pinnumber=1}
C {iopin.sym} -300 300 0 1 {name=p2 lab=VSSA sim_pinnumber=2}
C {iopin.sym} 2600 1080 0 1 {name=p3 lab=VSWL sim_pinnumber=3}
C {ipin.sym} -150 0 0 0 {name=p4 lab=CLK sim_pinnumber=4}
C {ipin.sym} 320 0 0 0 {name=p5 lab=D sim_pinnumber=5}
C {opin.sym} 3000 0 0 0 {name=p6 lab=GP sim_pinnumber=6}
C {opin.sym} 3000 900 0 0 {name=p7 lab=GN sim_pinnumber=7}
N -300 -300 2660 -300 {}
N -300 300 2770 300 {}
N -300 600 2660 600 {}
N -300 1200 2770 1200 {}
C {lab_pin.sym} -300 600 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -300 1200 0 0 {name=l2 sig_type=std_logic lab=VSSA}
T {CLOCK PHASE} -60 -420 0 0 0.4 0.4 {}
T {MASTER LATCH} 380 -420 0 0 0.4 0.4 {}
T {MASTER OUTPUTS} 1260 -420 0 0 0.4 0.4 {}
T {SLAVE LATCH} 1700 -420 0 0 0.4 0.4 {}
T {ISOLATION INVERTERS} 2140 -420 0 0 0.4 0.4 {}
T {LOW-SWING OUTPUT STAGE} 2580 -420 0 0 0.4 0.4 {}
T {KEEPERS AND MASTER HOLD} -60 480 0 0 0.4 0.4 {}
T {Every PMOS is pfet_01v8_hvt for standby leakage: at ff 125 C a
pfet_01v8 of L 0.15 leaks 15 to 460 nA off, the hvt 0.2 to 0.9 nA.
The NMOS leak under 0.2 nA each and stay regular-Vt.} -60 1350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=Mclk_p
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 20 -100 20 -130 {}
N 20 -130 20 -300 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mclk_n
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 -70 20 70 {}
N -20 -100 -40 -100 {}
N -40 -100 -40 100 {}
N -40 100 -20 100 {}
T {2x n for equal edges} 140 -115 0 0 0.2 0.2 {}
T {local inverter, twice minimum: CLK_B
runs to both rows of the layout} 140 85 0 0 0.2 0.2 {}
N 20 100 20 130 {}
N 20 130 20 300 {}
N -150 0 -40 0 {}
N 20 0 100 0 {}
C {lab_pin.sym} 100 0 0 1 {name=l3 sig_type=std_logic lab=CLK_B}
N 320 0 460 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -50 0 0 {name=Mpass_n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 50 0 0 {name=Mpass_p
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 460 -20 460 20 {}
N 460 -80 460 -110 {}
N 460 -110 600 -110 {}
N 600 -110 600 110 {}
N 600 110 460 110 {}
N 460 110 460 80 {}
N 460 -50 540 -50 {}
C {lab_pin.sym} 540 -50 0 1 {name=l4 sig_type=std_logic lab=VSSA}
N 460 50 540 50 {}
C {lab_pin.sym} 540 50 0 1 {name=l5 sig_type=std_logic lab=VDDA}
N 420 -50 380 -50 {}
C {lab_pin.sym} 380 -50 0 0 {name=l6 sig_type=std_logic lab=CLK}
N 420 50 380 50 {}
C {lab_pin.sym} 380 50 0 0 {name=l7 sig_type=std_logic lab=CLK_B}
T {open while CLK high} 420 -170 0 0 0.2 0.2 {}
T {open while CLK high} 420 135 0 0 0.2 0.2 {}
N 600 0 840 0 {}
C {lab_wire.sym} 700 0 0 0 {name=l8 sig_type=std_logic lab=master}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 880 -100 0 0 {name=Minv_p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 900 -100 900 -130 {}
N 900 -130 900 -300 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 100 0 0 {name=Minv_n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 900 -70 900 70 {}
N 860 -100 840 -100 {}
N 840 -100 840 100 {}
N 840 100 860 100 {}
T {minimum inverter} 1020 -115 0 0 0.2 0.2 {}
T {minimum inverter} 1020 85 0 0 0.2 0.2 {}
N 900 100 900 130 {}
N 900 130 900 300 {}
N 900 0 1280 0 {}
C {lab_wire.sym} 1000 0 0 0 {name=l9 sig_type=std_logic lab=master_b}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1320 -100 0 0 {name=Mbuf_p
W=0.84
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 1340 -100 1340 -130 {}
N 1340 -130 1340 -300 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 100 0 0 {name=Mbuf_n
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1340 -70 1340 70 {}
N 1300 -100 1280 -100 {}
N 1280 -100 1280 100 {}
N 1280 100 1300 100 {}
T {L=0.25: the slave node that rises
turns its switch on, so it must not
lag the falling one (GP/GN cross at
1.1 V at ss -40 C with L=0.5, drawn)} 1460 -115 0 0 0.2 0.2 {}
T {L=0.5 delays the slave input: hold
margin} 1460 85 0 0 0.2 0.2 {}
N 1340 100 1340 130 {}
N 1340 130 1340 300 {}
N 1340 0 1780 0 {}
C {lab_wire.sym} 1450 0 0 0 {name=l10 sig_type=std_logic lab=master_q}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -50 0 0 {name=Mslave_n
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1760 50 0 0 {name=Mslave_p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 1780 -20 1780 20 {}
N 1780 -80 1780 -110 {}
N 1780 -110 1920 -110 {}
N 1920 -110 1920 110 {}
N 1920 110 1780 110 {}
N 1780 110 1780 80 {}
N 1780 -50 1860 -50 {}
C {lab_pin.sym} 1860 -50 0 1 {name=l11 sig_type=std_logic lab=VSSA}
N 1780 50 1860 50 {}
C {lab_pin.sym} 1860 50 0 1 {name=l12 sig_type=std_logic lab=VDDA}
N 1740 -50 1700 -50 {}
C {lab_pin.sym} 1700 -50 0 0 {name=l13 sig_type=std_logic lab=CLK_B}
N 1740 50 1700 50 {}
C {lab_pin.sym} 1700 50 0 0 {name=l14 sig_type=std_logic lab=CLK}
T {open while CLK low, overpowers the
keeper} 1740 -170 0 0 0.2 0.2 {}
T {open while CLK low, overpowers the
keeper} 1740 135 0 0 0.2 0.2 {}
N 1920 0 2160 0 {}
C {lab_wire.sym} 2020 0 0 0 {name=l15 sig_type=std_logic lab=slave}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 -100 0 0 {name=Miso_p_p
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 2220 -100 2220 -130 {}
N 2220 -130 2220 -300 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=Miso_p_n
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2220 -70 2220 70 {}
N 2180 -100 2160 -100 {}
N 2160 -100 2160 100 {}
N 2160 100 2180 100 {}
T {weak pull-up: drv rises slowly, so
Mdown turns the falling gate late
and the gates still cross high} 2340 -115 0 0 0.2 0.2 {}
T {slave to drv_p: the clock charge
that the slave pass gates leave on
slave (75 mV) no longer reaches
the output stage and the on-gates;
strong pull-down: drv falls fast
and turns Mup on early} 2340 85 0 0 0.2 0.2 {}
N 2220 100 2220 130 {}
N 2220 130 2220 300 {}
N 2220 0 2600 0 {}
C {lab_wire.sym} 2350 0 0 0 {name=l16 sig_type=std_logic lab=drv_p}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2640 -100 0 0 {name=Mup_p
W=3.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 2660 -100 2660 -130 {}
N 2660 -130 2660 -300 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 100 0 0 {name=Mdown_p
W=1.0
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 2660 -70 2660 70 {}
N 2620 -100 2600 -100 {}
N 2600 -100 2600 100 {}
N 2600 100 2620 100 {}
T {3.5x the pull-down, W 3.5 since hvt:
the rising gate leads, so the gates
cross high into 10 um switches} 2780 -115 0 0 0.2 0.2 {}
T {L=0.35 for a lower threshold: 0.34
V overdrive at ss cold} 2780 85 0 0 0.2 0.2 {}
N 2660 130 2660 180 {}
N 2660 100 2770 100 {}
N 2770 100 2770 300 {}
C {lab_pin.sym} 2660 180 0 1 {name=l17 sig_type=std_logic lab=VSWL}
N 2660 0 3000 0 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 800 0 0 {name=Mkeep_p
W=0.55
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 20 800 20 770 {}
N 20 770 20 600 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=Mkeep_n
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 830 20 970 {}
N -20 800 -40 800 {}
N -40 800 -40 1000 {}
N -40 1000 -20 1000 {}
T {weak keeper, long L; W 0.55: the kit's hvt
W 0.42 L 0.5 bin leaks 18 nA off at ss -40 C} 140 785 0 0 0.2 0.2 {}
T {weak keeper, long L} 140 985 0 0 0.2 0.2 {}
N 20 1000 20 1030 {}
N 20 1030 20 1200 {}
C {lab_pin.sym} -100 900 0 0 {name=l19 sig_type=std_logic lab=slave}
N -100 900 -40 900 {}
N 20 900 100 900 {}
C {lab_pin.sym} 100 900 0 1 {name=l20 sig_type=std_logic lab=slave_b}
C {lab_pin.sym} 320 900 0 0 {name=l21 sig_type=std_logic lab=master_q}
N 320 900 460 900 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 850 0 0 {name=Mhold_n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 950 0 0 {name=Mhold_p
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 460 880 460 920 {}
N 460 820 460 790 {}
N 460 790 600 790 {}
N 600 790 600 1010 {}
N 600 1010 460 1010 {}
N 460 1010 460 980 {}
N 460 850 540 850 {}
C {lab_pin.sym} 540 850 0 1 {name=l22 sig_type=std_logic lab=VSSA}
N 460 950 540 950 {}
C {lab_pin.sym} 540 950 0 1 {name=l23 sig_type=std_logic lab=VDDA}
N 420 850 380 850 {}
C {lab_pin.sym} 380 850 0 0 {name=l24 sig_type=std_logic lab=CLK_B}
N 420 950 380 950 {}
C {lab_pin.sym} 380 950 0 0 {name=l25 sig_type=std_logic lab=CLK}
T {closes the loop while CLK low} 420 730 0 0 0.2 0.2 {}
T {closes the loop while CLK low} 420 1035 0 0 0.2 0.2 {}
N 600 900 620 900 {}
C {lab_pin.sym} 620 900 0 1 {name=l26 sig_type=std_logic lab=master}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 880 800 0 0 {name=Mkeepb_p
W=0.55
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 900 800 900 770 {}
N 900 770 900 600 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1000 0 0 {name=Mkeepb_n
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 900 830 900 970 {}
N 860 800 840 800 {}
N 840 800 840 1000 {}
N 840 1000 860 1000 {}
T {weak keeper, as Mkeep_p} 1020 785 0 0 0.2 0.2 {}
T {weak keeper, long L} 1020 985 0 0 0.2 0.2 {}
N 900 1000 900 1030 {}
N 900 1030 900 1200 {}
C {lab_pin.sym} 820 900 0 0 {name=l27 sig_type=std_logic lab=slave_b}
N 820 900 840 900 {}
N 900 900 980 900 {}
C {lab_pin.sym} 980 900 0 1 {name=l28 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1200 900 0 0 {name=l29 sig_type=std_logic lab=master_q}
N 1200 900 1280 900 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1320 800 0 0 {name=Mbufb_p
W=0.84
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 1340 800 1340 770 {}
N 1340 770 1340 600 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1000 0 0 {name=Mbufb_n
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1340 830 1340 970 {}
N 1300 800 1280 800 {}
N 1280 800 1280 1000 {}
N 1280 1000 1300 1000 {}
T {as Mbuf_p} 1460 785 0 0 0.2 0.2 {}
T {same delay as Mbuf} 1460 985 0 0 0.2 0.2 {}
N 1340 1000 1340 1030 {}
N 1340 1030 1340 1200 {}
N 1340 900 1780 900 {}
C {lab_wire.sym} 1450 900 0 0 {name=l30 sig_type=std_logic lab=master_qb}
C {sky130_fd_pr/nfet_01v8.sym} 1760 850 0 0 {name=Mslaveb_n
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1760 950 0 0 {name=Mslaveb_p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 1780 880 1780 920 {}
N 1780 820 1780 790 {}
N 1780 790 1920 790 {}
N 1920 790 1920 1010 {}
N 1920 1010 1780 1010 {}
N 1780 1010 1780 980 {}
N 1780 850 1860 850 {}
C {lab_pin.sym} 1860 850 0 1 {name=l31 sig_type=std_logic lab=VSSA}
N 1780 950 1860 950 {}
C {lab_pin.sym} 1860 950 0 1 {name=l32 sig_type=std_logic lab=VDDA}
N 1740 850 1700 850 {}
C {lab_pin.sym} 1700 850 0 0 {name=l33 sig_type=std_logic lab=CLK_B}
N 1740 950 1700 950 {}
C {lab_pin.sym} 1700 950 0 0 {name=l34 sig_type=std_logic lab=CLK}
T {twin of Mslave: both sides move together} 1740 730 0 0 0.2 0.2 {}
T {twin of Mslave: both sides move together} 1740 1035 0 0 0.2 0.2 {}
N 1920 900 2160 900 {}
C {lab_wire.sym} 2020 900 0 0 {name=l35 sig_type=std_logic lab=slave_b}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 800 0 0 {name=Miso_n_p
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 2220 800 2220 770 {}
N 2220 770 2220 600 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1000 0 0 {name=Miso_n_n
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2220 830 2220 970 {}
N 2180 800 2160 800 {}
N 2160 800 2160 1000 {}
N 2160 1000 2180 1000 {}
T {weak pull-up, as above} 2340 785 0 0 0.2 0.2 {}
T {slave_b to drv_n, twin of the one
above} 2340 985 0 0 0.2 0.2 {}
N 2220 1000 2220 1030 {}
N 2220 1030 2220 1200 {}
N 2220 900 2600 900 {}
C {lab_wire.sym} 2350 900 0 0 {name=l36 sig_type=std_logic lab=drv_n}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2640 800 0 0 {name=Mup_n
W=3.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 2660 800 2660 770 {}
N 2660 770 2660 600 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 1000 0 0 {name=Mdown_n
W=1.0
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 2660 830 2660 970 {}
N 2620 800 2600 800 {}
N 2600 800 2600 1000 {}
N 2600 1000 2620 1000 {}
T {as Mup_p} 2780 785 0 0 0.2 0.2 {}
T {L=0.35 for a lower threshold: 0.34
V overdrive at ss cold} 2780 985 0 0 0.2 0.2 {}
N 2660 1030 2660 1080 {}
N 2660 1000 2770 1000 {}
N 2770 1000 2770 1200 {}
N 2660 1080 2600 1080 {}
N 2660 900 3000 900 {}
