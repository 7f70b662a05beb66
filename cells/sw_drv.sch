v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK PHASE} -40 -160 0 0 0.4 0.4 {}
N 100 -30 100 -50 {lab=CLK_B}
C {lab_pin.sym} 100 -50 0 1 {name=l1 sig_type=std_logic lab=CLK_B}
N 100 30 100 50 {lab=VSSA}
C {lab_pin.sym} 100 50 0 1 {name=l2 sig_type=std_logic lab=VSSA}
N 60 0 40 0 {lab=CLK}
C {lab_pin.sym} 40 0 0 0 {name=l3 sig_type=std_logic lab=CLK}
N 100 0 130 0 {lab=VSSA}
C {lab_pin.sym} 130 0 0 1 {name=l4 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 80 0 0 0 {name=Mclk_n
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
T {local inverter, minimum size} 160 10 0 0 0.2 0.2 {}
N 100 130 100 110 {lab=VDDA}
C {lab_pin.sym} 100 110 0 1 {name=l5 sig_type=std_logic lab=VDDA}
N 100 190 100 210 {lab=CLK_B}
C {lab_pin.sym} 100 210 0 1 {name=l6 sig_type=std_logic lab=CLK_B}
N 60 160 40 160 {lab=CLK}
C {lab_pin.sym} 40 160 0 0 {name=l7 sig_type=std_logic lab=CLK}
N 100 160 130 160 {lab=VDDA}
C {lab_pin.sym} 130 160 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 80 160 0 0 {name=Mclk_p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {2x n for equal edges} 160 170 0 0 0.2 0.2 {}
T {MASTER LATCH} 380 -160 0 0 0.4 0.4 {}
N 520 -30 520 -50 {lab=master}
C {lab_pin.sym} 520 -50 0 1 {name=l9 sig_type=std_logic lab=master}
N 520 30 520 50 {lab=D}
C {lab_pin.sym} 520 50 0 1 {name=l10 sig_type=std_logic lab=D}
N 480 0 460 0 {lab=CLK}
C {lab_pin.sym} 460 0 0 0 {name=l11 sig_type=std_logic lab=CLK}
N 520 0 550 0 {lab=VSSA}
C {lab_pin.sym} 550 0 0 1 {name=l12 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=Mpass_n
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
T {open while CLK high} 580 10 0 0 0.2 0.2 {}
N 520 130 520 110 {lab=D}
C {lab_pin.sym} 520 110 0 1 {name=l13 sig_type=std_logic lab=D}
N 520 190 520 210 {lab=master}
C {lab_pin.sym} 520 210 0 1 {name=l14 sig_type=std_logic lab=master}
N 480 160 460 160 {lab=CLK_B}
C {lab_pin.sym} 460 160 0 0 {name=l15 sig_type=std_logic lab=CLK_B}
N 520 160 550 160 {lab=VDDA}
C {lab_pin.sym} 550 160 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 500 160 0 0 {name=Mpass_p
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {open while CLK high} 580 170 0 0 0.2 0.2 {}
N 520 290 520 270 {lab=master_b}
C {lab_pin.sym} 520 270 0 1 {name=l17 sig_type=std_logic lab=master_b}
N 520 350 520 370 {lab=VSSA}
C {lab_pin.sym} 520 370 0 1 {name=l18 sig_type=std_logic lab=VSSA}
N 480 320 460 320 {lab=master}
C {lab_pin.sym} 460 320 0 0 {name=l19 sig_type=std_logic lab=master}
N 520 320 550 320 {lab=VSSA}
C {lab_pin.sym} 550 320 0 1 {name=l20 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 500 320 0 0 {name=Minv_n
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
T {minimum inverter} 580 330 0 0 0.2 0.2 {}
N 520 450 520 430 {lab=VDDA}
C {lab_pin.sym} 520 430 0 1 {name=l21 sig_type=std_logic lab=VDDA}
N 520 510 520 530 {lab=master_b}
C {lab_pin.sym} 520 530 0 1 {name=l22 sig_type=std_logic lab=master_b}
N 480 480 460 480 {lab=master}
C {lab_pin.sym} 460 480 0 0 {name=l23 sig_type=std_logic lab=master}
N 520 480 550 480 {lab=VDDA}
C {lab_pin.sym} 550 480 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 500 480 0 0 {name=Minv_p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {minimum inverter} 580 490 0 0 0.2 0.2 {}
N 520 610 520 590 {lab=master}
C {lab_pin.sym} 520 590 0 1 {name=l25 sig_type=std_logic lab=master}
N 520 670 520 690 {lab=master_q}
C {lab_pin.sym} 520 690 0 1 {name=l26 sig_type=std_logic lab=master_q}
N 480 640 460 640 {lab=CLK_B}
C {lab_pin.sym} 460 640 0 0 {name=l27 sig_type=std_logic lab=CLK_B}
N 520 640 550 640 {lab=VSSA}
C {lab_pin.sym} 550 640 0 1 {name=l28 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 500 640 0 0 {name=Mhold_n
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
T {closes the loop while CLK low} 580 650 0 0 0.2 0.2 {}
N 520 770 520 750 {lab=master_q}
C {lab_pin.sym} 520 750 0 1 {name=l29 sig_type=std_logic lab=master_q}
N 520 830 520 850 {lab=master}
C {lab_pin.sym} 520 850 0 1 {name=l30 sig_type=std_logic lab=master}
N 480 800 460 800 {lab=CLK}
C {lab_pin.sym} 460 800 0 0 {name=l31 sig_type=std_logic lab=CLK}
N 520 800 550 800 {lab=VDDA}
C {lab_pin.sym} 550 800 0 1 {name=l32 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=Mhold_p
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {closes the loop while CLK low} 580 810 0 0 0.2 0.2 {}
T {MASTER OUTPUTS} 800 -160 0 0 0.4 0.4 {}
N 940 -30 940 -50 {lab=master_q}
C {lab_pin.sym} 940 -50 0 1 {name=l33 sig_type=std_logic lab=master_q}
N 940 30 940 50 {lab=VSSA}
C {lab_pin.sym} 940 50 0 1 {name=l34 sig_type=std_logic lab=VSSA}
N 900 0 880 0 {lab=master_b}
C {lab_pin.sym} 880 0 0 0 {name=l35 sig_type=std_logic lab=master_b}
N 940 0 970 0 {lab=VSSA}
C {lab_pin.sym} 970 0 0 1 {name=l36 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=Mbuf_n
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
T {L=0.5 delays the slave input: hold margin} 1000 10 0 0 0.2 0.2 {}
N 940 130 940 110 {lab=VDDA}
C {lab_pin.sym} 940 110 0 1 {name=l37 sig_type=std_logic lab=VDDA}
N 940 190 940 210 {lab=master_q}
C {lab_pin.sym} 940 210 0 1 {name=l38 sig_type=std_logic lab=master_q}
N 900 160 880 160 {lab=master_b}
C {lab_pin.sym} 880 160 0 0 {name=l39 sig_type=std_logic lab=master_b}
N 940 160 970 160 {lab=VDDA}
C {lab_pin.sym} 970 160 0 1 {name=l40 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 920 160 0 0 {name=Mbuf_p
W=0.84
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {L=0.5 delays the slave input: hold margin} 1000 170 0 0 0.2 0.2 {}
N 940 290 940 270 {lab=master_qb}
C {lab_pin.sym} 940 270 0 1 {name=l41 sig_type=std_logic lab=master_qb}
N 940 350 940 370 {lab=VSSA}
C {lab_pin.sym} 940 370 0 1 {name=l42 sig_type=std_logic lab=VSSA}
N 900 320 880 320 {lab=master_q}
C {lab_pin.sym} 880 320 0 0 {name=l43 sig_type=std_logic lab=master_q}
N 940 320 970 320 {lab=VSSA}
C {lab_pin.sym} 970 320 0 1 {name=l44 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 920 320 0 0 {name=Mbufb_n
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
T {same delay as Mbuf} 1000 330 0 0 0.2 0.2 {}
N 940 450 940 430 {lab=VDDA}
C {lab_pin.sym} 940 430 0 1 {name=l45 sig_type=std_logic lab=VDDA}
N 940 510 940 530 {lab=master_qb}
C {lab_pin.sym} 940 530 0 1 {name=l46 sig_type=std_logic lab=master_qb}
N 900 480 880 480 {lab=master_q}
C {lab_pin.sym} 880 480 0 0 {name=l47 sig_type=std_logic lab=master_q}
N 940 480 970 480 {lab=VDDA}
C {lab_pin.sym} 970 480 0 1 {name=l48 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 920 480 0 0 {name=Mbufb_p
W=0.84
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {same delay as Mbuf} 1000 490 0 0 0.2 0.2 {}
T {SLAVE LATCH} 1220 -160 0 0 0.4 0.4 {}
N 1360 -30 1360 -50 {lab=slave}
C {lab_pin.sym} 1360 -50 0 1 {name=l49 sig_type=std_logic lab=slave}
N 1360 30 1360 50 {lab=master_q}
C {lab_pin.sym} 1360 50 0 1 {name=l50 sig_type=std_logic lab=master_q}
N 1320 0 1300 0 {lab=CLK_B}
C {lab_pin.sym} 1300 0 0 0 {name=l51 sig_type=std_logic lab=CLK_B}
N 1360 0 1390 0 {lab=VSSA}
C {lab_pin.sym} 1390 0 0 1 {name=l52 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1340 0 0 0 {name=Mslave_n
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
T {open while CLK low, overpowers the keeper} 1420 10 0 0 0.2 0.2 {}
N 1360 130 1360 110 {lab=master_q}
C {lab_pin.sym} 1360 110 0 1 {name=l53 sig_type=std_logic lab=master_q}
N 1360 190 1360 210 {lab=slave}
C {lab_pin.sym} 1360 210 0 1 {name=l54 sig_type=std_logic lab=slave}
N 1320 160 1300 160 {lab=CLK}
C {lab_pin.sym} 1300 160 0 0 {name=l55 sig_type=std_logic lab=CLK}
N 1360 160 1390 160 {lab=VDDA}
C {lab_pin.sym} 1390 160 0 1 {name=l56 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1340 160 0 0 {name=Mslave_p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {open while CLK low, overpowers the keeper} 1420 170 0 0 0.2 0.2 {}
N 1360 290 1360 270 {lab=slave_b}
C {lab_pin.sym} 1360 270 0 1 {name=l57 sig_type=std_logic lab=slave_b}
N 1360 350 1360 370 {lab=master_qb}
C {lab_pin.sym} 1360 370 0 1 {name=l58 sig_type=std_logic lab=master_qb}
N 1320 320 1300 320 {lab=CLK_B}
C {lab_pin.sym} 1300 320 0 0 {name=l59 sig_type=std_logic lab=CLK_B}
N 1360 320 1390 320 {lab=VSSA}
C {lab_pin.sym} 1390 320 0 1 {name=l60 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1340 320 0 0 {name=Mslaveb_n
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
T {twin of Mslave: both sides move together} 1420 330 0 0 0.2 0.2 {}
N 1360 450 1360 430 {lab=master_qb}
C {lab_pin.sym} 1360 430 0 1 {name=l61 sig_type=std_logic lab=master_qb}
N 1360 510 1360 530 {lab=slave_b}
C {lab_pin.sym} 1360 530 0 1 {name=l62 sig_type=std_logic lab=slave_b}
N 1320 480 1300 480 {lab=CLK}
C {lab_pin.sym} 1300 480 0 0 {name=l63 sig_type=std_logic lab=CLK}
N 1360 480 1390 480 {lab=VDDA}
C {lab_pin.sym} 1390 480 0 1 {name=l64 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1340 480 0 0 {name=Mslaveb_p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {twin of Mslave: both sides move together} 1420 490 0 0 0.2 0.2 {}
N 1360 610 1360 590 {lab=slave_b}
C {lab_pin.sym} 1360 590 0 1 {name=l65 sig_type=std_logic lab=slave_b}
N 1360 670 1360 690 {lab=VSSA}
C {lab_pin.sym} 1360 690 0 1 {name=l66 sig_type=std_logic lab=VSSA}
N 1320 640 1300 640 {lab=slave}
C {lab_pin.sym} 1300 640 0 0 {name=l67 sig_type=std_logic lab=slave}
N 1360 640 1390 640 {lab=VSSA}
C {lab_pin.sym} 1390 640 0 1 {name=l68 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1340 640 0 0 {name=Mkeep_n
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
T {weak keeper, long L} 1420 650 0 0 0.2 0.2 {}
N 1360 770 1360 750 {lab=VDDA}
C {lab_pin.sym} 1360 750 0 1 {name=l69 sig_type=std_logic lab=VDDA}
N 1360 830 1360 850 {lab=slave_b}
C {lab_pin.sym} 1360 850 0 1 {name=l70 sig_type=std_logic lab=slave_b}
N 1320 800 1300 800 {lab=slave}
C {lab_pin.sym} 1300 800 0 0 {name=l71 sig_type=std_logic lab=slave}
N 1360 800 1390 800 {lab=VDDA}
C {lab_pin.sym} 1390 800 0 1 {name=l72 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1340 800 0 0 {name=Mkeep_p
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {weak keeper, long L} 1420 810 0 0 0.2 0.2 {}
N 1360 930 1360 910 {lab=slave}
C {lab_pin.sym} 1360 910 0 1 {name=l73 sig_type=std_logic lab=slave}
N 1360 990 1360 1010 {lab=VSSA}
C {lab_pin.sym} 1360 1010 0 1 {name=l74 sig_type=std_logic lab=VSSA}
N 1320 960 1300 960 {lab=slave_b}
C {lab_pin.sym} 1300 960 0 0 {name=l75 sig_type=std_logic lab=slave_b}
N 1360 960 1390 960 {lab=VSSA}
C {lab_pin.sym} 1390 960 0 1 {name=l76 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1340 960 0 0 {name=Mkeepb_n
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
T {weak keeper, long L} 1420 970 0 0 0.2 0.2 {}
N 1360 1090 1360 1070 {lab=VDDA}
C {lab_pin.sym} 1360 1070 0 1 {name=l77 sig_type=std_logic lab=VDDA}
N 1360 1150 1360 1170 {lab=slave}
C {lab_pin.sym} 1360 1170 0 1 {name=l78 sig_type=std_logic lab=slave}
N 1320 1120 1300 1120 {lab=slave_b}
C {lab_pin.sym} 1300 1120 0 0 {name=l79 sig_type=std_logic lab=slave_b}
N 1360 1120 1390 1120 {lab=VDDA}
C {lab_pin.sym} 1390 1120 0 1 {name=l80 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1340 1120 0 0 {name=Mkeepb_p
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {weak keeper, long L} 1420 1130 0 0 0.2 0.2 {}
T {ISOLATION INVERTERS} 1220 1260 0 0 0.4 0.4 {}
N 1360 1370 1360 1350 {lab=drv_p}
C {lab_pin.sym} 1360 1350 0 1 {name=l120 sig_type=std_logic lab=drv_p}
N 1360 1430 1360 1450 {lab=VSSA}
C {lab_pin.sym} 1360 1450 0 1 {name=l121 sig_type=std_logic lab=VSSA}
N 1320 1400 1300 1400 {lab=slave}
C {lab_pin.sym} 1300 1400 0 0 {name=l122 sig_type=std_logic lab=slave}
N 1360 1400 1390 1400 {lab=VSSA}
C {lab_pin.sym} 1390 1400 0 1 {name=l123 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1400 0 0 {name=Miso_p_n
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
T {slave to drv_p: the clock charge that the slave pass gates leave
on slave (75 mV) no longer reaches the output stage and the on-gates;
strong pull-down: drv falls fast and turns Mup on early} 1420 1410 0 0 0.2 0.2 {}
N 1360 1530 1360 1510 {lab=VDDA}
C {lab_pin.sym} 1360 1510 0 1 {name=l124 sig_type=std_logic lab=VDDA}
N 1360 1590 1360 1610 {lab=drv_p}
C {lab_pin.sym} 1360 1610 0 1 {name=l125 sig_type=std_logic lab=drv_p}
N 1320 1560 1300 1560 {lab=slave}
C {lab_pin.sym} 1300 1560 0 0 {name=l126 sig_type=std_logic lab=slave}
N 1360 1560 1390 1560 {lab=VDDA}
C {lab_pin.sym} 1390 1560 0 1 {name=l127 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1340 1560 0 0 {name=Miso_p_p
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {weak pull-up: drv rises slowly, so Mdown turns the
falling gate late and the gates still cross high} 1420 1570 0 0 0.2 0.2 {}
N 1360 1690 1360 1670 {lab=drv_n}
C {lab_pin.sym} 1360 1670 0 1 {name=l128 sig_type=std_logic lab=drv_n}
N 1360 1750 1360 1770 {lab=VSSA}
C {lab_pin.sym} 1360 1770 0 1 {name=l129 sig_type=std_logic lab=VSSA}
N 1320 1720 1300 1720 {lab=slave_b}
C {lab_pin.sym} 1300 1720 0 0 {name=l130 sig_type=std_logic lab=slave_b}
N 1360 1720 1390 1720 {lab=VSSA}
C {lab_pin.sym} 1390 1720 0 1 {name=l131 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1720 0 0 {name=Miso_n_n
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
T {slave_b to drv_n, twin of the one above} 1420 1730 0 0 0.2 0.2 {}
N 1360 1850 1360 1830 {lab=VDDA}
C {lab_pin.sym} 1360 1830 0 1 {name=l132 sig_type=std_logic lab=VDDA}
N 1360 1910 1360 1930 {lab=drv_n}
C {lab_pin.sym} 1360 1930 0 1 {name=l133 sig_type=std_logic lab=drv_n}
N 1320 1880 1300 1880 {lab=slave_b}
C {lab_pin.sym} 1300 1880 0 0 {name=l134 sig_type=std_logic lab=slave_b}
N 1360 1880 1390 1880 {lab=VDDA}
C {lab_pin.sym} 1390 1880 0 1 {name=l135 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1340 1880 0 0 {name=Miso_n_p
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {weak pull-up, as above} 1420 1890 0 0 0.2 0.2 {}
T {LOW-SWING OUTPUT STAGE} 1640 -160 0 0 0.4 0.4 {}
N 1780 -30 1780 -50 {lab=VDDA}
C {lab_pin.sym} 1780 -50 0 1 {name=l81 sig_type=std_logic lab=VDDA}
N 1780 30 1780 50 {lab=gate_p}
C {lab_pin.sym} 1780 50 0 1 {name=l82 sig_type=std_logic lab=gate_p}
N 1740 0 1720 0 {lab=drv_p}
C {lab_pin.sym} 1720 0 0 0 {name=l83 sig_type=std_logic lab=drv_p}
N 1780 0 1810 0 {lab=VDDA}
C {lab_pin.sym} 1810 0 0 1 {name=l84 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1760 0 0 0 {name=Mup_p
W=2.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {2.5x the pull-down: gates cross high into 10 um switches} 1840 10 0 0 0.2 0.2 {}
N 1780 130 1780 110 {lab=gate_p}
C {lab_pin.sym} 1780 110 0 1 {name=l85 sig_type=std_logic lab=gate_p}
N 1780 190 1780 210 {lab=VSWL}
C {lab_pin.sym} 1780 210 0 1 {name=l86 sig_type=std_logic lab=VSWL}
N 1740 160 1720 160 {lab=drv_p}
C {lab_pin.sym} 1720 160 0 0 {name=l87 sig_type=std_logic lab=drv_p}
N 1780 160 1810 160 {lab=VSSA}
C {lab_pin.sym} 1810 160 0 1 {name=l88 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 160 0 0 {name=Mdown_p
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
T {L=0.35 for a lower threshold: 0.34 V overdrive at ss cold} 1840 170 0 0 0.2 0.2 {}
N 1780 290 1780 270 {lab=VDDA}
C {lab_pin.sym} 1780 270 0 1 {name=l89 sig_type=std_logic lab=VDDA}
N 1780 350 1780 370 {lab=gate_n}
C {lab_pin.sym} 1780 370 0 1 {name=l90 sig_type=std_logic lab=gate_n}
N 1740 320 1720 320 {lab=drv_n}
C {lab_pin.sym} 1720 320 0 0 {name=l91 sig_type=std_logic lab=drv_n}
N 1780 320 1810 320 {lab=VDDA}
C {lab_pin.sym} 1810 320 0 1 {name=l92 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1760 320 0 0 {name=Mup_n
W=2.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {2.5x the pull-down: gates cross high into 10 um switches} 1840 330 0 0 0.2 0.2 {}
N 1780 450 1780 430 {lab=gate_n}
C {lab_pin.sym} 1780 430 0 1 {name=l93 sig_type=std_logic lab=gate_n}
N 1780 510 1780 530 {lab=VSWL}
C {lab_pin.sym} 1780 530 0 1 {name=l94 sig_type=std_logic lab=VSWL}
N 1740 480 1720 480 {lab=drv_n}
C {lab_pin.sym} 1720 480 0 0 {name=l95 sig_type=std_logic lab=drv_n}
N 1780 480 1810 480 {lab=VSSA}
C {lab_pin.sym} 1810 480 0 1 {name=l96 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 480 0 0 {name=Mdown_n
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
T {L=0.35 for a lower threshold: 0.34 V overdrive at ss cold} 1840 490 0 0 0.2 0.2 {}
T {SWITCH PAIR} 2060 -160 0 0 0.4 0.4 {}
N 2200 -30 2200 -50 {lab=C}
C {lab_pin.sym} 2200 -50 0 1 {name=l97 sig_type=std_logic lab=C}
N 2200 30 2200 50 {lab=OUTP}
C {lab_pin.sym} 2200 50 0 1 {name=l98 sig_type=std_logic lab=OUTP}
N 2160 0 2140 0 {lab=gate_p}
C {lab_pin.sym} 2140 0 0 0 {name=l99 sig_type=std_logic lab=gate_p}
N 2200 0 2230 0 {lab=VSSA}
C {lab_pin.sym} 2230 0 0 1 {name=l100 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 0 0 0 {name=Msteer_p
W=wsw
L=0.15
nf=nfsw
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {W scales with the cell current: V_GS - V_th <= 0.13 V at 1.52 V;
C on the inner fingers, half the junction of one finger} 2260 10 0 0 0.2 0.2 {}
N 2200 130 2200 110 {lab=C}
C {lab_pin.sym} 2200 110 0 1 {name=l101 sig_type=std_logic lab=C}
N 2200 190 2200 210 {lab=OUTN}
C {lab_pin.sym} 2200 210 0 1 {name=l102 sig_type=std_logic lab=OUTN}
N 2160 160 2140 160 {lab=gate_n}
C {lab_pin.sym} 2140 160 0 0 {name=l103 sig_type=std_logic lab=gate_n}
N 2200 160 2230 160 {lab=VSSA}
C {lab_pin.sym} 2230 160 0 1 {name=l104 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 160 0 0 {name=Msteer_n
W=wsw
L=0.15
nf=nfsw
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {W scales with the cell current: V_GS - V_th <= 0.13 V at 1.52 V;
C on the inner fingers, half the junction of one finger} 2260 170 0 0 0.2 0.2 {}
C {iopin.sym} -200 1500 0 0 {name=p1 lab=VDDA sim_pinnumber=1}
C {iopin.sym} -200 1540 0 0 {name=p2 lab=VSSA sim_pinnumber=2}
C {iopin.sym} -200 1580 0 0 {name=p3 lab=VSWL sim_pinnumber=3}
C {ipin.sym} -200 1620 0 0 {name=p4 lab=CLK sim_pinnumber=4}
C {ipin.sym} -200 1660 0 0 {name=p5 lab=D sim_pinnumber=5}
C {iopin.sym} -200 1700 0 0 {name=p6 lab=C sim_pinnumber=6}
C {iopin.sym} -200 1740 0 0 {name=p7 lab=OUTP sim_pinnumber=7}
C {iopin.sym} -200 1780 0 0 {name=p8 lab=OUTN sim_pinnumber=8}
C {code_shown.sym} 0 1500 0 0 {name=SIZE only_toplevel=false value=".param wsw=10 nfsw=4"}
T {Switch width in um and fingers, set per cell by the bank} 0 1560 0 0 0.25 0.25 {}
