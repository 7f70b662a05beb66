# idac8

idac8 is an 8-bit current-steering DAC on SKY130 (sky130A) that sets the excitation current of a resistive
sensor bridge: 255 steps of 2 uA, 510 uA full scale, updated at 10 MS/s, on one 1.62 to 1.98 V supply over
-40 to 125 C. The four code MSBs drive 15 thermometer cells of 16 units and the four LSBs drive binary cells
of 8, 4, 2 and 1 units, so the mid-scale carry switches no more than one 16-unit cell against the
binary cells. A folded-cascode OTA, biased from its own self-starting reference, drives the gate line of a
source-degenerated lvt PMOS reference and its mirrors, and so forces VREF across a res_high_po resistor to set
the reference current; the unit current follows the same poly, untrimmed. The core (the unit array, its
cascodes and its 19 switch pairs), the switch driver and the bias block are drawn, the core in common-centroid
order and the bias's replica from the array's own unit, and every whole-circuit bench simulates their
extractions. At power-up the bias block holds VBN at VSSA until the cascode bias is up, so full scale rises
without overshoot. A power-down input PD turns the reference, the bias and the array off while the decoder
and the drivers' latches keep the code, which comes back with the current when PD falls.

The unit source is sized by closed-form yield. The relative sigma of a unit must satisfy
sigma/I <= 1/(2C*sqrt(2^N)) with C = inverse-normal((1+Y)/2), which is 1.21 % for 8 bits at 99 % yield.
We size for 0.7 % with the A_VT measured on the kit (see `cells/cs_array.sch`).

