* idac8: 8-bit current-steering DAC, 510 uA full scale

.include $ROOT/spice/refgen.spice
.include $ROOT/spice/sw_bank.spice

.subckt idac8 VDDA VSSA VREF CLK RST_N PD D7 D6 D5 D4 D3 D2 D1 D0 IOUTP IOUTN

* POWER-DOWN INPUT
* inv_1 pair on VDDA: one light load on the PD pin, PD_INT and PDB to the analog leaves
Xpd_invert PD VSSA VSSA VDDA VDDA PDB sky130_fd_sc_hd__inv_1
Xpd_buffer PDB VSSA VSSA VDDA VDDA PD_INT sky130_fd_sc_hd__inv_1

* REFERENCE
Xref VDDA VSSA VREF IBN IBC IBS PD_INT PDB refgen

* BIAS
Xbias VDDA VSSA IBN IBC IBS VBN VBC VSWL PD_INT bias_casc

* CORE: UNIT ARRAY, CASCODES AND SWITCH PAIRS
Xarray VSSA VBN VBC
+ GP18 GP17 GP16 GP15 GP14 GP13 GP12 GP11 GP10 GP9 GP8 GP7 GP6 GP5 GP4 GP3 GP2 GP1 GP0
+ GN18 GN17 GN16 GN15 GN14 GN13 GN12 GN11 GN10 GN9 GN8 GN7 GN6 GN5 GN4 GN3 GN2 GN1 GN0
+ IOUTP IOUTN cs_array

* SWITCH DRIVERS
Xbank VDDA VSSA VSWL CLK DB18 DB17 DB16 DB15 DB14 DB13 DB12 DB11 DB10 DB9 DB8 DB7 DB6 DB5 DB4 DB3 DB2 DB1 DB0
+ GP18 GP17 GP16 GP15 GP14 GP13 GP12 GP11 GP10 GP9 GP8 GP7 GP6 GP5 GP4 GP3 GP2 GP1 GP0
+ GN18 GN17 GN16 GN15 GN14 GN13 GN12 GN11 GN10 GN9 GN8 GN7 GN6 GN5 GN4 GN3 GN2 GN1 GN0 sw_bank

* DECODER, CO-SIMULATED
* The bridges carry the decoder's logic levels only; the kit buffers below restore real edges and drive.
.model decoder_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model decoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/idac8_dec.vvp"] delay=0.3n
.model decoder_out dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=0.2n t_fall=0.2n
Abridge_in [CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0]
+ [clock_logic reset_logic d7_logic d6_logic d5_logic d4_logic d3_logic d2_logic d1_logic d0_logic] decoder_in
Adecoder [clock_logic reset_logic d7_logic d6_logic d5_logic d4_logic d3_logic d2_logic d1_logic d0_logic]
+ [code18_logic code17_logic code16_logic code15_logic code14_logic code13_logic code12_logic code11_logic code10_logic code9_logic code8_logic code7_logic code6_logic code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic] decoder
Abridge_out [code18_logic code17_logic code16_logic code15_logic code14_logic code13_logic code12_logic code11_logic code10_logic code9_logic code8_logic code7_logic code6_logic code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic]
+ [code18 code17 code16 code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] decoder_out

* CODE BUFFERS
* buf_2: one master-latch input each, from the VDDA rail as the drivers
Xbuffer18 code18 VSSA VSSA VDDA VDDA DB18 sky130_fd_sc_hd__buf_2
Xbuffer17 code17 VSSA VSSA VDDA VDDA DB17 sky130_fd_sc_hd__buf_2
Xbuffer16 code16 VSSA VSSA VDDA VDDA DB16 sky130_fd_sc_hd__buf_2
Xbuffer15 code15 VSSA VSSA VDDA VDDA DB15 sky130_fd_sc_hd__buf_2
Xbuffer14 code14 VSSA VSSA VDDA VDDA DB14 sky130_fd_sc_hd__buf_2
Xbuffer13 code13 VSSA VSSA VDDA VDDA DB13 sky130_fd_sc_hd__buf_2
Xbuffer12 code12 VSSA VSSA VDDA VDDA DB12 sky130_fd_sc_hd__buf_2
Xbuffer11 code11 VSSA VSSA VDDA VDDA DB11 sky130_fd_sc_hd__buf_2
Xbuffer10 code10 VSSA VSSA VDDA VDDA DB10 sky130_fd_sc_hd__buf_2
Xbuffer9 code9 VSSA VSSA VDDA VDDA DB9 sky130_fd_sc_hd__buf_2
Xbuffer8 code8 VSSA VSSA VDDA VDDA DB8 sky130_fd_sc_hd__buf_2
Xbuffer7 code7 VSSA VSSA VDDA VDDA DB7 sky130_fd_sc_hd__buf_2
Xbuffer6 code6 VSSA VSSA VDDA VDDA DB6 sky130_fd_sc_hd__buf_2
Xbuffer5 code5 VSSA VSSA VDDA VDDA DB5 sky130_fd_sc_hd__buf_2
Xbuffer4 code4 VSSA VSSA VDDA VDDA DB4 sky130_fd_sc_hd__buf_2
Xbuffer3 code3 VSSA VSSA VDDA VDDA DB3 sky130_fd_sc_hd__buf_2
Xbuffer2 code2 VSSA VSSA VDDA VDDA DB2 sky130_fd_sc_hd__buf_2
Xbuffer1 code1 VSSA VSSA VDDA VDDA DB1 sky130_fd_sc_hd__buf_2
Xbuffer0 code0 VSSA VSSA VDDA VDDA DB0 sky130_fd_sc_hd__buf_2

.ends idac8
