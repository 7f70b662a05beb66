# idac8

idac8 is an 8-bit current-steering DAC on SKY130 (sky130A) that sets the excitation current of a resistive
sensor bridge: 255 steps of 2 uA, 510 uA full scale at the typical corner, updated at 10 MS/s, on one 1.62 to
1.98 V supply over -40 to 125 C. The four code MSBs drive 15 thermometer cells of 16 units and the four LSBs
drive binary cells of 8, 4, 2 and 1 units, so the mid-scale carry switches no more than one 16-unit cell
against the binary cells. A folded-cascode OTA, biased from its own self-starting reference, drives the gate
line of a source-degenerated lvt PMOS reference and its mirrors, and so forces VREF across a res_high_po
resistor to set the reference current; the unit current follows the same poly, untrimmed. Every leaf is drawn:
the core (the unit array, its cascodes and its 19 switch pairs) in common-centroid order, the switch driver,
the bias block with its replica made of the array's own unit, the reference's PMOS core with its matched
resistor row, and the OTA and its bias with their pairs interleaved; every whole-circuit bench simulates the
six extractions. At power-up the bias block holds VBN at VSSA until the cascode bias is up, so full scale
rises without overshoot. A power-down input PD turns the reference, the bias and the array off while the
decoder and the drivers' latches keep the code, which comes back with the current when PD falls.

The unit source is sized by closed-form yield. The relative sigma of a unit must satisfy
sigma/I <= 1/(2C*sqrt(2^N)) with C = inverse-normal((1+Y)/2), which is 1.21 % for 8 bits at 99 % yield.
We size for 0.7 % with the A_VT measured on the kit (see `cells/cs_array.sch`).

```
 VREF, PD --[refgen: ota_bias + ota_fc + vi_ref, drawn]-- IBN 20 uA, IBC 10 uA, IBS 10 uA
                                        |
                   PD --[bias_casc, drawn]-- VBN (filtered, held until VBC is up), VBC (tracks the unit V_ov), VSWL (cell node - 0.3 V)
                                        |
 D[7:0], CLK, RST_N --[idac8_dec, d_cosim]-- T[14:0], B[3:0] --> kit buffers
                                        |
 CLK --> kit clock buffers --> [sw_bank: 19 x sw_drv, drawn: master-slave latch + low-swing output stage]
                                        |  GP[18:0], GN[18:0] (switch gates)
                              [cs_array: 255 nfet_01v8 units, 19 cascodes, 19 lvt switch pairs, drawn and extracted]
                                        |
                                 IOUTP, IOUTN (1 kohm || 2 pF to VDDA each)
```

## Results

Every figure below comes from the sign-off run inside `.ci/run` on a clean clone of commit aefb026, run with
an empty HOME (`signoff run signoff/idac8.toml`, tt_27C_1v80, ss_n40C_1v62 and ff_125C_1v98), in which all
six drawn leaves, the core `cs_array` (units, cascodes and switch pairs), the switch driver `sw_drv` (all 19
instances), the bias block `bias_casc`, the reference core `vi_ref`, the OTA `ota_fc` and its bias
`ota_bias`, are simulated from their extractions (capacitance only). The run ended SIGNOFF OPEN on three
rows of `signoff/pending`: inl_yield and dnl_yield, which the model could not measure in 4 of 9 samples,
and ripple_1mhz_margin at ss. Its five planted faults were caught, and `benches/check_extracted.py` found
every drawn leaf extracted in every run that simulated it.
The leaves' own configurations ended SIGNOFF PASS (`sw_drv`, `bias_casc`, `vi_ref`, `ota_bias`) and SIGNOFF
OPEN (`cs_array` on its three capacitance budgets, `ota_fc` on its offset at ff). The model rows are the error
model fed block runs of the same corner; the logic and flow rows are the decoder's own benches, which have no
analog corner. signoff's own table calls the transistor rows "met on the schematic" because the
configuration is of kind models (`signoff/pending`, row `extracted_label`). The limits are the
specification's; the rows named `reference_*`, `startup_peak`, `powerup_peak`, `brownout_peak`,
`bias_order_*`, `output_compliance`, `ripple_1mhz_ff_1v62`, `ripple_1mhz_ac`, `ripple_1mhz_margin`,
`standby_current`, `powerdown_off`, `wakeup*`, `driver_*`, `replica_vds_margin`, `ibn_mirror_ratio`,
`ota_systematic_offset` and `ota_bias_supply_span` are the project's own.