```
 VREF, PD --[refgen: ota_bias + ota_fc + vi_ref]-- IBN 20 uA, IBC 10 uA, IBS 10 uA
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

Every figure below comes from the sign-off run inside `.ci/run` on a clean clone of commit 4d87475, run with
an empty HOME (`signoff run signoff/idac8.toml`, tt_27C_1v80, ss_n40C_1v62 and ff_125C_1v98), in which the
drawn core `cs_array` (units, cascodes and switch pairs) is simulated from its extraction (capacitance only)
and every other block from its schematic. The run ended SIGNOFF PASS, with its four planted faults caught;
`benches/check_extracted.py` found the extracted core in 200 of 200 runs. The model rows are the error model
fed block runs of the same corner; the logic and flow rows are the decoder's own benches, which have no
analog corner. signoff's own table calls the transistor rows "met on the schematic" because the
configuration is of kind models (`signoff/pending`, row `extracted_label`). The limits are the
specification's; the rows named `reference_*`, `startup_peak`, `powerup_peak`, `brownout_peak`,
`bias_order_*`, `output_compliance` and `ripple_1mhz_ff_1v62` are the project's own.

| row | limit | tt_27C_1v80 | ss_n40C_1v62 | ff_125C_1v98 | from |
|---|---|---|---|---|---|
| unit_sigma: unit current sigma, 50 seeds | <= 1.2 % | 0.50 % | 0.63 % | 0.40 % | extracted core |
| inl_sys: systematic INL, 256-code staircase | <= 0.25 LSB | 0.0021 LSB | 0.0028 LSB | 0.0014 LSB | extracted core |
| dnl_sys: systematic DNL, same staircase | <= 0.25 LSB | 0.0021 LSB | 0.0028 LSB | 0.0014 LSB | extracted core |
| inl_yield: INL <= 0.5 LSB at 99 % yield, 3 seeds | >= 99 % | 100 % | 100 % | 100 % | model |
| dnl_yield: DNL <= 0.5 LSB at 99 % yield, 3 seeds | >= 99 % | 100 % | 100 % | 100 % | model |
| supply_shift: full scale over VDDA 1.62 to 1.98 V | <= 1 LSB | 0.19 LSB | 0.21 LSB | 0.07 LSB | extracted core |
| ripple_1mhz: 100 mV, 1 MHz on VDDA | <= 1 LSB | 0.37 LSB | 0.46 LSB | 0.33 LSB | extracted core |
| ripple_1mhz_ff_1v62: the same at 1.62 V (crossing (b)) | <= 1 LSB | | | 0.35 LSB | extracted core |
| settling: mid-scale steps to 0.5 LSB | <= 25 ns | 13.2 ns | 13.6 ns | 13.1 ns | extracted core |
| power: full scale, 10 MS/s, loads included | <= 2.2 mW | 1.22 mW | | | extracted core |
| ota_phase_margin: reference loop | >= 60 deg | 74.8 deg | 81.4 deg | 69.6 deg | schematic |
| reference_gain_margin: reference loop | >= 10 dB | 15.8 dB | 18.2 dB | 18.0 dB | schematic |
| startup: 1 us supply ramp to full scale within 1 LSB | <= 10 us | 6.0 us | 7.0 us | 5.6 us | extracted core |
| startup_peak: highest full scale in that start, over final | <= 1.05 | 1.0000 | 1.0000 | 1.0000 | extracted core |
| powerup_peak: 10 us ramp, clock held | <= 1.05 | 1.030 | 1.000 | 1.012 | extracted core |
| brownout_peak: 10 us at 0 V and back, clock held | <= 1.05 | 1.0002 | 1.0004 | 1.0000 | extracted core |
| bias_order_late_peak: IBC and IBS 5 us after IBN | <= 1.05 | 1.000 | 1.000 | 1.000 | extracted core |
| bias_order_slow_peak: IBC and IBS over 40 us | <= 1.05 | 1.01 | 1.02 | 1.01 | extracted core |
| reference_bias_start: OTA bias after a 1 us ramp, VREF at 0 V | <= 8 us | 1.33 us | 1.60 us | 1.38 us | extracted core |
| reference_late_start: full scale after VREF arrives 20 us late | <= 8 us | 5.50 us | 6.38 us | 4.31 us | extracted core |
| reference_startup_idle: injector current once started | <= 100 nA | 0.03 nA | 0.000004 nA | 22.9 nA | extracted core |
| reference_headroom: reference devices at VDDA 1.52 V | >= 50 mV | 72 mV | 60 mV | 69 mV | schematic |
| reference_ota_output: OTA output inside its stack at 1.52 V | >= 50 mV | 72 mV | 60 mV | 69 mV | schematic |
| reference_vref_zero: full scale at VREF = 0 V | <= 1 LSB | 0.00005 LSB | 0.0002 LSB | 0.016 LSB | extracted core |
| reference_supply_ripple: IBN's share of 1 MHz ripple (.ac) | <= 2 LSB | 0.61 LSB | 0.85 LSB | 0.57 LSB | schematic |
| reference_fs_mismatch: sigma/mean of full scale, 50 seeds | <= 0.5 % | 0.39 % | 0.43 % | 0.38 % | extracted core |
| output_compliance: lowest IOUTP within 0.5 LSB | <= 0.95 V | 0.497 V | 0.444 V | 0.889 V | extracted core |
| model_fs_agreement: model against transistors, no mismatch | <= 2 % | 0.016 % | 0.068 % | 0.19 % | model |
| fs_current_tt: full-scale current | 504.9 to 515.1 uA | 510.01 uA | | | extracted core |
| function: code error over twelve codes | <= 0.5 LSB | 0.003 LSB | 0.003 LSB | 0.008 LSB | extracted core |
| logic_bench, logic_bench_vectors, logic_reset | 0 mismatches, >= 256 vectors, 0 unknown | 0, 1444, 0 | | | RTL in Icarus |
| flow_route, flow_setup, flow_hold | 0 violations, slack >= 0 | 0; 6.44 ns at ss_n40C_1v60; 0.32 ns at ff_n40C_1v95 (20 ns clock, 5 % derate) | | | routed decoder |
| inl_yield_025 (stretch): INL <= 0.25 LSB at 99 % | >= 99 % | 100 % | 99.98 to 100 % | 100 % | model |
| ripple_10mhz (stretch): 100 mV, 10 MHz on VDDA | <= 2 LSB | 1.47 LSB | 1.83 LSB | 1.20 LSB | extracted core |

The reference's OTA drives the gate line of a degenerated lvt PMOS reference (eight units of W/L 80/2 um,
each over 6.25 kohm of res_high_po) and of its IBN, IBC and IBS mirrors, so no diode or follower sits in the
reference branch. IBN/I_REF is the ratio of two equal resistors. Full scale at VREF = 0 V is zero to within
0.016 LSB (a VREF detector holds the gate line at VDDA and shunts IBN while VREF is low); I_FS/VREF stays
within 1 % of its value at 0.5 V from VREF = 0.28, 0.36 and 0.36 V at tt, ss and ff up to 0.6 V, the
sweep's end (`vref`). Over 50 mismatch seeds of `unit_mc` full scale moves with sigma 0.39, 0.43 and
0.38 % of its mean; of that the OTA's offset is 0.19 % (0.94 mV, 60 seeds of a scratch deck at tt,
schematic), above its 0.16 % share of the budget (`signoff/pending`).

At power-up the bias block holds the replica's gate, and with it VBN, at VSSA until VBC has passed about
0.6 to 0.7 V, so the array's cascodes conduct before its units; an lvt keeper takes IBN round the replica's
cascode while that cascode is starved, and VBN reaches the array through 7 kohm (0.52 us with the array's
gates). Before the hold, full scale peaked at 750, 1265 and 567 uA at tt, ss and ff during the 1 us ramp of
`startup` (run of 244be00); now the peak is the final value. `powercycle` runs reference, bias and core with
the clock held; `bias_order` feeds the bias block and core their three input currents through resistors
from stepped sources, so that the order does not depend on the reference's timing. The start was run at
full-scale code only. During a brown-out VSWL, which is decoupled to VDDA, is pulled to about -0.45 V for
the fall of VDDA (read in `powercycle` at ss_n40C_1v62); no row bounds it.

The stack, bias and driver figures are printed by `function` at every corner:

| figure | tt_27C_1v80 | ss_n40C_1v62 | ff_125C_1v98 |
|---|---|---|---|
| unit V_DS above V_ov + 0.1 V, worst cell | 166 mV | 178 mV | 129 mV |
| cascode V_DS above V_ov + 0.1 V, worst cell | 416 mV | 223 mV | 588 mV |
| bias devices, least V_DS - V_dsat | 193 mV | 227 mV | 90 mV |
| off-switch V_GS, worst cell (<= -0.2 V) | -0.28 V | -0.28 V | -0.25 V |
| switch gate crossing, turning on / off | 1.79 / 1.77 V | 1.61 / 1.39 V | 1.98 / 1.97 V |
| driver delay from the CLK pin | 0.85 ns | 1.20 ns | 0.71 ns |
| register data at the master after the slave closes | 0.47 ns | 0.56 ns | 0.49 ns |
| VSWL | 0.78 V | 0.52 V | 1.09 V |
| unit margin, least of 50 mismatch seeds (`unit_mc`) | 137 mV | 147 mV | 102 mV |
| static clock feedthrough (`ripple`, static_glitch_lsb) | 0.016 LSB | 0.015 LSB | 0.008 LSB |
| VBC p-p under the 1 MHz ripple | 4.3 mV | 4.9 mV | 4.8 mV |

The crossings of the specification's ranges, which CI's corners leave out, are run by `make crossings`
and recorded in `doc/crossings.md`. On the circuits of this run every project row is met at the six
crossings: the reference's least margin is 60 mV (at (f)), a late VREF settles within 6.6 us (at (c)),
ripple_1mhz is at most 0.48 LSB, the start-up peaks at most 1.023 times final and the compliance is at most
0.60 V. The model bench, run there with two samples at commit 95cece0 on the earlier reference, kept every
yield at 100 %.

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

## Layout of the core

![cs_array](doc/cs_array.png)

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
commit 1111afb and again in the CI run of 4d87475, with the same figures; both end SIGNOFF OPEN on these three budgets):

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

The table's figures come from `signoff sim signoff/idac8.toml flow --corner tt_27C_1v80`, and the bench
table's from the `logic_tb` and `logic_reset` benches in the same way, run on commit 2b44ebe. The flow's own
`6_finish.rpt` gives the same 6.44 ns of setup slack. The flow inserted 3 hold buffers on the synchroniser's
output and no setup repair was needed. `flow/flow_figures.py` reads the reports and fails on a missing
report, an unread line of the router's report, a constraint warning or a disagreement between the router's
report and log. The GDS is not checked by KLayout's DRC or by LVS here.

![idac8_dec routed](doc/idac8_dec_routed.png)

`doc/idac8_dec_routed.png` is the flow's own `final_routing` picture, halved by `make flow_png`.

## Blocks

| block | kind | file |
|---|---|---|
| `ota_fc` | xschem leaf | `cells/ota_fc.sch` |
| `vi_ref` | xschem leaf | `cells/vi_ref.sch` |
| `bias_casc` | xschem leaf, drawn | `cells/bias_casc.sch`, `layout/bias_casc.tcl` |
| `ota_bias` | xschem leaf | `cells/ota_bias.sch` |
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
make test             # measurement tests (pytest), then signoff run on each drawn leaf's configuration and on signoff/idac8.toml
make layout           # build/gds/{cs_array,sw_drv,bias_casc}.gds and the figures their scripts print
make crossings        # each block's shortest bench at the six crossings, outside CI (CROSS_JOBS=2)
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
MIM returned to VSSA, which `reference_supply_ripple` must catch; the IBN mirror's degeneration resistor a
tenth short, in a block that is not drawn, which `model_fs_agreement` must catch; the start-up injector left
armed in power-down, which `standby_current` must catch; and the decoder's thermometer compare off by one,
which `logic_bench` must catch (these five in `signoff/idac8.toml`); two replica gate vias left out of the
drawn bias, which its LVS must catch (`signoff/bias_casc.toml`).

## Run times

Wall time of each simulation in the sign-off run of the results above, inside `.ci/run` on 8 cores with
every bench's corners side by side, the kit's model set-up included (from the run folders' file times).
`.ci/run` took 29 min 27 s on a clean clone with an empty HOME (`make test` 1763 s, of which pytest 41 s;
a few short scratch decks ran beside it). The idac8 simulations add up to 11446 s (191 min) of CPU and the
array's own sign-off to 192 s.

| bench | simulated | tt_27C_1v80 | ss_n40C_1v62 | ff_125C_1v98 |
|---|---|---|---|---|
| staircase | 25.95 us | 971 s | 994 s | 936 s |
| startup | 15 us | 393 s | 418 s | 382 s |
| supply | 10 us | 315 s | 307 s | 282 s |
| compliance | DC sweep of IOUTP, 201 points at reltol 1e-5 | 256 s | 391 s | 195 s |
| settle | 2.46 us | 199 s | 209 s | 188 s |
| ripple | 5 us | 165 s | 142 s | 140 s (150 s at 1.62 V) |
| vref | DC sweep | 162 s | 345 s | 122 s |
| ripple10 | 2.5 us | 98 s | 99 s | 99 s |
| function | 1.56 us | 71 s | 75 s | 57 s |
| power | 1.5 us | 52 s | | |
| powercycle | 80 us, clock held | 24 s | 22 s | 29 s |
| startup_vref | 35 us, clock held | 19 s | 12 s | 26 s |
| bias_order | 110 us, bias and core, clock held | 15 s | 16 s | 18 s |
| loop | .ac | 2 s | 2 s | 2 s |
| model | nine block decks a sample, then 10,000 model DACs | 13 s, samples 181 to 188 s | 17 s, 242 to 302 s | 10 s, 161 to 189 s |
| unit_mc | two DC points, 50 seeds a corner | 1082 s for all 150 runs | | |
| flow | the decoder through OpenROAD and OpenSTA | 63 s, no corner | | |
| logic_tb, logic_reset | Icarus | under 1 s each, no corner | | |

Every DC point of the reference (an operating point or a sweep step) needs dynamic gmin stepping in ngspice,
about 700 Newton iterations a point (about 260 with the reference before Revision 3), so the benches made
of DC points (`model`, `unit_mc`, `compliance`, `vref`) now take 45 % of the CPU time; the cause in the
reference's sheets was not found.

The staircase is the critical path. A run of its first 2.65 us alone at tt (schematic array, `rusage all`)
took 53 s: 71 % in device evaluation (matrix load) of about 650 transistors, 11 % in LU factorisation, 3 %
in solving, 2 % in truncation-error control and 12 % elsewhere; 4651 time points were accepted and 725
rejected, at 4.1 Newton iterations a point. The co-simulated decoder and its bridges alone took 0.1 s over
the same 2.65 us, and the deck saves two currents only, so neither co-simulation nor saved nodes is worth
cutting. Lifting the 1 ns step cap to 2 ns removed a quarter of the time points but only 9 % of the time,
since the clock edges set the step. On a 2-core machine the run would take about 100 minutes of wall time.

## Documents

- `doc/design_review.rst`: the design review findings, their severity, fix and the run that covers each.
- `doc/datasheet.md`: the datasheet, generated by `make datasheet` from the last sign-off run, with its plots
  `doc/ds_*.png`.
- `doc/crossings.md`: the crossings of the specification's ranges and the slow supply ramps.
- `doc/failures.md`: design failures met, with cause and fix.
- `signoff/pending`: every row, cell and fault of the specification not met or not built yet.
