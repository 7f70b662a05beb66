* idac8 function: twelve codes that move every switch cell both ways

.include $ROOT/spice/idac8.spice
.include $ROOT/benches/frontend.inc

Vsup vsup 0 {vdd}

* CODES
* 00 FF 00 0F F0 55 AA 7F 80 33 CC FF, one per clock, changing at falling edges from 250 ns
Vd7 d7_src 0 pwl(0n 0 350n 0 350.5n {vdd} 450n {vdd} 450.5n 0 650n 0 650.5n {vdd} 750n {vdd} 750.5n 0 850n 0 850.5n {vdd} 950n {vdd} 950.5n 0 1050n 0 1050.5n {vdd} 1150n {vdd} 1150.5n 0 1250n 0 1250.5n {vdd})
Vd6 d6_src 0 pwl(0n 0 350n 0 350.5n {vdd} 450n {vdd} 450.5n 0 650n 0 650.5n {vdd} 850n {vdd} 850.5n 0 950n 0 950.5n {vdd} 1050n {vdd} 1050.5n 0 1250n 0 1250.5n {vdd})
Vd5 d5_src 0 pwl(0n 0 350n 0 350.5n {vdd} 450n {vdd} 450.5n 0 650n 0 650.5n {vdd} 750n {vdd} 750.5n 0 850n 0 850.5n {vdd} 1050n {vdd} 1050.5n 0 1150n 0 1150.5n {vdd} 1250n {vdd} 1250.5n 0 1350n 0 1350.5n {vdd})
Vd4 d4_src 0 pwl(0n 0 350n 0 350.5n {vdd} 450n {vdd} 450.5n 0 650n 0 650.5n {vdd} 850n {vdd} 850.5n 0 950n 0 950.5n {vdd} 1050n {vdd} 1050.5n 0 1150n 0 1150.5n {vdd} 1250n {vdd} 1250.5n 0 1350n 0 1350.5n {vdd})
Vd3 d3_src 0 pwl(0n 0 350n 0 350.5n {vdd} 450n {vdd} 450.5n 0 550n 0 550.5n {vdd} 650n {vdd} 650.5n 0 850n 0 850.5n {vdd} 1050n {vdd} 1050.5n 0 1250n 0 1250.5n {vdd})
Vd2 d2_src 0 pwl(0n 0 350n 0 350.5n {vdd} 450n {vdd} 450.5n 0 550n 0 550.5n {vdd} 650n {vdd} 650.5n 0 750n 0 750.5n {vdd} 850n {vdd} 850.5n 0 950n 0 950.5n {vdd} 1050n {vdd} 1050.5n 0 1250n 0 1250.5n {vdd})
Vd1 d1_src 0 pwl(0n 0 350n 0 350.5n {vdd} 450n {vdd} 450.5n 0 550n 0 550.5n {vdd} 650n {vdd} 650.5n 0 850n 0 850.5n {vdd} 1050n {vdd} 1050.5n 0 1150n 0 1150.5n {vdd} 1250n {vdd} 1250.5n 0 1350n 0 1350.5n {vdd})
Vd0 d0_src 0 pwl(0n 0 350n 0 350.5n {vdd} 450n {vdd} 450.5n 0 550n 0 550.5n {vdd} 650n {vdd} 650.5n 0 750n 0 750.5n {vdd} 850n {vdd} 850.5n 0 950n 0 950.5n {vdd} 1050n {vdd} 1050.5n 0 1150n 0 1150.5n {vdd} 1250n {vdd} 1250.5n 0 1350n 0 1350.5n {vdd})

