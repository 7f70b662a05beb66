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
* Copies of the other bias devices at their terminal voltages: the bias is simulated from its layout,
* whose devices carry the extractor's names, so each is read through a copy outside it
Ereplica_casc_d probe_replica_casc_d 0 xdut.ibn 0 1
Ereplica_casc_g probe_replica_casc_g 0 xdut.vbc 0 1
Ereplica_casc_s probe_replica_casc_s 0 xdut.xbias.replica_drain 0 1
Xprobe_replica_casc probe_replica_casc_d probe_replica_casc_g probe_replica_casc_s 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0.02417 nrs=0.02417 sa=0 sb=0 sd=0
Enic_in_d probe_nic_in_d 0 xdut.ibc 0 1
Enic_in_g probe_nic_in_g 0 xdut.ibc 0 1
Xprobe_nic_in probe_nic_in_d probe_nic_in_g 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
Enic_out_d probe_nic_out_d 0 xdut.xbias.pdiode 0 1
Enic_out_g probe_nic_out_g 0 xdut.ibc 0 1
Xprobe_nic_out probe_nic_out_d probe_nic_out_g 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
Epic_in_d probe_pic_in_d 0 xdut.xbias.pdiode 0 1
Epic_in_g probe_pic_in_g 0 xdut.xbias.pdiode 0 1
Epic_in_s probe_pic_in_s 0 vdda 0 1
Epic_in_b probe_pic_in_b 0 vdda 0 1
Xprobe_pic_in probe_pic_in_d probe_pic_in_g probe_pic_in_s probe_pic_in_b sky130_fd_pr__pfet_01v8_lvt L=8 W=200 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0
Epic_vbc_d probe_pic_vbc_d 0 xdut.vbc 0 1
Epic_vbc_g probe_pic_vbc_g 0 xdut.xbias.pdiode 0 1
Epic_vbc_s probe_pic_vbc_s 0 vdda 0 1
Epic_vbc_b probe_pic_vbc_b 0 vdda 0 1
Xprobe_pic_vbc probe_pic_vbc_d probe_pic_vbc_g probe_pic_vbc_s probe_pic_vbc_b sky130_fd_pr__pfet_01v8_lvt L=8 W=160 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 nrd=0.001812 nrs=0.001812 sa=0 sb=0 sd=0
Epic_vov_d probe_pic_vov_d 0 xdut.xbias.vov_top 0 1
Epic_vov_g probe_pic_vov_g 0 xdut.xbias.pdiode 0 1
Epic_vov_s probe_pic_vov_s 0 vdda 0 1
Epic_vov_b probe_pic_vov_b 0 vdda 0 1
Xprobe_pic_vov probe_pic_vov_d probe_pic_vov_g probe_pic_vov_s probe_pic_vov_b sky130_fd_pr__pfet_01v8_lvt L=8 W=160 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 nrd=0.001812 nrs=0.001812 sa=0 sb=0 sd=0
Enic_sink_d probe_nic_sink_d 0 xdut.xbias.vbc_src 0 1
Enic_sink_g probe_nic_sink_g 0 xdut.ibc 0 1
Xprobe_nic_sink probe_nic_sink_d probe_nic_sink_g 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 nrd=0.06042 nrs=0.06042 sa=0 sb=0 sd=0
Evbc_replica_d probe_vbc_replica_d 0 xdut.vbc 0 1
Evbc_replica_g probe_vbc_replica_g 0 xdut.vbc 0 1
Evbc_replica_s probe_vbc_replica_s 0 xdut.xbias.vbc_src 0 1
Xprobe_vbc_replica probe_vbc_replica_d probe_vbc_replica_g probe_vbc_replica_s 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
Enis_in_d probe_nis_in_d 0 xdut.ibs 0 1
Enis_in_g probe_nis_in_g 0 xdut.ibs 0 1
Xprobe_nis_in probe_nis_in_d probe_nis_in_g 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
Enis_shift_d probe_nis_shift_d 0 xdut.xbias.swl_gate 0 1
Enis_shift_g probe_nis_shift_g 0 xdut.ibs 0 1
Xprobe_nis_shift probe_nis_shift_d probe_nis_shift_g 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
Eswl_replica_d probe_swl_replica_d 0 vdda 0 1
Eswl_replica_g probe_swl_replica_g 0 xdut.xbias.swl_gate 0 1
Eswl_replica_s probe_swl_replica_s 0 xdut.vswl 0 1
Xprobe_swl_replica probe_swl_replica_d probe_swl_replica_g probe_swl_replica_s 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
Enis_sink_d probe_nis_sink_d 0 xdut.vswl 0 1
Enis_sink_g probe_nis_sink_g 0 xdut.ibs 0 1
Xprobe_nis_sink probe_nis_sink_d probe_nis_sink_g 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0
* SWITCH PROBE
* A copy of a 16-unit cell's on switch at cell 18's terminal voltages, read for V_GS - V_th at code FF
Esw_d probe_sw_d 0 ioutp 0 1
Esw_g probe_sw_g 0 xdut.gp18 0 1
Esw_s probe_sw_s 0 xdut.xarray.c18 0 1
Xprobe_switch probe_sw_d probe_sw_g probe_sw_s 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=7.16 ps=10.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
.save @m.xprobe_switch.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xprobe_switch.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xprobe_replica_casc.msky130_fd_pr__nfet_01v8[vds] @m.xprobe_replica_casc.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_nic_in.msky130_fd_pr__nfet_01v8[vds] @m.xprobe_nic_in.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_nic_out.msky130_fd_pr__nfet_01v8[vds] @m.xprobe_nic_out.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_pic_in.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xprobe_pic_in.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xprobe_pic_vbc.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xprobe_pic_vbc.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xprobe_pic_vov.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xprobe_pic_vov.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xprobe_nic_sink.msky130_fd_pr__nfet_01v8[vds] @m.xprobe_nic_sink.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_vbc_replica.msky130_fd_pr__nfet_01v8[vds] @m.xprobe_vbc_replica.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_nis_in.msky130_fd_pr__nfet_01v8[vds] @m.xprobe_nis_in.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_nis_shift.msky130_fd_pr__nfet_01v8[vds] @m.xprobe_nis_shift.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_swl_replica.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xprobe_swl_replica.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xprobe_nis_sink.msky130_fd_pr__nfet_01v8[vds] @m.xprobe_nis_sink.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_replica.msky130_fd_pr__nfet_01v8[vds] @m.xprobe_replica.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_vov_diode.msky130_fd_pr__nfet_01v8[vds] @m.xprobe_vov_diode.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_follower.msky130_fd_pr__nfet_01v8[vds] @m.xprobe_follower.msky130_fd_pr__nfet_01v8[vdsat]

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
let bias_replica_casc = abs(@m.xprobe_replica_casc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_replica_casc.msky130_fd_pr__nfet_01v8[vdsat])
let bias_nic_in = abs(@m.xprobe_nic_in.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_nic_in.msky130_fd_pr__nfet_01v8[vdsat])
let bias_nic_out = abs(@m.xprobe_nic_out.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_nic_out.msky130_fd_pr__nfet_01v8[vdsat])
let bias_pic_in = abs(@m.xprobe_pic_in.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xprobe_pic_in.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let bias_pic_vbc = abs(@m.xprobe_pic_vbc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xprobe_pic_vbc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let bias_pic_vov = abs(@m.xprobe_pic_vov.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xprobe_pic_vov.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let bias_nic_sink = abs(@m.xprobe_nic_sink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_nic_sink.msky130_fd_pr__nfet_01v8[vdsat])
let bias_vbc_replica = abs(@m.xprobe_vbc_replica.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_vbc_replica.msky130_fd_pr__nfet_01v8[vdsat])
let bias_nis_in = abs(@m.xprobe_nis_in.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_nis_in.msky130_fd_pr__nfet_01v8[vdsat])
let bias_nis_shift = abs(@m.xprobe_nis_shift.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_nis_shift.msky130_fd_pr__nfet_01v8[vdsat])
let bias_swl_replica = abs(@m.xprobe_swl_replica.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xprobe_swl_replica.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let bias_nis_sink = abs(@m.xprobe_nis_sink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_nis_sink.msky130_fd_pr__nfet_01v8[vdsat])
let bias_replica = abs(@m.xprobe_replica.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_replica.msky130_fd_pr__nfet_01v8[vdsat])
let bias_vov_diode = abs(@m.xprobe_vov_diode.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_vov_diode.msky130_fd_pr__nfet_01v8[vdsat])
let bias_follower = abs(@m.xprobe_follower.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_follower.msky130_fd_pr__nfet_01v8[vdsat])
let switch_vov = @m.xprobe_switch.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xprobe_switch.msky130_fd_pr__nfet_01v8_lvt[vth]
wrdata function_bias.txt switch_vov bias_replica_casc bias_nic_in bias_nic_out bias_pic_in bias_pic_vbc bias_pic_vov bias_nic_sink bias_vbc_replica bias_nis_in bias_nis_shift bias_swl_replica bias_nis_sink bias_replica bias_vov_diode bias_follower
.endc
.end
