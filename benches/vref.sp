* vref: full-scale current against VREF from 0 to 0.6 V, and the reference's headroom at the ripple trough.
* Reference, bias and core with the clock held, every cell steered to IOUTP at the full-scale output
* level (as startup_vref). A second copy of the reference alone sits at VDDA = 1.52 V, the trough of 100 mV ripple at
* 1.62 V, with its output pins held at 1.07 V, the highest level the bias block's inputs reach; a copy of the
* bias block on the same 1.52 V takes that copy's three currents. Figures of the sweep come from post_vref.py.

.include $ROOT/spice/refgen.spice

* SWEPT DAC: REFERENCE, BIAS, ARRAY
Vdd vdda 0 {vdd}
* VREF ramps from 0 to 0.6 V over 60 ms, a quasi-static sweep (see SWEEP below)
Vref vref_src 0 pwl(0 0 60m 0.6)
Rref vref_src vref 1k
XREF vdda 0 vref ibn ibc ibs 0 vdda refgen
XBIAS vdda 0 ibn ibc ibs vbn vbc vswl 0 bias_casc

* CORE, CLOCK HELD AT FULL SCALE
* Every cell steers to IOUTP: GP at VDDA, GN at VSWL. Vcell holds IOUTP at the full-scale output level and
* reads full scale; IOUTN, which carries nothing, sits at VDDA.
XARRAY 0 vbn vbc
+ vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl
+ ioutp vdda cs_array
Vcell ioutp 0 {vdd - 0.51}

* HEADROOM COPY AT THE TROUGH, PINS AT 1.07 V
Vdd_hr vdda_hr 0 1.52
Vref_hr vref_hr 0 {vref}
XHR vdda_hr 0 vref_hr ibn_hr ibc_hr ibs_hr 0 vdda_hr refgen
Vibn_hr ibn_hr 0 1.07
Vibc_hr ibc_hr 0 1.07
Vibs_hr ibs_hr 0 1.07

* BIAS FEEDS AT THE TROUGH
* A copy of the bias block on the same 1.52 V, fed the headroom copy's three output currents, so that its PMOS
* feeds (PIC_IN, PIC_VOV and PIC_VBC on the gate line pdiode) stand at the trough with the reference's currents.
Vdd_hb vdda_hb 0 1.52
Fibn_hb vdda_hb ibn_hb Vibn_hr 1
Fibc_hb vdda_hb ibc_hb Vibc_hr 1
Fibs_hb vdda_hb ibs_hb Vibs_hr 1
XBHB vdda_hb 0 ibn_hb ibc_hb ibs_hb vbn_hb vbc_hb vswl_hb 0 bias_casc

