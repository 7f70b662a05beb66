* ota_bias_probes: copies of three devices of refgen's ota_bias (instance xref.xob), each driven at the
* original's own terminal voltages through unity followers, so that they load nothing; the meter in each
* copy's drain reads the original's current. A device drawn and extracted has no name to probe (the
* extractor renumbers devices); its nets keep the sheet's names.
*   vprobe_mp1: MP1, the PMOS diode (I_B), two fingers W 2.5, L 4, gate and drain at VGP
*   vprobe_msi: MSI, the start-up injector, W 2, L 1, gate SX, source INJ, drain VGN
*   vprobe_mp3: MP3, the start-up sense copy, two fingers W 2.5, L 4, gate VGP, drain SX
* The followers are the bench's, outside the IP.

Eprobe_vdda probe_vdda 0 vdda 0 1
Eprobe_vgp probe_vgp 0 xref.vgp 0 1
Eprobe_vgn probe_vgn 0 xref.vgn 0 1
Eprobe_sx probe_sx 0 xref.xob.sx 0 1
Eprobe_inj probe_inj 0 xref.xob.inj 0 1

vprobe_mp1 probe_vgp probe_mp1_d 0
Xprobe_mp1a probe_mp1_d probe_vgp probe_vdda probe_vdda sky130_fd_pr__pfet_01v8_lvt L=4 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0
Xprobe_mp1b probe_mp1_d probe_vgp probe_vdda probe_vdda sky130_fd_pr__pfet_01v8_lvt L=4 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0

vprobe_msi probe_vgn probe_msi_d 0
Xprobe_msi probe_msi_d probe_sx probe_inj probe_vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

vprobe_mp3 probe_sx probe_mp3_d 0
Xprobe_mp3a probe_mp3_d probe_vgp probe_vdda probe_vdda sky130_fd_pr__pfet_01v8_lvt L=4 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0
Xprobe_mp3b probe_mp3_d probe_vgp probe_vdda probe_vdda sky130_fd_pr__pfet_01v8_lvt L=4 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0
