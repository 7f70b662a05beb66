* refgen: OTA forcing VREF across R_REF, mirror outputs sourced from VDDA

.subckt refgen VDDA VSSA VREF IBN IBC IBS
xota VDDA VSSA VREF SENSE GATE VGP VCP VGN VCN ota_fc
xvi VDDA VSSA GATE SENSE VGP VCP VGN VCN IBN IBC IBS vi_ref
.ends refgen
