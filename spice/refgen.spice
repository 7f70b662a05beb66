* refgen: OTA forcing VREF across R_REF through a native follower; PMOS mirrors source IBN, IBC, IBS.
* The OTA is biased from its own self-starting reference (ota_bias), not from I_REF, so VREF = 0 gives
* I_REF = 0 as a proper state and the loop follows VREF whenever it arrives.

.subckt refgen VDDA VSSA VREF IBN IBC IBS
xob VDDA VSSA VGP VCP VGN VCN ota_bias
xota VDDA VSSA VREF SENSE GATE VGP VCP VGN VCN ota_fc
xvi VDDA VSSA GATE SENSE IBN IBC IBS vi_ref
.ends refgen