* STACK PROBES
* Copies of a unit and a cascode at the bit-0 cell's terminal voltages, read for their thresholds
Eunit probe_unit_drain 0 xdut.xarray.unit_drain0 0 1
Ecell probe_cell 0 xdut.xarray.c0 0 1
Xprobe_unit probe_unit_drain xdut.vbn 0 0 sky130_fd_pr__nfet_01v8 L=10 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0
Xprobe_casc probe_cell xdut.vbc probe_unit_drain 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* BIAS PROBES
* Copies of the bias devices that sit in buses (REPLICA, VOV_DIODE, FOLLOWER), at their terminal voltages
Erep_d probe_rep_d 0 xdut.xbias.replica_drain 0 1
Erep_g probe_rep_g 0 xdut.ibn 0 1
Xprobe_replica probe_rep_d probe_rep_g 0 0 sky130_fd_pr__nfet_01v8 L=10 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0
Evov_d probe_vov_d 0 xdut.xbias.vov_foot 0 1
Xprobe_vov_diode probe_vov_d probe_vov_d 0 0 sky130_fd_pr__nfet_01v8 L=10 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0
Efol_d probe_fol_d 0 vdda 0 1
Efol_g probe_fol_g 0 xdut.xbias.vov_top 0 1
Efol_s probe_fol_s 0 xdut.xbias.vbc_src 0 1
Xprobe_follower probe_fol_d probe_fol_g probe_fol_s 0 sky130_fd_pr__nfet_01v8 L=10 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0
* SWITCH PROBE
* A copy of a 16-unit cell's on switch at cell 18's terminal voltages, read for V_GS - V_th at code FF
Esw_d probe_sw_d 0 ioutp 0 1
Esw_g probe_sw_g 0 xdut.gp18 0 1
Esw_s probe_sw_s 0 xdut.xarray.c18 0 1
Xprobe_switch probe_sw_d probe_sw_g probe_sw_s 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=7.16 ps=10.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
.save @m.xprobe_switch.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xprobe_switch.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xdut.xbias.xreplica_casc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xreplica_casc.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xnic_in.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xnic_in.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xnic_out.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xnic_out.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xpic_in.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xpic_in.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbias.xpic_vbc.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xpic_vbc.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbias.xpic_vov.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xpic_vov.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbias.xnic_sink.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xnic_sink.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xvbc_replica.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xvbc_replica.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xnis_in.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xnis_in.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xnis_shift.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xnis_shift.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xswl_replica.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbias.xswl_replica.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xbias.xnis_sink.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xnis_sink.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_replica.msky130_fd_pr__nfet_01v8[vds] @m.xprobe_replica.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_vov_diode.msky130_fd_pr__nfet_01v8[vds] @m.xprobe_vov_diode.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_follower.msky130_fd_pr__nfet_01v8[vds] @m.xprobe_follower.msky130_fd_pr__nfet_01v8[vdsat]

