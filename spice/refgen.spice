* refgen: the OTA drives the gate line of the degenerated reference PMOS and of its IBN, IBC, IBS mirrors;
* the reference device and its cascode force VREF across R_REF. The PMOS stage inverts, so SENSE goes to
* the OTA's non-inverting input. The OTA is biased from its own self-starting reference (ota_bias), so
* VREF = 0 turns the reference off and the loop follows VREF whenever it arrives. PD high (PDB low) turns
* the OTA's bias off with its start-up injector disarmed and pulls the gate line to VDDA.

.subckt refgen VDDA VSSA VREF IBN IBC IBS PD PDB
xob VDDA VSSA VGP VCT VGN VCN VCP VGS PD PDB ota_bias
xota VDDA VSSA SENSE VREF GATE VGP VCP VCT VGN VGS VCN VLOW ota_fc
xvi VDDA VSSA GATE SENSE IBN IBC IBS VLOW PDB PD vi_ref
.ends refgen