| row | limit | tt_27C_1v80 | ss_n40C_1v62 | ff_125C_1v98 | from |
|---|---|---|---|---|---|
| unit_sigma: unit current sigma, 50 seeds | <= 1.2 % | 0.47 % | 0.58 % | 0.37 % | extracted leaves |
| inl_sys: systematic INL, 256-code staircase | <= 0.25 LSB | 0.002 LSB | 0.0028 LSB | 0.0016 LSB | extracted leaves |
| dnl_sys: systematic DNL, same staircase | <= 0.25 LSB | 0.0021 LSB | 0.0029 LSB | 0.0014 LSB | extracted leaves |
| inl_yield: INL <= 0.5 LSB at 99 % yield, 3 seeds (not measured: 4 runs stopped) | >= 99 % | 100 % in 2 of 3 | none of 3 ran | 100 % in 3 of 3 | model |
| dnl_yield: DNL <= 0.5 LSB at 99 % yield, 3 seeds (not measured, as inl_yield) | >= 99 % | 100 % in 2 of 3 | none of 3 ran | 100 % in 3 of 3 | model |
| supply_shift: full scale over VDDA 1.62 to 1.98 V | <= 1 LSB | 0.2 LSB | 0.24 LSB | 0.013 LSB | extracted leaves |
| ripple_1mhz: 100 mV, 1 MHz on VDDA | <= 1 LSB | 0.44 LSB | 0.53 LSB | 0.42 LSB | extracted leaves |
| ripple_1mhz_ff_1v62: the same at 1.62 V (crossing (b)) | <= 1 LSB | | | 0.47 LSB | extracted leaves |
| ripple_1mhz_ac: the same by .ac, clock held at code 0xFF | <= 1 LSB | 0.41 LSB | 0.51 LSB | 0.39 LSB | extracted reference, bias and core |
| ripple_1mhz_margin: ripple_1mhz held at half its limit | <= 0.5 LSB | 0.44 LSB | 0.53 LSB | 0.42 LSB | extracted leaves |
| settling: mid-scale steps to 0.5 LSB | <= 25 ns | 13.8 ns | 14.6 ns | 13.5 ns | extracted leaves |
| power: full scale, 10 MS/s, loads included | <= 2.2 mW | 1.24 mW | | | extracted leaves |
| ota_phase_margin: reference loop | >= 60 deg | 78.8 deg | 84.8 deg | 76.3 deg | extracted reference and bias |
| reference_gain_margin: reference loop | >= 10 dB | 13.4 dB | 14.9 dB | 18.1 dB | extracted reference and bias |
| startup: 1 us supply ramp to full scale within 1 LSB | <= 10 us | 7.10 us | 8.12 us | 6.65 us | extracted leaves |
| startup_peak: highest full scale in that start, over final | <= 1.05 | 1 | 1 | 1 | extracted leaves |
| powerup_peak: 10 us ramp, clock held | <= 1.05 | 1 | 1 | 1 | extracted reference, bias and core |
| brownout_peak: 10 us at 0 V and back, clock held | <= 1.05 | 1 | 1 | 1 | extracted reference, bias and core |
| bias_order_late_peak: IBC and IBS 5 us after IBN | <= 1.05 | 1 | 1 | 1 | extracted core and bias |
| bias_order_slow_peak: IBC and IBS over 40 us | <= 1.05 | 1.02 | 1.02 | 1.01 | extracted core and bias |
| reference_bias_start: OTA bias after a 1 us ramp, VREF at 0 V | <= 8 us | 1.65 us | 1.78 us | 1.43 us | extracted reference, bias and core |
| reference_late_start: full scale after VREF arrives 20 us late | <= 8 us | 6.66 us | 7.59 us | 5.20 us | extracted reference, bias and core |
| reference_startup_idle: injector current once started | <= 100 nA | 0.035 nA | 0.42 nA | 22.8 nA | extracted reference, bias and core |
| reference_headroom: reference devices at VDDA 1.52 V | >= 50 mV | 0.074 V | 0.072 V | 0.06 V | extracted reference, bias and core |
| reference_ota_output: OTA output inside its stack at 1.52 V | >= 50 mV | 0.081 V | 0.072 V | 0.06 V | extracted reference, bias and core |
| reference_vref_zero: full scale at VREF = 0 V | <= 1 LSB | 2.4e-05 LSB | 0.00025 LSB | 0.016 LSB | extracted reference, bias and core |
| reference_supply_ripple: IBN's share of 1 MHz ripple (.ac) | <= 2 LSB | 0.89 LSB | 1.18 LSB | 0.91 LSB | extracted reference and bias |
| reference_fs_mismatch: sigma/mean of full scale, 50 seeds | <= 0.5 % | 0.0035 | 0.0038 | 0.0038 | extracted reference, bias and core |
| output_compliance: lowest IOUTP within 0.5 LSB | <= 0.95 V | 0.5 V | 0.44 V | 0.89 V | extracted reference, bias and core |
| standby_current: VDDA current with PD high, CLK stopped | <= 2 uA | 0.11 uA | 0.097 uA | 0.36 uA | extracted leaves |
| powerdown_off: output within 1 LSB of zero after PD rises | <= 1 us | 0.12 us | 0.13 us | 0.23 us | extracted leaves |
| wakeup: full scale within 1 LSB after PD falls | <= 10 us | 5.28 us | 5.73 us | 5.19 us | extracted leaves |
| wakeup_peak: highest full scale after PD falls, over final | <= 1.05 | 1 | 1 | 1 | extracted leaves |
| wakeup_code: full scale after wake-up against before PD | <= 1 LSB | 0.023 LSB | 0.13 LSB | 0.0092 LSB | extracted leaves |
| model_fs_agreement: model against transistors, no mismatch | <= 2 % | 0.06 % | 0.12 % | 0.29 % | model |
| fs_current_tt: full-scale current | 504.9 to 515.1 uA | 509.8 uA | | | extracted leaves |
| function: code error over twelve codes | <= 0.5 LSB | 0.0032 LSB | 0.003 LSB | 0.0082 LSB | extracted leaves |
| logic_bench, logic_bench_vectors, logic_reset | 0 mismatches, >= 256 vectors, 0 unknown | 0, 1444, 0 | | | RTL in Icarus |
| flow_route, flow_setup, flow_hold | 0 violations, slack >= 0 | 0; 6.44 ns at ss_n40C_1v60; 0.32 ns at ff_n40C_1v95 (20 ns clock, 5 % derate) | | | routed decoder |
| inl_yield_025 (stretch): INL <= 0.25 LSB at 99 % (not measured, as inl_yield) | >= 99 % | 100 % in 2 of 3 | none of 3 ran | 100 % in 3 of 3 | model |
| ripple_10mhz (stretch): 100 mV, 10 MHz on VDDA | <= 2 LSB | 1.44 LSB | 1.81 LSB | 1.23 LSB | extracted leaves |
| driver_delay (`signoff/sw_drv.toml`): CLK falling to the switch gates' crossing | <= 2 ns | 1.07 ns | 1.59 ns | 0.91 ns | extracted driver alone |
| driver_standby (`signoff/sw_drv.toml`): one driver, clock held | <= 26 nA | 0.04 nA | 0.031 nA | 1.77 nA | extracted driver alone |
| replica_vds_margin (`signoff/bias_casc.toml`): replica drain above V_dsat | >= 50 mV | 282.6 mV | 323.1 mV | 228.4 mV | extracted bias alone |
| unit_sigma (`signoff/cs_array.toml`): array alone, 50 seeds | <= 1.2 % | 0.63 % | 0.82 % | 0.48 % | extracted core alone |

The standby row judges what ngspice simulates: the analog leaves, the 19 drivers and the kit's code, clock
and PD buffers. The decoder is RTL in the co-simulation; the routed decoder adds 0.71 uA of leakage at ff,
100 C, 1.95 V by the kit's Liberty (OpenSTA's power report, `make flow`; 0.0004 uA at the flow's fast corner,
ff, -40 C): 0.36 uA at ff_125C_1v98 plus 0.71 uA at 100 C, about 1.07 uA for the whole part. In power-down
PD turns the OTA's bias and the OTA off, opens a PD switch in series with the start-up injector and holds the
injector's timing node low, so the injector cannot fire until PD falls and then fires as at power-up; it pulls the reference's gate line to VDDA and opens a 900 um
PMOS header in the reference's supply (about 1 mV at 75 uA), which stops the lvt mirrors' leakage; and it
takes VBN and VBC to VSSA. The decoder, the code buffers and the drivers' latches stay on VDDA, so the code
comes back with the current: `powerdown` loads 0xFF, stops the clock, raises PD from 9 to 21 us, writes
0x3C with the clock running in PD, and reads the output after the wake-up within 0.13 LSB of 60/255 of the
full scale before PD.