.save i(vrp) i(vrn) v(clk)
.save v(xdut.vbn) v(xdut.vbc) v(xdut.vswl)
.save @m.xprobe_unit.msky130_fd_pr__nfet_01v8[vth] @m.xprobe_casc.msky130_fd_pr__nfet_01v8[vth]
.save v(xdut.xarray.c18) v(xdut.xarray.c17) v(xdut.xarray.c16) v(xdut.xarray.c15) v(xdut.xarray.c14) v(xdut.xarray.c13) v(xdut.xarray.c12) v(xdut.xarray.c11) v(xdut.xarray.c10) v(xdut.xarray.c9) v(xdut.xarray.c8) v(xdut.xarray.c7) v(xdut.xarray.c6) v(xdut.xarray.c5) v(xdut.xarray.c4) v(xdut.xarray.c3) v(xdut.xarray.c2) v(xdut.xarray.c1) v(xdut.xarray.c0)
.save v(xdut.xarray.unit_drain18) v(xdut.xarray.unit_drain17) v(xdut.xarray.unit_drain16) v(xdut.xarray.unit_drain15) v(xdut.xarray.unit_drain14) v(xdut.xarray.unit_drain13) v(xdut.xarray.unit_drain12) v(xdut.xarray.unit_drain11) v(xdut.xarray.unit_drain10) v(xdut.xarray.unit_drain9) v(xdut.xarray.unit_drain8) v(xdut.xarray.unit_drain7) v(xdut.xarray.unit_drain6) v(xdut.xarray.unit_drain5) v(xdut.xarray.unit_drain4) v(xdut.xarray.unit_drain3) v(xdut.xarray.unit_drain2) v(xdut.xarray.unit_drain1) v(xdut.xarray.unit_drain0)
.save v(xdut.gp18) v(xdut.gp17) v(xdut.gp16) v(xdut.gp15) v(xdut.gp14) v(xdut.gp13) v(xdut.gp12) v(xdut.gp11) v(xdut.gp10) v(xdut.gp9) v(xdut.gp8) v(xdut.gp7) v(xdut.gp6) v(xdut.gp5) v(xdut.gp4) v(xdut.gp3) v(xdut.gp2) v(xdut.gp1) v(xdut.gp0)
.save v(xdut.gn18) v(xdut.gn17) v(xdut.gn16) v(xdut.gn15) v(xdut.gn14) v(xdut.gn13) v(xdut.gn12) v(xdut.gn11) v(xdut.gn10) v(xdut.gn9) v(xdut.gn8) v(xdut.gn7) v(xdut.gn6) v(xdut.gn5) v(xdut.gn4) v(xdut.gn3) v(xdut.gn2) v(xdut.gn1) v(xdut.gn0)
.save v(xdut.xbank.xcell11.clk_b) v(xdut.xbank.xcell11.master_q)
.control
set num_threads=1
tran 1n 1560n
set wr_singlescale
set wr_vecnames
wrdata function.txt i(vrp) i(vrn) v(clk)
let vth_unit = @m.xprobe_unit.msky130_fd_pr__nfet_01v8[vth]
let vth_casc = @m.xprobe_casc.msky130_fd_pr__nfet_01v8[vth]
wrdata function_stack.txt v(xdut.vbn) v(xdut.vbc) vth_unit vth_casc
+ v(xdut.xarray.c18) v(xdut.xarray.c17) v(xdut.xarray.c16) v(xdut.xarray.c15) v(xdut.xarray.c14) v(xdut.xarray.c13) v(xdut.xarray.c12) v(xdut.xarray.c11) v(xdut.xarray.c10) v(xdut.xarray.c9) v(xdut.xarray.c8) v(xdut.xarray.c7) v(xdut.xarray.c6) v(xdut.xarray.c5) v(xdut.xarray.c4) v(xdut.xarray.c3) v(xdut.xarray.c2) v(xdut.xarray.c1) v(xdut.xarray.c0)
+ v(xdut.xarray.unit_drain18) v(xdut.xarray.unit_drain17) v(xdut.xarray.unit_drain16) v(xdut.xarray.unit_drain15) v(xdut.xarray.unit_drain14) v(xdut.xarray.unit_drain13) v(xdut.xarray.unit_drain12) v(xdut.xarray.unit_drain11) v(xdut.xarray.unit_drain10) v(xdut.xarray.unit_drain9) v(xdut.xarray.unit_drain8) v(xdut.xarray.unit_drain7) v(xdut.xarray.unit_drain6) v(xdut.xarray.unit_drain5) v(xdut.xarray.unit_drain4) v(xdut.xarray.unit_drain3) v(xdut.xarray.unit_drain2) v(xdut.xarray.unit_drain1) v(xdut.xarray.unit_drain0)
wrdata function_driver.txt v(clk) v(xdut.vswl) v(xdut.xbank.xcell11.clk_b) v(xdut.xbank.xcell11.master_q)
+ v(xdut.gp18) v(xdut.gp17) v(xdut.gp16) v(xdut.gp15) v(xdut.gp14) v(xdut.gp13) v(xdut.gp12) v(xdut.gp11) v(xdut.gp10) v(xdut.gp9) v(xdut.gp8) v(xdut.gp7) v(xdut.gp6) v(xdut.gp5) v(xdut.gp4) v(xdut.gp3) v(xdut.gp2) v(xdut.gp1) v(xdut.gp0)
+ v(xdut.gn18) v(xdut.gn17) v(xdut.gn16) v(xdut.gn15) v(xdut.gn14) v(xdut.gn13) v(xdut.gn12) v(xdut.gn11) v(xdut.gn10) v(xdut.gn9) v(xdut.gn8) v(xdut.gn7) v(xdut.gn6) v(xdut.gn5) v(xdut.gn4) v(xdut.gn3) v(xdut.gn2) v(xdut.gn1) v(xdut.gn0)
* V_DS - V_dsat of every bias device, |V| for the PMOS
let bias_replica_casc = abs(@m.xdut.xbias.xreplica_casc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xreplica_casc.msky130_fd_pr__nfet_01v8[vdsat])
let bias_nic_in = abs(@m.xdut.xbias.xnic_in.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xnic_in.msky130_fd_pr__nfet_01v8[vdsat])
let bias_nic_out = abs(@m.xdut.xbias.xnic_out.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xnic_out.msky130_fd_pr__nfet_01v8[vdsat])
let bias_pic_in = abs(@m.xdut.xbias.xpic_in.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xpic_in.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let bias_pic_vbc = abs(@m.xdut.xbias.xpic_vbc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xpic_vbc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let bias_pic_vov = abs(@m.xdut.xbias.xpic_vov.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xpic_vov.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let bias_nic_sink = abs(@m.xdut.xbias.xnic_sink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xnic_sink.msky130_fd_pr__nfet_01v8[vdsat])
let bias_vbc_replica = abs(@m.xdut.xbias.xvbc_replica.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xvbc_replica.msky130_fd_pr__nfet_01v8[vdsat])
let bias_nis_in = abs(@m.xdut.xbias.xnis_in.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xnis_in.msky130_fd_pr__nfet_01v8[vdsat])
let bias_nis_shift = abs(@m.xdut.xbias.xnis_shift.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xnis_shift.msky130_fd_pr__nfet_01v8[vdsat])
let bias_swl_replica = abs(@m.xdut.xbias.xswl_replica.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xswl_replica.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let bias_nis_sink = abs(@m.xdut.xbias.xnis_sink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xnis_sink.msky130_fd_pr__nfet_01v8[vdsat])
let bias_replica = abs(@m.xprobe_replica.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_replica.msky130_fd_pr__nfet_01v8[vdsat])
let bias_vov_diode = abs(@m.xprobe_vov_diode.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_vov_diode.msky130_fd_pr__nfet_01v8[vdsat])
let bias_follower = abs(@m.xprobe_follower.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_follower.msky130_fd_pr__nfet_01v8[vdsat])
let switch_vov = @m.xprobe_switch.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xprobe_switch.msky130_fd_pr__nfet_01v8_lvt[vth]
wrdata function_bias.txt switch_vov bias_replica_casc bias_nic_in bias_nic_out bias_pic_in bias_pic_vbc bias_pic_vov bias_nic_sink bias_vbc_replica bias_nis_in bias_nis_shift bias_swl_replica bias_nis_sink bias_replica bias_vov_diode bias_follower
.endc
.end