* SATURATION PROBES
* One device of each kind outside the copy, its four terminals copied from the copy's nodes, so that the
* simulator reports its V_DS and V_dsat (the copy's own devices carry bus names that @ cannot reach).
* Reference branch and mirrors
Emr_d pmr_d 0 xhr.xvi.pr 0 1
Emr_g pmr_g 0 xhr.gate 0 1
Emr_s pmr_s 0 xhr.xvi.sr 0 1
Emr_b pmr_b 0 vdda_hr 0 1
XPMR pmr_d pmr_g pmr_s pmr_b sky130_fd_pr__pfet_01v8_lvt L=2 W=80 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 m=1
Emrc_d pmrc_d 0 xhr.sense 0 1
Emrc_g pmrc_g 0 xhr.xvi.vcr 0 1
Emrc_s pmrc_s 0 xhr.xvi.pr 0 1
Emrc_b pmrc_b 0 vdda_hr 0 1
XPMRC pmrc_d pmrc_g pmrc_s pmrc_b sky130_fd_pr__pfet_01v8_lvt L=0.5 W=80 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 m=1
Emn_d pmn_d 0 xhr.xvi.pn 0 1
Emn_g pmn_g 0 xhr.gate 0 1
Emn_s pmn_s 0 xhr.xvi.sn 0 1
Emn_b pmn_b 0 vdda_hr 0 1
XPMN pmn_d pmn_g pmn_s pmn_b sky130_fd_pr__pfet_01v8_lvt L=2 W=80 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 m=1
Emnc_d pmnc_d 0 ibn_hr 0 1
Emnc_g pmnc_g 0 xhr.xvi.vcr 0 1
Emnc_s pmnc_s 0 xhr.xvi.pn 0 1
Emnc_b pmnc_b 0 vdda_hr 0 1
XPMNC pmnc_d pmnc_g pmnc_s pmnc_b sky130_fd_pr__pfet_01v8_lvt L=0.5 W=80 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 m=1
Emc_d pmc_d 0 xhr.xvi.pc 0 1
Emc_g pmc_g 0 xhr.gate 0 1
Emc_s pmc_s 0 xhr.xvi.sc 0 1
Emc_b pmc_b 0 vdda_hr 0 1
XPMC pmc_d pmc_g pmc_s pmc_b sky130_fd_pr__pfet_01v8_lvt L=2 W=80 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 m=1
Emcc_d pmcc_d 0 ibc_hr 0 1
Emcc_g pmcc_g 0 xhr.xvi.vcr 0 1
Emcc_s pmcc_s 0 xhr.xvi.pc 0 1
Emcc_b pmcc_b 0 vdda_hr 0 1
XPMCC pmcc_d pmcc_g pmcc_s pmcc_b sky130_fd_pr__pfet_01v8_lvt L=0.5 W=80 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 m=1
Ems_d pms_d 0 xhr.xvi.ps 0 1
Ems_g pms_g 0 xhr.gate 0 1
Ems_s pms_s 0 xhr.xvi.ss 0 1
Ems_b pms_b 0 vdda_hr 0 1
XPMS pms_d pms_g pms_s pms_b sky130_fd_pr__pfet_01v8_lvt L=2 W=80 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 m=1
Emsc_d pmsc_d 0 ibs_hr 0 1
Emsc_g pmsc_g 0 xhr.xvi.vcr 0 1
Emsc_s pmsc_s 0 xhr.xvi.ps 0 1
Emsc_b pmsc_b 0 vdda_hr 0 1
XPMSC pmsc_d pmsc_g pmsc_s pmsc_b sky130_fd_pr__pfet_01v8_lvt L=0.5 W=80 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 m=1
Emb1_d pmb1_d 0 xhr.xvi.nd 0 1
Emb1_g pmb1_g 0 xhr.gate 0 1
Emb1_s pmb1_s 0 xhr.xvi.sb 0 1
Emb1_b pmb1_b 0 vdda_hr 0 1
XPMB1 pmb1_d pmb1_g pmb1_s pmb1_b sky130_fd_pr__pfet_01v8_lvt L=2 W=80 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 m=1
* OTA output stack: load mirror and cascode above the gate line, folding cascode and sink below
Emlb_d pmlb_d 0 xhr.xota.lb 0 1
Emlb_g pmlb_g 0 xhr.xota.xa 0 1
Emlb_s pmlb_s 0 vdda_hr 0 1
Emlb_b pmlb_b 0 vdda_hr 0 1
XPMLB pmlb_d pmlb_g pmlb_s pmlb_b sky130_fd_pr__pfet_01v8_lvt L=2 W=80 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 m=1
Emlcb_d pmlcb_d 0 xhr.gate 0 1
Emlcb_g pmlcb_g 0 xhr.vcp 0 1
Emlcb_s pmlcb_s 0 xhr.xota.lb 0 1
Emlcb_b pmlcb_b 0 vdda_hr 0 1
XPMLCB pmlcb_d pmlcb_g pmlcb_s pmlcb_b sky130_fd_pr__pfet_01v8_lvt L=1 W=80 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 m=1
Emcb_d pmcb_d 0 xhr.gate 0 1
Emcb_g pmcb_g 0 xhr.vcn 0 1
Emcb_s pmcb_s 0 xhr.xota.fb 0 1
Emcb_b pmcb_b 0 0 0 1
XPMCB pmcb_d pmcb_g pmcb_s pmcb_b sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Emsb_d pmsb_d 0 xhr.xota.fb 0 1
Emsb_g pmsb_g 0 xhr.vgs 0 1
Emsb_s pmsb_s 0 xhr.xota.sb 0 1
Emsb_b pmsb_b 0 0 0 1
XPMSB pmsb_d pmsb_g pmsb_s pmsb_b sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1

* Bias feeds: one finger's density each (20 um fingers, L 8 um, as drawn)
Epic_d ppic_d 0 xbhb.pdiode 0 1
Epic_g ppic_g 0 xbhb.pdiode 0 1
Epic_s ppic_s 0 vdda_hb 0 1
Epic_b ppic_b 0 vdda_hb 0 1
XPPIC ppic_d ppic_g ppic_s ppic_b sky130_fd_pr__pfet_01v8_lvt L=8 W=200 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 mult=1 m=1
Epov_d ppov_d 0 xbhb.vov_top 0 1
Epov_g ppov_g 0 xbhb.pdiode 0 1
Epov_s ppov_s 0 vdda_hb 0 1
Epov_b ppov_b 0 vdda_hb 0 1
XPPOV ppov_d ppov_g ppov_s ppov_b sky130_fd_pr__pfet_01v8_lvt L=8 W=160 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 nrd=0.0018125 nrs=0.0018125 sa=0 sb=0 sd=0 mult=1 m=1
Epbc_d ppbc_d 0 vbc_hb 0 1
Epbc_g ppbc_g 0 xbhb.pdiode 0 1
Epbc_s ppbc_s 0 vdda_hb 0 1
Epbc_b ppbc_b 0 vdda_hb 0 1
XPPBC ppbc_d ppbc_g ppbc_s ppbc_b sky130_fd_pr__pfet_01v8_lvt L=8 W=160 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 nrd=0.0018125 nrs=0.0018125 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
* SWEEP
* A slow ramp, not a DC sweep: every DC point of the reference falls back to gmin stepping, about 160 s for 121
* points at tt, while a transient point starts from the one before. At most 0.6 mV of VREF a step. The headroom
* copy's supply and VREF stay put, so its margins below are its operating point, read at the ramp's end.
* reltol 1e-5: at the default the transient's full scale at 0.5 V read 0.26 % low; at 1e-5 the slope
* I_FS/VREF agrees with the DC sweep's within 0.002 % for ramps of 20 to 240 ms (run at tt).
option reltol=1e-5
tran 60u 60m 0 60u
let margin_mr_v = @m.xpmr.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xpmr.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "margin_mr_v = $&margin_mr_v"
let margin_mrc_v = @m.xpmrc.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xpmrc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "margin_mrc_v = $&margin_mrc_v"
let margin_mn_v = @m.xpmn.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xpmn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "margin_mn_v = $&margin_mn_v"
let margin_mnc_v = @m.xpmnc.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xpmnc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "margin_mnc_v = $&margin_mnc_v"
let margin_mc_v = @m.xpmc.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xpmc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "margin_mc_v = $&margin_mc_v"
let margin_mcc_v = @m.xpmcc.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xpmcc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "margin_mcc_v = $&margin_mcc_v"
let margin_ms_v = @m.xpms.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xpms.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "margin_ms_v = $&margin_ms_v"
let margin_msc_v = @m.xpmsc.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xpmsc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "margin_msc_v = $&margin_msc_v"
let margin_mb1_v = @m.xpmb1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xpmb1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "margin_mb1_v = $&margin_mb1_v"
let margin_mlb_v = @m.xpmlb.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xpmlb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "margin_mlb_v = $&margin_mlb_v"
let margin_mlcb_v = @m.xpmlcb.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xpmlcb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "margin_mlcb_v = $&margin_mlcb_v"
let margin_mcb_v = @m.xpmcb.msky130_fd_pr__nfet_01v8[vds] - @m.xpmcb.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_mcb_v = $&margin_mcb_v"
let margin_msb_v = @m.xpmsb.msky130_fd_pr__nfet_01v8[vds] - @m.xpmsb.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_msb_v = $&margin_msb_v"
let margins = vector(13)
let margins[0] = margin_mr_v
let margins[1] = margin_mrc_v
let margins[2] = margin_mn_v
let margins[3] = margin_mnc_v
let margins[4] = margin_mc_v
let margins[5] = margin_mcc_v
let margins[6] = margin_ms_v
let margins[7] = margin_msc_v
let margins[8] = margin_mb1_v
let margins[9] = margin_mlb_v
let margins[10] = margin_mlcb_v
let margins[11] = margin_mcb_v
let margins[12] = margin_msb_v
let margin_min_v = vecmin(margins)
echo "margin_min_v = $&margin_min_v"
let margin_pic_in_v = @m.xppic.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xppic.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "margin_pic_in_v = $&margin_pic_in_v"
let margin_pic_vov_v = @m.xppov.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xppov.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "margin_pic_vov_v = $&margin_pic_vov_v"
let margin_pic_vbc_v = @m.xppbc.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xppbc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "margin_pic_vbc_v = $&margin_pic_vbc_v"
let feeds = vector(3)
let feeds[0] = margin_pic_in_v
let feeds[1] = margin_pic_vov_v
let feeds[2] = margin_pic_vbc_v
let bias_feed_margin_v = vecmin(feeds)
echo "bias_feed_margin_v = $&bias_feed_margin_v"
let ota_margins = vector(4)
let ota_margins[0] = margin_mlb_v
let ota_margins[1] = margin_mlcb_v
let ota_margins[2] = margin_mcb_v
let ota_margins[3] = margin_msb_v
let ota_out_margin_v = vecmin(ota_margins)
echo "ota_out_margin_v = $&ota_out_margin_v"
let vref_v = v(vref_src)
set wr_singlescale
set wr_vecnames
wrdata vref.txt vref_v i(vcell)
.endc
.end