The reference's OTA drives the gate line of a degenerated lvt PMOS reference (eight units of W/L 80/2 um,
each over 6.25 kohm of res_high_po) and of its IBN, IBC and IBS mirrors, so no diode or follower sits in the
reference branch. IBN/I_REF is the ratio of two equal resistors. Full scale is untrimmed and follows VREF
over res_high_po, so it moves with that resistor's process corner and temperature: `startup` settles at
509.8, 461.5 and 561.2 uA at tt_27C_1v80, ss_n40C_1v62 and ff_125C_1v98, and the temperature sweep of
`compliance` gives 422.6 uA at ss, 125 C and 614.5 uA at ff, -40 C. Full scale at VREF = 0 V is zero to
within 0.017 LSB (a VREF detector holds the gate line at VDDA and shunts IBN while VREF is low); I_FS/VREF
stays within 1 % of its value at 0.5 V from VREF = 0.28, 0.37 and 0.38 V at tt, ss and ff up to 0.6 V, the
ramp's end (`vref`, a 60 ms ramp of VREF). Over 50 mismatch seeds of `unit_mc` full scale moves with sigma
0.35, 0.38 and 0.38 % of its mean; the OTA's offset alone is 0.19 % (0.94 mV, 60 seeds of a scratch deck
at tt, schematic), above its 0.16 % share of the budget (`signoff/pending`).

At power-up the bias block holds the replica's gate, and with it VBN, at VSSA until VBC has passed about
0.6 to 0.7 V, so the array's cascodes conduct before its units; an lvt keeper takes IBN round the replica's
cascode while that cascode is starved, and VBN reaches the array through 10.5 kohm (0.65 us with the
array's gates). Before the hold, full scale peaked at 750, 1265 and 567 uA at tt, ss and ff during the 1 us
ramp of `startup` (run of 244be00); now the peak is the final value. `powercycle` runs reference, bias and
core with the clock held; `bias_order` feeds the bias block and core their three input currents through resistors
from stepped sources, so that the order does not depend on the reference's timing. The start was run at
full-scale code only. During a brown-out VSWL, which is decoupled to VDDA, is pulled to about -0.45 V for
the fall of VDDA (read in `powercycle` at ss_n40C_1v62); no row bounds it.

The stack, bias and driver figures are printed by `function` at every corner:

| figure | tt_27C_1v80 | ss_n40C_1v62 | ff_125C_1v98 |
|---|---|---|---|
| unit V_DS above V_ov + 0.1 V, worst cell | 165 mV | 178 mV | 127 mV |
| cascode V_DS above V_ov + 0.1 V, worst cell | 416 mV | 223 mV | 591 mV |
| bias devices, least V_DS - V_dsat | 193 mV | 230 mV | 93 mV |
| off-switch V_GS, worst cell (<= -0.2 V) | -0.28 V | -0.29 V | -0.25 V |
| switch gate crossing, turning on / off | 1.80 / 1.80 V | 1.61 / 1.53 V | 1.98 / 1.98 V |
| driver delay from the CLK pin (clock buffers and extracted driver) | 1.46 ns | 2.24 ns | 1.21 ns |
| register data at the master after the slave closes | 0.61 ns | 1.18 ns | 0.44 ns |
| VSWL | 0.78 V | 0.52 V | 1.09 V |
| unit margin, least of 50 mismatch seeds (`unit_mc`) | 146 mV | 157 mV | 109 mV |
| static clock feedthrough (`ripple`, static_glitch_lsb) | 0.036 LSB | 0.020 LSB | 0.039 LSB |
| VBC p-p under 200 mV p-p, 1 MHz on VDDA (`ripple`) | 5.6 mV | 5.7 mV | 6.2 mV |

The drawn driver is slower than its schematic (0.67, 0.97 and 0.57 ns from CLK to the gate crossing at tt,
ss and ff on the schematic against 1.07, 1.59 and 0.91 ns extracted, `drv_delay`), which moves the settling
row from 13.2 to 13.8 ns at tt. Its drawn latch couples to GP and GN, which raises the static clock
feedthrough; the drawn bias couples VDDA into the PMOS mirror's gate line, which raises VBC's ripple
(`doc/failures.md`, Driver and Bias layout).

The crossings of the specification's ranges, which CI's corners leave out, are run by `make crossings`
and recorded in `doc/crossings.md`. On commit 10f45d6, whose circuits are those of this run, with all six
leaves extracted, every project row is met at the six crossings but ripple_1mhz_margin at (c), 0.536 LSB
against 0.5: the reference's least margin is 59 mV (at (f)), the loop's least margins are 66.8 deg and
11.07 dB (at (f)), a late VREF settles within 7.75 us (at (c)), ripple_1mhz is at most 0.54 LSB, the 10 us
ramp peaks at 1.00 times final, the compliance is at most 0.60 V, standby is at most 0.33 uA and the wake-up
at most 6.5 us. The model bench, run there with two samples at commit 95cece0 on the earlier reference,
kept every yield at 100 %.

## Error and yield model

`model/` is the DAC's error and noise model in Python (numpy, scipy). It runs as the command bench `model`
of `signoff/idac8.toml`: at each corner it simulates the reference, the bias and the extracted core with
both outputs held, steering one cell at a time to IOUTP for the cell currents, takes the device figures
from those runs, and feeds them to a Monte Carlo of 10,000 model DACs. Its equations:

- I(k) = sum over the units on of I_u (1 + eps_j) (1 - (V_OUT(k) - V_0) / (Z_u I_u)), eps_j ~ N(0, sigma_u^2).
  V_OUT(k) = R_L I(k) is the output's drop below VDDA in the 1 kohm load, and V_0 = 0.51 V the drop at
  which the block runs hold the switches, where I_u is defined. Codes turn on C[4 + i] for D[7:4] > i and
  the binary cells C[3:0] of 8, 4, 2 and 1 units.
- INL and DNL are endpoint figures in the code's own LSB, (I(255) - I(0)) / 255.
- I_FS = VREF / R_REF x RSR / RSN (IBN mirror, the ratio of its degeneration resistors, 1) x 255 / 10 (array
  over replica), with R_REF = R_sq L / W + R_heads.
- Supply shift = |dI_FS / dVDDA| x 0.36 V in the corner's LSB, the slope taken as the chord over the
  supply range because full scale bows with VDDA (2.7 uA/V at 1.5 V, 2.0 uA/V at 2.0 V at ff_125C_1v98).
- Output noise is the .noise spectrum of the full-scale current, integrated from 10 Hz to 5 MHz. ngspice has
  no periodic noise analysis, so this is an estimate at a static code; the bench says so wherever it prints it.

The design's intent is typed in `model/design.py` from the plan, "idac8 - architecture", by section; what
the devices do at the corner comes from the block runs.

| parameter | value | from |
|---|---|---|
| segmentation | 15 cells of 16 units, binary 8/4/2/1 | architecture, "Blocks" (cs_array) |
| replica units | 10 (array gain 25.5) | architecture, "Blocks" (bias_casc) |
| IBN mirror | 1:1, the ratio of the degeneration resistors RSR / RSN (W = 5.73 um, L = 109.5 um each) | architecture, "Revision 3" |
| R_REF geometry | res_high_po, W = 5.73 um, L = 440 um | architecture, "Revision 3" (25.0 kohm with heads, tuned at tt) |
| load, V_0 | 1 kohm to VDDA, 0.51 V | architecture, "Ports of idac8" |
| sigma_u | pooled over 8 array draws, 144 degrees of freedom | block run, mismatch at the sample's seed |
| Z_u | full scale over the held output level +-50 mV, where it is lowest | block run, no mismatch |
| R_sq, R_heads | lone resistors of W = 5.73 um, L and 2L, at VREF's field | block run, no mismatch |
| dI_FS / dVDDA | chord of full scale over VDDA 1.62 to 1.98 V | block run, no mismatch |
| noise | .noise of the full-scale current, default solver | block run, no mismatch |
| transistor full scale | the same deck's operating point | block run, no mismatch |

sigma_u pools e_i = (I_cell,i / (n_i I_u) - 1) sqrt(n_i) over the 19 cells of each draw, whose variance is
sigma_u^2 (1 - n_i / 255) about the draw's own mean, so the estimate has 18 degrees of freedom a draw and a
relative sampling error of 1 / sqrt(2 x 144) = 5.9 %. Draw 0 has the sample's own seed; draws 1 to 7 have
seed 1000 x sample + d. A rerun of sample 1 at tt gave the same `model_mc.txt` byte for byte, and the three
seeds gave sigma_u of 0.475, 0.540 and 0.527 % in the run of the table below. The Monte Carlo draws
from numpy's default_rng([20261222, sample]). A run without a seed (the row `model_fs_agreement` has no samples) prints the corner figures only.
Each sample run writes `model_mc.txt` (worst |INL| and |DNL| of each model DAC) into its run folder.

Figures of the bench `model` in the sign-off run of the results above (commit 4d87475), each corner once
without mismatch and with its three samples: the model fed with block runs on the extracted core and the
other blocks' schematics. A range is over the three samples.

| figure | tt_27C_1v80 | ss_n40C_1v62 | ff_125C_1v98 |
|---|---|---|---|
| inl_yield_pct (row >= 99) | 100 | 100 | 100 |
| dnl_yield_pct (row >= 99) | 100 | 100 | 100 |
| inl025_yield_pct (stretch, >= 99) | 100 | 99.98 to 100 | 100 |
| fs_error_pct (row <= 2) | 0.016 | 0.068 | 0.19 |
| full scale, model / transistors | 510.1 / 510.0 uA | 462.1 / 461.8 uA | 562.8 / 561.7 uA |
| sigma_u_pct | 0.47 to 0.55 | 0.58 to 0.68 | 0.37 to 0.43 |
| inl_sigma_mid_lsb | 0.038 to 0.043 | 0.047 to 0.054 | 0.030 to 0.034 |
| dnl_sigma_carry_lsb | 0.026 to 0.030 | 0.033 to 0.037 | 0.021 to 0.024 |
| z_u_gohm | 34.9 | 38.2 | 11.7 |
| inl_load_lsb (Z_u and the load alone) | 0.0005 | 0.0004 | 0.0014 |
| r_ref_sheet_ohm_sq, r_ref_kohm | 324.6, 25.00 | 358.3, 27.59 | 294.2, 22.65 |
| supply_shift_lsb | 0.17 | 0.19 | 0.06 |
| noise_rms_lsb_10hz_5mhz (estimate) | 0.036 | 0.038 | 0.036 |
| noise_density_pa_rthz_1khz (estimate) | 276 | 286 | 284 |
| fs_error_sample_pct, against the sample's transistors | 0.04 to 1.30 | 0.12 to 1.53 | 0.22 to 1.44 |

`fs_error_pct` compares the model with the transistors at the corner without mismatch. Against one
mismatch draw the figure moved by up to 1.5 % in this run's nine samples (the full scale's own mismatch,
0.4 % sigma over 50 seeds, which the model leaves out). Slips made on a scratch copy of commit 85efcb3, with
the reference of that time, and run at tt without samples moved `fs_error_pct` from -0.28 % to -10.2 %
(replica of 9 units), +13.6 % (IBN mirror of 7 units against 8), -4.9 % (R_REF 102.53 um) and -2.3 %
(R_REF 105.30 um, 2 % short). A whole-unit slip in a mirror or replica moves it by 10 % or more; a resistor
slip shows once it passes about 2 %.

Z_u is read where the output sits lowest. Over the whole swing (0 to 0.51 V below VDDA) full scale moves
4.6 nA at ff_125C_1v98 in a DC sweep of the held level, so the single Z_u overstates the load's INL,
itself 0.0013 LSB there.

A bench run at one corner takes 160 to 300 s for a sample in CI (nine decks on one thread, each array draw a
19-point DC sweep that steers one cell at a time) and 10 to 17 s without one.
`make gradient` writes `build/model/gradient.md`, the INL and DNL that threshold gradients leave with the
placement of `layout/cs_array.tcl` and with a row-by-row one. The threshold moves 1 mV across the units
(linear) or from the centre to a corner (quadratic), and g_m/I_D = 8 /V from the plan's V_ov of 0.25 V.
Model figures, `make gradient` at 269032a:

| gradient (1 mV) | drawn INL | drawn DNL | row by row INL | row by row DNL |
|---|---|---|---|---|
| linear x | 0.0003 | 0.0003 | 0.0167 | 0.0296 |
| linear y | 0.0003 | 0.0003 | 0.2711 | 0.1240 |
| linear diagonal | 0.0000 | 0.0000 | 0.1345 | 0.0600 |
| quadratic | 0.0210 | 0.0135 | 0.0203 | 0.0142 |

The tests (`tests/test_model*.py`) hold the model to the specification's three known answers: Var INL(k) =
(N - k) k / N sigma^2 from its own Monte Carlo within sampling error (Cong and Geiger, "Formulation of INL
and DNL Yield Estimation in Current-Steering D/A Converters", section 2, eq. 5a), 0.15 % unit sigma from the
closed form at 14 bits and 99 %, and the carry variance of 31 sigma^2 for the 4+4 segmentation.

## Layout

![drawn leaves](doc/layout.png)

All six leaves are drawn, each by one Magic script with the kit's device generators, and every
whole-circuit bench simulates their extractions (capacitance only): the core `cs_array` (bottom left of the
picture), the switch driver `sw_drv` (19 copies abutted above the core's switch row), the bias block
`bias_casc` (top left), and in a column on the right, from the bottom, the reference's PMOS core `vi_ref`, the
OTA `ota_fc` and its bias `ota_bias`. The picture, `doc/layout.png` from `layout/leaves_png.py`, only places
the leaves as the floor plan has them: the top level and its tracks are not drawn yet, so no wire joins
them. Each script prints the centroid offset of every matched group it draws (0 um) and fails otherwise.

### Core

`layout/cs_array.tcl` draws the core in Magic with the kit's device generators: 16 x 16 unit tiles in a
ring of dummies, each 16-unit cell point-symmetric about the centre with four tiles a quadrant, bit 3 two a
quadrant, bit 2 one, bit 1 a diagonal pair and bit 0 at the centre; the script checks every centroid before
it draws. The 19 cascodes sit in a row at the top edge, one metal2 drain track per cell and column rises to a
metal3 bus per cell, and VBN runs along the rows on metal3. Above the cascodes, across the top VSSA strap that
taps their substrate, each cell's switch pair (nfet_01v8_lvt, L = 0.15 um, the widths of the schematic) sits
on the cell's column: both drains join the cascode's drain on a metal2 bar, which is the labelled cell node
c0 to c18, and the sources rise to the IOUTP and IOUTN buses, metal3 1 um wide and 2 um apart (0.51 mA/um at
full scale against the kit's 6.8 mA/um at 90 C). GP[N], GN[N], IOUTP and IOUTN are pins on the top edge,
where the driver row will abut; VSSA, VBN and VBC are there as before. The core is 427.0 x 137.4 um. The
full-scale VSSA drop to the farthest unit is 0.48 mV, computed by the script from the drawn straps and the
kit's metal1 sheet resistance, since the extraction carries capacitance only. `signoff run
signoff/cs_array.toml` passes DRC (KLayout and Magic), LVS and extraction, holds the array alone to the
unit-sigma row (`array_mc`, 50 seeds: 0.63, 0.82 and 0.48 % at tt, ss and ff; 0.75 % at ss_n40C_1v62 over
200 seeds, where the core of commit 3c466a6, without switches, read 0.69 % over the same seeds; the draws
differ, since the netlist now holds more devices) and runs `core_cap`, the capacitance of every cell node
and of both buses from AC probes on the extracted core at code 0x80 (`signoff run signoff/cs_array.toml` on
commit 1111afb and again in the CI runs of 4d87475 and 082c3e4, with the same figures; each ends SIGNOFF OPEN on
these three budgets):

| figure (core_cap, extracted) | tt_27C_1v80 | ss_n40C_1v62 | ff_125C_1v98 | budget |
|---|---|---|---|---|
| 16-unit cell node C[N] | 38.8 fF | 41.9 fF | 36.0 fF | |
| bit 3, 2, 1, 0 cell nodes | 21.8, 12.6, 8.8, 7.1 fF | 23.4, 13.5, 9.4, 7.6 fF | 20.2, 11.8, 8.2, 6.7 fF | |
| sum of the 19 cell nodes | 633 fF | 683 fF | 587 fF | 500 fF, missed |
| IOUTP bus | 197.5 fF | 197.4 fF | 249.7 fF | 200 fF, missed at ff |
| IOUTN bus | 202.4 fF | 202.0 fF | 257.1 fF | 200 fF, missed |

Of a 16-unit node's 38.8 fF, 10.5 fF is drawn wiring; the rest is the cascode's drain and C_gd and the
switch pair. At ff_125C_1v98 the on switches are in triode, so each bus also carries the nodes of the cells
that steer to it. The three budgets stay in `signoff/pending`; the layouts tried are in `doc/failures.md`.

### Switch driver

`layout/sw_drv.tcl` draws one driver, its master-slave latch and low-swing output stage, 21.00 x 24.40 um on
the core's 21 um cell pitch, so that 19 abut in a row: CLK (metal3), VDDA and VSSA (metal1) and VSWL (metal3)
run straight through from edge to edge, GP and GN are metal2 pins on the bottom edge at x = 4.105 and
10.495 um, where the core's 16-unit cells have their gate pins (cells 0 to 3, with fewer switch fingers, have
theirs 0.48 um inward: a jog for the top level), and D is on the top edge. Every PMOS is hvt, so the 19
drivers leak tens of nA at ff, 125 C with the clock stopped. The script prints the row's clock spine, 419 um
with a 20 um track from the clock buffer assumed, and its wire capacitance, 36.6 fF; each extracted driver
carries its own 21 um of it, so `spice/sw_bank.spice` keeps only that track's 1.75 fF as an estimate until the
top level is drawn. Three abutted copies are DRC clean in Magic and KLayout (a scratch check, not in CI).
`signoff/sw_drv.toml` runs DRC, LVS and extraction and the bench `drv_delay`, one driver into a 16-unit
cell's switch pair, with the rows `driver_delay` (CLK falling to the switch gates' crossing, at most 2 ns,
8 % of the settling row's 25 ns) and `driver_standby` (VDDA current with the clock held low in both states,
VSWL at its working level and at VDDA - 0.5 V, at most 26 nA: the 0.5 uA the drivers may take of the 2 uA
standby row).

### Bias

`layout/bias_casc.tcl` draws the bias block, 427.0 x 132.5 um on the core's own x range, with its pins on
the bottom edge: VBN at x = -2.1 um and VBC at 400.6 um, over the core's VBN and VBC pins, so straight tracks
join them past the ends of the driver row. The VBN replica (10 units), the V_ov diodes (4) and the follower
(20) are the array's own unit drawn as the array draws it (nfet_01v8 W/L 2.5/10, the same generator settings,
orientation and 21.0 x 5.5 um tile), in 7 x 9 tiles inside a ring of tied-off dummies, replica and diodes
with their centroids at the block's centre (checked by the script). The PMOS mirror PIC_IN, PIC_VOV and
PIC_VBC is one interleaved row of 26 fingers (W/L 20/8 um) with n-taps above and below, symmetric about its
centre; each res_high_po resistor is one serpentine device of the sheet's length, and the eleven MIMs sit on
top. `signoff/bias_casc.toml` runs DRC, LVS and extraction, the bench `bias_alone` (the block fed ideal
20, 10 and 10 uA, VBN loaded with 37 pF) and the row `replica_vds_margin` (the replica's drain above the
unit's V_dsat, at least 50 mV), and a planted layout fault (two replica gate vias left out) that its LVS
must catch.

### Reference core

`layout/vi_ref.tcl` draws the reference's degenerated PMOS core, 333.5 x 184.4 um, with its ports on the
bottom edge at its left end. The four degeneration resistors are 12 equal res_high_po segments (W 5.73 um,
L 54.1 um, as on the sheet) in one row with a dummy at each end, in the order A B C D C D D C D C B A
(RSR, RSN, RSC, RSS), so that RSR's and RSN's centroids coincide, and RSC's and RSS's; each group runs in
series on metal lanes above and below the row. RREF (440 um) and RSB are single serpentines from the kit's
generator beside it, their segment lengths set by extracting until the match gave the sheet's L. MR and MN
(eight W 80 um units each) alternate in one row in the order ABBA ABBA ABBA ABBA, with MC and MS (CDDC CDDC)
and MB1 on the same gate line; MRC, MNC, MCC, MSC and MDR follow in the next row in the same order, every unit
the same cell in the same orientation, and the script checks and prints every pair's centroid offset (0 um).
The cascodes' strips carry no metal over the fingers (contacted at their feet), and the gate line's seven
MIMs sit over the cascode row and the power-down devices, off the channel where the SENSE and IBN lines run:
both couple supply ripple into IBN otherwise (`doc/failures.md`). `signoff/vi_ref.toml` runs DRC, LVS and
extraction, the bench `vi_ref_ratio` (the block alone, its gate line servoed by the bench so that SENSE sits
on VREF, IBN at 0.80 V) with the row `ibn_mirror_ratio` (IBN over I_REF within 0.3 % of 1), and a planted
layout fault (RSN's chain ended on RSR's node) that its LVS must catch.

### OTA and its bias

`layout/ota_fc.tcl` draws the OTA, 140.3 x 339.8 um, in rows of single kit fingers with a tap strip under
and over each row, source and drain tracks below and gate tracks above, and every port as a metal4 pin at
the bottom edge. The input pair is 16 + 16 fingers of W 20 um in two rows, ABBA over BAAB, so the pair is a
cross-coupled quad; the load mirror and its cascodes (MLA/MLB, MLCA/MLCB), the folding cascodes and sinks
(MCA/MCB, MSA/MSB) and the sinks' degeneration (RSA/RSB, two straight halves each) are interleaved ABBA, and
every row has a dummy at each end. OUT carries 14.8 fF of wiring to VSSA, against the 0.14 pF the gate line
may have to quiet nodes. `layout/ota_bias.tcl` draws its self-starting bias, 244.6 x 182.4 um, with the
mirrors on VGP (MP1 to MP5, 1 2 3 4 5 5 4 3 2 1) and on VGN (MN2 with MN1, MN3 and MN5) interleaved about
their rows' centres, the resistors as serpentines from the kit's generator (their segment lengths set by
extracting until the match gave the sheet's L), the start-up timer's 32-device chain as a snake and CSX as
one MIM; the sheet draws MP1 to MP5 as two fingers of 2.5 um and MN1, MN3, MN5 as two of 2 um, as laid out.
`signoff/ota_fc.toml` runs DRC, LVS and extraction and the bench `ota_alone` (the OTA alone in unity
feedback through a level shift, OUT at the gate line's level) with the row `ota_systematic_offset` (at most
0.1 mV, missed at ff and in `signoff/pending` after three attempts); `signoff/ota_bias.toml` runs the bench
`obias_supply` with the row `ota_bias_supply_span` (the bias current's spread over a 1.62 to 1.98 V ramp, at
most 5 %).

## Decoder

`idac8_dec` turns the code into 15 thermometer lines, T[i] = 1 while D[7:4] > i, and passes D[3:0] to the
binary cells. A retiming register loads both on the rising CLK edge, half a period before the drivers' master
latches close on the falling edge. RST_N clears the register at once and is released through a two-stage
synchroniser, so the register holds code 0 for two rising edges after RST_N rises and loads from the third.

Its benches run in Icarus (`iverilog -g2012`), the simulator of the whole-circuit runs, because a four-state
simulator shows an unknown output as a mismatch where Verilator's two states would hide it.

| bench | what it does | figures |
|---|---|---|
| `logic_tb` (`rtl/tb/idac8_dec_tb.sv`) | 10 MHz clock, D moved at each falling edge; every code up and down, each thermometer boundary k*16-1 <-> k*16 both ways and from far codes, far jumps, 552 LFSR codes; three resets asserted and released between edges (in the high phase for three periods, within one low phase, across an edge). Outputs are compared with the bench's own model (a mask of D[7:4] ones) at each falling edge and just before each rising edge, and 0.5 ns after each reset edge | `mismatches = 0`, `vectors = 1444` (words compared), `checks = 2925` |
| `logic_reset` (`rtl/tb/idac8_dec_reset_tb.sv`) | power-up with RST_N, D and every register unknown and the clock running; RST_N asserted in the high phase; in reset D toggles between unknown and random codes and CLK is held unknown for 250 ns; release in the low phase; every output bit checked 10 ns after and 1 ns before each clock edge | `x_outputs = 0` in 63 checks |

A scratch copy of the RTL with the compare off by one (`msb >= i`) gave `mismatches = 2688`, the binary bits
reversed 1984, the thermometer rotated by one line 2464, the register's reset made synchronous 10 and a
one-stage synchroniser 6 (`logic_tb`, 1444 vectors each). The last two are invisible to the reset test;
a register without reset on B gave `x_outputs = 148` there and the synchronous register reset 57.

### Flow

`flow/run.sh` (`make flow`) takes the RTL through the kit's stock OpenROAD flow for sky130hd in
`build/flow` on at most two cores with `OR_SEED = 4711`, in a fixed 70 x 70 um die, then times the routed
block with OpenSTA one corner at a time from `6_final.odb` and the flow's `6_final.spef`, with a 5 % derate
(`set_timing_derate -early 0.95 -late 1.05`) and propagated clocks. The flow repairs with
`CORNERS = slow fast` and a 0.2 ns hold and setup margin.

- Slow corner: `ss_n40C_1v60`, the kit's nearest view below the 1.62 V supply floor. At 1.60 V the cold view
  is the slower one: the same routed block has 6.44 ns of setup slack there and 6.66 ns at `ss_100C_1v60`
  (`flow/sta.tcl` with each view, run once outside the bench). The kit has no Liberty view above 100 C, so the
  top of the 125 C range is not timed.
- Fast corner: `ff_n40C_1v95`, the nearest view to the 1.98 V ceiling. Hold slack is 0.32 ns there, 0.34 ns at
  `ff_100C_1v95` and 0.45 ns at `ff_n40C_1v76` (same runs). The 5 % derate covers the 30 mV between 1.95 V and
  1.98 V.
- Period: 20 ns against 100 ns in use (10 MHz). D changes at the falling edge and the outputs are captured at
  the next falling edge, so every path from or to a pin has half a period. Closing at 20 ns keeps that
  budget for a CLK duty cycle anywhere from 10 % to 90 %.
- Ports: D has an input delay of 0 to 1 ns after the falling edge (source edge and logic bridge); each output
  has 1 ns of output delay before the falling edge (bridge and kit buffer ahead of the master latch, the
  latch's own clock buffer delay not credited), 20 fF of load, 0.25 ns of clock uncertainty. RST_N is a
  false path into the synchroniser; the synchroniser's output is timed as recovery and removal at the
  register.

| figure | value | from |
|---|---|---|
| detailed router violations | 0 | `5_route_drc.rpt` and the router's last pass in `5_2_route.log` |
| worst setup slack, ss_n40C_1v60, derated | 6.44 ns (D[6] to the T[0] register) | `sta_slow.log` |
| worst hold slack, ff_n40C_1v95, derated | 0.32 ns (synchroniser, first to second stage) | `sta_fast.log` |
| cells, with port and clock buffers / with taps and fill too | 74 / 346 | `sta_slow.log` |
| standard cell area | 1046 um2, 43 % of the core (about 50 x 50 um) | `sta_slow.log` |
| routed netlist in the reset test, kit cell models, unit delays | `gate_x_outputs = 0` | `gate_reset.log` |
| routed netlist in the self-checking bench, same models | `gate_mismatches = 0`, `gate_vectors = 1444` | `gate_tb.log` |
| flow run time, 2 cores | 63 to 69 s in four runs; 71 s for the whole bench | `flow_seconds` |
| leakage of the routed decoder, ff_100C_1v95 (the kit's hottest fast view) / ff_n40C_1v95 | 0.706 uA / 0.0004 uA | `sta_hot.log`, `sta_fast.log`: OpenSTA's `report_power`, leakage over the view's 1.95 V (`leakage_hot_ua`, `leakage_fast_ua`, `make flow` on commit 32b1b19) |

The table's figures come from `signoff sim signoff/idac8.toml flow --corner tt_27C_1v80`, and the bench
table's from the `logic_tb` and `logic_reset` benches in the same way, run on commit 2b44ebe. The flow's own
`6_finish.rpt` gives the same 6.44 ns of setup slack. The flow inserted 3 hold buffers on the synchroniser's
output and no setup repair was needed. `flow/flow_figures.py` reads the reports and fails on a missing
report, an unread line of the router's report, a constraint warning or a disagreement between the router's
report and log. The GDS is not checked by KLayout's DRC or by LVS here. The decoder is RTL in the whole-circuit
benches, so its leakage is not in the `standby_current` row: in power-down the routed decoder adds the
leakage above, 0.71 uA at 100 C by the kit's Liberty (none is given at 125 C), which the `standby_current`
figures leave out.

![idac8_dec routed](doc/idac8_dec_routed.png)

`doc/idac8_dec_routed.png` is the flow's own `final_routing` picture, halved by `make flow_png`.

## Blocks

| block | kind | file |
|---|---|---|
| `ota_fc` | xschem leaf, drawn | `cells/ota_fc.sch`, `layout/ota_fc.tcl` |
| `vi_ref` | xschem leaf, drawn | `cells/vi_ref.sch`, `layout/vi_ref.tcl` |
| `bias_casc` | xschem leaf, drawn | `cells/bias_casc.sch`, `layout/bias_casc.tcl` |
| `ota_bias` | xschem leaf, drawn | `cells/ota_bias.sch`, `layout/ota_bias.tcl` |
| `cs_array` | xschem leaf, drawn | `cells/cs_array.sch`, `layout/cs_array.tcl` |
| `sw_drv` | xschem leaf, drawn | `cells/sw_drv.sch`, `layout/sw_drv.tcl` |
| `refgen` | SPICE | `spice/refgen.spice` |
| `sw_bank` | SPICE | `spice/sw_bank.spice` |
| `idac8` | SPICE top | `spice/idac8.spice` |
| `idac8_dec` | SystemVerilog | `rtl/idac8_dec.sv`, co-simulated through `rtl/idac8_dec_cosim.sv` |

### Ports of `idac8`

| port | direction | level |
|---|---|---|
| VDDA, VSSA | supply | 1.62 to 1.98 V, 0 V |
| VREF | input | 0.5 V, gate load only |
| CLK | input | CMOS, 10 MHz; the register loads on the rising edge, the switches move on the falling edge |
| RST_N | input | CMOS, asynchronous assert, synchronous release; the register then holds code 0 |
| PD | input | CMOS on VDDA, active high: reference, bias and array off; the decoder and the drivers' latches keep the code, which comes back when PD falls |
| D7..D0 | input | CMOS, sampled on the rising CLK edge |
| IOUTP | output | sinks code x I_LSB |
| IOUTN | output | sinks the rest of the full-scale current |

## Building and testing

The project needs the sky130A kit in `$PDK_ROOT`, ngspice 45 with XSPICE and its `ivlng` co-simulation
library, xschem, Magic, Icarus Verilog, Python 3 with numpy, scipy, pytest and matplotlib, KLayout's Python
module for the layout picture, and `signoff`, the sign-off tool installed on the design machines. `signoff`
is the project's sign-off: only a last line of SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has
every failing item listed in `signoff/pending`.

```
make                  # netlists, decoder, layout, then the whole circuit at tt: full scale, code error, margins
make test             # measurement tests (pytest), then signoff run on signoff/idac8.toml and each drawn leaf's configuration, side by side
make layout           # build/gds/CELL.gds of the six drawn leaves and the figures their scripts print
make crossings        # each block's shortest bench at the six crossings, outside CI (CROSS_JOBS=2)
make ripple_sweep     # transient ripple from 0.3 to 20 MHz beside the .ac curve, outside CI (doc/ripple_sweep.md)
make slowramps        # 10 us, 100 us and 1 ms supply ramps and a brown-out, outside CI
make gradient         # build/model/gradient.md: INL from threshold gradients, drawn and row-by-row placement
make logic_tb         # the decoder's self-checking bench in Icarus
make logic_reset      # the decoder's reset test in Icarus
make flow             # the decoder through the stock OpenROAD flow, then OpenSTA: timing, and leakage at the fast corners
make flow_png         # doc/idac8_dec_routed.png from the flow's routing picture
make sheets-equal REF=<commit>   # each leaf sheet's netlist against the same sheet at REF, device by device
signoff sim signoff/idac8.toml staircase --corner tt_27C_1v80    # one bench at one corner
$PYTHON_EXE layout/leaves_png.py                                 # doc/layout.png: the drawn leaves in one picture
make datasheet SIGNOFF_RUN=build/signoff/idac8                 # doc/datasheet.md and doc/ds_*.png from a sign-off run
```

`make test` is the test command that CI runs (`.ci/run`).

The benches are plain ngspice decks in `benches/`. Those that need a waveform measurement write their
waveforms and leave the figure to a short Python script beside them (`benches/post_*.py`, built on
`benches/measure.py`); `tests/` checks those scripts on signals with known answers. Every bench reads the
current in the 1 kohm of the load (`Vrp`), which is the bridge's own current; the pin current adds the
edge currents of the 2 pF and is printed by `ripple` as `pin_ripple_lsb` for reference. Planted faults live
in `tests/faults/`, each a patch whose first lines say it is a deliberate test bug, applied by `signoff` to a
copy: a drain via left out of the array, which the array's LVS must catch (`signoff/cs_array.toml`); the
gate line's compensation MIM drawn a tenth of its side, which `ota_phase_margin` must catch; the gate line's
MIM returned to VSSA, which `reference_supply_ripple` must catch; the IBN mirror's degeneration segments a
tenth short, which `model_fs_agreement` must catch (these three patch the sheet and the layout script of
`vi_ref` together, so that its match passes and the slip reaches the simulated extraction); the start-up injector left
armed in power-down, which `standby_current` must catch (the sheet and the layout script of `ota_bias` together); and the decoder's thermometer compare off by one,
which `logic_bench` must catch (these five in `signoff/idac8.toml`); two replica gate vias left out of the
drawn bias, which its LVS must catch (`signoff/bias_casc.toml`); RSN's chain ended on RSR's node in the drawn
reference, which its LVS must catch (`signoff/vi_ref.toml`).

## Run times

Wall time of each simulation in the sign-off run of the results above (commit aefb026), inside `.ci/run` on
8 cores with every configuration's sign-off side by side, the kit's model set-up included (from each run
folder's file times, first file to last; the leaves' own runs from the stage times their sign-off logs
print). `.ci/run` took 40 min 55 s on a clean clone with an empty HOME (`make test` 2446 s, of which pytest
46 s). The idac8 simulations add up to 15132 s, its five planted faults' reruns to 806 s, and the leaves'
own spec and fault runs to 217 s: 16155 s, 269 min summed over single-thread runs on 8 loaded cores.

| bench | simulated | tt_27C_1v80 | ss_n40C_1v62 | ff_125C_1v98 |
|---|---|---|---|---|
| staircase | 25.95 us | 1058 s | 1166 s | 1068 s |
| startup | 15 us | 612 s | 608 s | 594 s |
| supply | 10 us | 398 s | 395 s | 394 s |
| settle | 2.46 us | 304 s | 329 s | 283 s |
| ripple | 5 us | 248 s | 248 s | 228 s (243 s at 1.62 V) |
| ripple10 | 2.5 us | 187 s | 192 s | 189 s |
| powerdown | 30 us, clock stopped after 1.25 us | 130 s | 133 s | 132 s |
| function | 1.56 us | 106 s | 107 s | 107 s |
| power | 1.5 us | 74 s | | |
| powercycle | 80 us, clock held | 63 s | 61 s | 76 s |
| startup_vref | 35 us, clock held | 31 s | 25 s | 35 s |
| bias_order | 110 us, bias and core, clock held | 33 s | 27 s | 25 s |
| vref | 60 ms ramp of VREF at reltol 1e-5 | 51 s | 65 s | 37 s |
| compliance | 20 ms ramp of IOUTP at reltol 1e-5, and the temperature sweep | 39 s | 57 s | 48 s |
| loop | .ac | 5 s | 5 s | 4 s |
| psr | .ac | 9 s | 8 s | 6 s |
| model | nine block decks a sample, then 10,000 model DACs | 3310 s for its 12 runs, at most 547 s (4 runs stopped early) | | |
| unit_mc | an operating point and a 15 us transient, 50 seeds a corner | 1511 s for all 150 runs, at most 29 s | | |
| flow | the decoder through OpenROAD and OpenSTA | 67 s, no corner | | |
| logic_tb, logic_reset | Icarus | under 1 s each, no corner | | |
| faults | `loop` 32 s and 26 s for three corners, `model` 165 s, `powerdown` 583 s | 806 s | | |
| leaves' own sign-offs | spec and fault runs: `cs_array` 91 s, `vi_ref` 55 s, `sw_drv` 27 s, `bias_casc` 25 s, `ota_bias` 11 s, `ota_fc` 8 s | 217 s | | |

Every DC operating point of the reference falls back to gmin stepping in ngspice, about 600 to 1100 Newton
iterations at the CI corners (`doc/failures.md`: the start-up injector's and the slew assist's loops stall
plain Newton). The two DC sweeps, `compliance` and `vref`, are now slow transient ramps (7 to 17 s a corner,
against 122 to 391 s as sweeps), and `unit_mc` reads code 255 at the end of a transient from code 1's
operating point; only the model's block runs remain DC sweeps, a fifth of the CPU time.

The staircase is the critical path. A run of its first 2.65 us alone at tt (schematic array, `rusage all`)
took 53 s: 71 % in device evaluation (matrix load) of about 650 transistors, 11 % in LU factorisation, 3 %
in solving, 2 % in truncation-error control and 12 % elsewhere; 4651 time points were accepted and 725
rejected, at 4.1 Newton iterations a point. The co-simulated decoder and its bridges alone took 0.1 s over
the same 2.65 us, and the deck saves two currents only, so neither co-simulation nor saved nodes is worth
cutting. Lifting the 1 ns step cap to 2 ns removed a quarter of the time points but only 9 % of the time,
since the clock edges set the step.

### Time-step override

Any XSPICE device (the co-simulated decoder and its bridges) makes ngspice take every time step at
trtol = 1; `set xtrtol=7` in a deck's control block overrides it. A bench uses the override only where its
row figures moved by less than a tenth of their margin at all three corners. The runs without it are the CI
run of 082c3e4, whose circuits are those of commit db7c0ab; the runs with it are scratch copies of the four
decks with the one line added, run on db7c0ab (`signoff sim`, one corner each).

| bench | row figure | without, tt / ss / ff | with, tt / ss / ff | a tenth of the margin | override |
|---|---|---|---|---|---|
| staircase | inl_sys (LSB) | 0.001955 / 0.002732 / 0.001517 | 0.0019552 / 0.0027323 / 0.0015178 | 0.025 | yes |
| staircase | dnl_sys (LSB) | 0.002063 / 0.002833 / 0.001439 | 0.0020624 / 0.0028331 / 0.0014389 | 0.025 | |
| startup | startup (us) | 6.176 / 7.101 / 5.814 | 6.1766 / 7.1013 / 5.8145 | 0.29 | yes |
| startup | startup_peak | 1.000 / 1.000 / 1.000 | 1.0000 / 1.0000 / 1.0001 | 0.005 | |
| supply | supply_shift (LSB) | 0.1840 / 0.2108 / 0.07100 | 0.18404 / 0.21075 / 0.070999 | 0.079 | yes |
| settle | settling (ns) | 13.81 / 14.62 / 13.52 | 13.754 / 14.650 / 13.425 | 1.04 | no |

`settle` is left without it: its row moved by 0.1 ns at most, but the switching-glitch areas that the
datasheet gives from the same run moved by up to 3.5 pV s (0x7F to 0x80, net: 1.20 / 2.14 / -0.38 pV s
against 2.40 / 5.67 / -0.37 pV s), and the glitch has no margin to judge them by. At tt the staircase ran
in 23.6 min with the override against 30.0 min without, both at once on the same machine; `function` at tt
took 97 s against 131 s and moved no row figure by more than 2e-5 of its margin, but was measured at one
corner only and is left without it.

## Documents

- `doc/design_review.rst`: the design review findings, their severity, fix and the run that covers each.
- `doc/datasheet.md`: the datasheet, generated by `make datasheet` from the last sign-off run, with its plots
  `doc/ds_*.png`.
- `doc/crossings.md`: the crossings of the specification's ranges and the slow supply ramps.
- `doc/ripple_sweep.md`: transient supply ripple from 0.3 to 20 MHz beside the .ac curve (`make ripple_sweep`).
- `doc/failures.md`: design failures met, with cause and fix.
- `signoff/pending`: every row, cell and fault of the specification not met or not built yet.
