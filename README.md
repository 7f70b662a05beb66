# idac8

idac8 is an 8-bit current-steering DAC on SKY130 (sky130A) that sets the excitation current of a resistive
sensor bridge: 255 steps of 2 uA, 510 uA full scale, updated at 10 MS/s, on one 1.62 to 1.98 V supply over
-40 to 125 C. The four code MSBs drive 15 thermometer cells of 16 units and the four LSBs drive binary cells
of 8, 4, 2 and 1 units, so the mid-scale carry switches no more than one 16-unit cell against the
binary cells. A folded-cascode OTA, biased from its own self-starting reference, forces VREF across a res_high_po
resistor to set the reference current, and the unit current follows the same poly, untrimmed. The unit
array is drawn in common-centroid order and every whole-circuit bench simulates its extraction.

The unit source is sized by closed-form yield. The relative sigma of a unit must satisfy
sigma/I <= 1/(2C*sqrt(2^N)) with C = inverse-normal((1+Y)/2), which is 1.21 % for 8 bits at 99 % yield.
We size for 0.7 % with the A_VT measured on the kit (see `cells/cs_array.sch`).

```
 VREF --[refgen: ota_bias + ota_fc + vi_ref]-- IBN 20 uA, IBC 10 uA, IBS 10 uA
                                        |
                              [bias_casc]-- VBN (filtered), VBC (tracks the unit V_ov), VSWL (cell node - 0.3 V)
                                        |
 D[7:0], CLK, RST_N --[idac8_dec, d_cosim]-- T[14:0], B[3:0] --> kit buffers
                                        |
 CLK --> kit clock buffers --> [sw_bank: 19 x sw_drv, master-slave latch + low-swing output stage + lvt switch pair]
                                        |  C[18:0] (cell cascode drains)
                              [cs_array: 255 nfet_01v8 units + 19 cascodes, drawn and extracted]
                                        |
                                 IOUTP, IOUTN (1 kohm || 2 pF to VDDA each)
```

## Results

Every figure below comes from the sign-off run inside `.ci/run` on a clean clone of commit 9141f7a
(`signoff run signoff/idac8.toml`, tt_27C_1v80, ss_n40C_1v62 and ff_125C_1v98), in which the drawn
`cs_array` is simulated from its extraction (capacitance only) and every other block from its schematic.
signoff's own table calls these rows "met on the schematic" because the configuration is of kind models;
`benches/check_extracted.py` confirms after each run that all 179 runs simulated the extracted array
(`signoff/pending`, row `extracted_label`). The limits are the specification's.

| row | limit | tt_27C_1v80 | worst of the three corners | from |
|---|---|---|---|---|
| unit_sigma: unit current sigma, 50 seeds | <= 1.2 % | 0.48 % | 0.60 % (ss_n40C_1v62) | extracted array |
| inl_sys: systematic INL, 256-code staircase | <= 0.25 LSB | 0.0008 LSB | 0.0018 LSB (ff_125C_1v98) | extracted array |
| dnl_sys: systematic DNL, same staircase | <= 0.25 LSB | 0.0003 LSB | 0.0004 LSB (ff_125C_1v98) | extracted array |
| inl_yield: INL <= 0.5 LSB at 99 % yield | >= 99 % | not built (model) | | model |
| dnl_yield: DNL <= 0.5 LSB at 99 % yield | >= 99 % | not built (model) | | model |
| supply_shift: full scale over VDDA 1.62 to 1.98 V | <= 1 LSB | 0.31 LSB | 0.40 LSB (ff_125C_1v98) | extracted array |
| ripple_1mhz: 100 mV, 1 MHz on VDDA | <= 1 LSB | 0.37 LSB | 0.47 LSB (ss_n40C_1v62) | extracted array |
| ripple_1mhz_ff_1v62: the same at ff, 125 C, 1.62 V (crossing (b)) | <= 1 LSB | | 0.38 LSB | extracted array |
| settling: mid-scale steps to 0.5 LSB | <= 25 ns | 12.7 ns | 13.1 ns (ss_n40C_1v62) | extracted array |
| power: full scale, 10 MS/s, loads included | <= 2.2 mW | 1.19 mW | typical corner only | extracted array |
| ota_phase_margin: reference loop | >= 60 deg | 80.8 deg | 68.7 deg (ff_125C_1v98) | schematic |
| reference_gain_margin: reference loop | >= 10 dB | 15.0 dB | 15.0 dB (tt_27C_1v80) | schematic |
| startup: 1 us supply ramp to full scale within 1 LSB | <= 10 us | 6.3 us | 8.2 us (ss_n40C_1v62) | extracted array |
| reference_bias_start: OTA bias after a 1 us ramp, VREF at 0 V | <= 8 us | 1.17 us | 1.36 us (ss_n40C_1v62) | extracted array |
| reference_late_start: full scale after VREF arrives 20 us late | <= 8 us | 4.2 us | 6.1 us (ss_n40C_1v62) | extracted array |
| reference_startup_idle: injector current once started | <= 100 nA | 0.03 nA | 22.9 nA (ff_125C_1v98) | extracted array |
| reference_drain_level: follower drain at VDDA 1.62 V | >= 0.8 V | 1.07 V | 0.87 V (ss_n40C_1v62) | extracted array |
| reference_headroom: reference devices at VDDA 1.52 V | >= 50 mV | 84 mV | -14.5 mV (ff_125C_1v98), missed | extracted array |
| model_fs_agreement: model against transistors | <= 2 % | not built (model) | | model |
| fs_current_tt: full-scale current | 504.9 to 515.1 uA | 510.57 uA | typical corner only | extracted array |
| function: code error over twelve codes | <= 0.5 LSB | 0.005 LSB | 0.011 LSB (ff_125C_1v98) | extracted array |
| logic_bench, logic_bench_vectors, logic_reset | 0 mismatches, >= 256 vectors, 0 unknown | not built | | logic |
| flow_route, flow_setup, flow_hold | 0 violations, slack >= 0 | not built | | flow |
| inl_yield_025 (stretch): INL <= 0.25 LSB at 99 % | >= 99 % | not built (model) | | model |
| ripple_10mhz (stretch): 100 mV, 10 MHz on VDDA | <= 2 LSB | 1.47 LSB | 1.80 LSB (ss_n40C_1v62) | extracted array |

Every binding transistor row is met at the three corners with the extracted array. The rows named
`reference_*` and `ripple_1mhz_ff_1v62` are the project's own. `reference_headroom` misses at ff, 125 C:
the lvt threshold falls to 0.19 V there and the cascoded mirror diode cannot keep both its devices 50 mV
above V_dsat (`docs/failures.md`); it stays in `signoff/pending`. Full scale at VREF = 0 V is not zero,
because the native follower still conducts with its gate at the OTA's output floor: the `vref` bench reads
73.6, 25.8 and 195.9 uA at tt, ss and ff; I_FS/VREF stays within 1 % of its value at 0.5 V from VREF =
0.22, 0.13 and 0.33 V up to 0.6 V, the sweep's end.

The stack, bias and driver figures are printed by `function` at every corner:

| figure | tt_27C_1v80 | ss_n40C_1v62 | ff_125C_1v98 |
|---|---|---|---|
| unit V_DS above V_ov + 0.1 V, worst cell | 166 mV | 179 mV | 131 mV |
| cascode V_DS above V_ov + 0.1 V, worst cell | 415 mV | 229 mV | 579 mV |
| bias devices, least V_DS - V_dsat | 193 mV | 225 mV | 88 mV |
| on-switch V_GS - V_th | 43 mV | 12 mV | 120 mV |
| off-switch V_GS, worst cell (<= -0.2 V) | -0.28 V | -0.29 V | -0.24 V |
| switch gate crossing, turning on / off | 1.79 / 1.78 V | 1.61 / 1.40 V | 1.97 / 1.97 V |
| driver delay from the CLK pin | 0.84 ns | 1.20 ns | 0.70 ns |
| register data at the master after the slave closes | 0.52 ns | 0.56 ns | 0.47 ns |
| VSWL | 0.78 V | 0.52 V | 1.08 V |
| unit margin, least of 50 mismatch seeds (`unit_mc`) | 139 mV | 150 mV | 108 mV |
| static clock feedthrough (`ripple`, static_glitch_lsb) | 0.013 LSB | 0.011 LSB | 0.006 LSB |
| VBC p-p under the 1 MHz ripple | 4.8 mV | 6.1 mV | 4.4 mV |

The crossings of the specification's ranges, which CI's corners leave out, are run by `make crossings`
and recorded in `docs/crossings.md`: every row is met there with the drawn array, and the least unit margin
is 86 mV (83 mV in the worst of 5 seeds) at ss/125 C/1.62 V/res low.

## Layout of the core

![cs_array](docs/cs_array.png)

`layout/cs_array.tcl` draws the array in Magic with the kit's device generators: 16 x 16 unit tiles in a
ring of dummies, each 16-unit cell point-symmetric about the centre with four tiles a quadrant, bit 3 two a
quadrant, bit 2 one, bit 1 a diagonal pair and bit 0 at the centre; the script checks every centroid before
it draws. The 19 cascodes sit in a row at the top edge, one metal2 drain track per cell and column rises to a
metal3 bus per cell, and VBN runs along the rows on metal3. The array is 427.0 x 126.9 um. The full-scale
VSSA drop to the farthest unit is 0.44 mV, computed by the script from the drawn straps and the kit's metal1
sheet resistance, since the extraction carries capacitance only. `signoff run signoff/cs_array.toml` passes
DRC (KLayout and Magic), LVS and extraction, and holds the array alone to the unit-sigma row (0.68 % at
ss_n40C_1v62, 50 seeds). Extracted, a 16-unit cell node C[ ] carries 5.8 fF of wiring and VBN 1.55 pF.

## Blocks

| block | kind | file |
|---|---|---|
| `ota_fc` | xschem leaf | `cells/ota_fc.sch` |
| `vi_ref` | xschem leaf | `cells/vi_ref.sch` |
| `bias_casc` | xschem leaf | `cells/bias_casc.sch` |
| `ota_bias` | xschem leaf | `cells/ota_bias.sch` |
| `cs_array` | xschem leaf, drawn | `cells/cs_array.sch`, `layout/cs_array.tcl` |
| `sw_drv` | xschem leaf | `cells/sw_drv.sch` |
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
make test             # measurement tests (pytest), then signoff run on signoff/cs_array.toml and signoff/idac8.toml
make layout           # build/gds/cs_array.gds and the VSSA drop at full scale
make crossings        # each block's shortest bench at the six crossings, outside CI (CROSS_JOBS=2)
make slowramps        # 10 us, 100 us and 1 ms supply ramps and a brown-out, outside CI
signoff sim signoff/idac8.toml staircase --corner tt_27C_1v80    # one bench at one corner
$PYTHON_EXE layout/cs_array_png.py                               # docs/cs_array.png from the GDS
make datasheet SIGNOFF_RUN=build/signoff/idac8                 # docs/datasheet.md and docs/ds_*.png from a sign-off run
```

`make test` is the test command that CI runs (`.ci/run`).

The benches are plain ngspice decks in `benches/`. Those that need a waveform measurement write their
waveforms and leave the figure to a short Python script beside them (`benches/post_*.py`, built on
`benches/measure.py`); `tests/` checks those scripts on signals with known answers. Every bench reads the
current in the 1 kohm of the load (`Vrp`), which is the bridge's own current; the pin current adds the
edge currents of the 2 pF and is printed by `ripple` as `pin_ripple_lsb` for reference. Planted faults live
in `tests/faults/`: a layout slip that the array's LVS must catch and a circuit slip that the phase-margin
row must catch.

## Run times

Wall time of each simulation in the sign-off run of the results above, inside `.ci/run` on 8 cores with
every bench's corners side by side, the kit's model set-up included. `.ci/run` took 18 min 20 s on a clean
clone with an empty HOME (`make test` 1093 s, of which pytest about 30 s and the array's own sign-off about
40 s). The simulations add up to 7266 s (121 min) of CPU.

| bench | simulated | tt_27C_1v80 | ss_n40C_1v62 | ff_125C_1v98 |
|---|---|---|---|---|
| staircase | 25.95 us | 991 s | 991 s | 982 s |
| startup | 15 us | 421 s | 454 s | 436 s |
| supply | 10 us | 236 s | 250 s | 230 s |
| settle | 2.46 us | 162 s | 180 s | 183 s |
| ripple | 5 us | 134 s | 139 s | 121 s (151 s at 1.62 V) |
| ripple10 | 2.5 us | 122 s | 122 s | 118 s |
| vref | DC sweep | 115 s | 139 s | 75 s |
| function | 1.56 us | 54 s | 60 s | 50 s |
| power | 1.5 us | 40 s | | |
| startup_vref | 35 us, clock held | 19 s | 13 s | 19 s |
| loop | .ac | 1 s | 1 s | 1 s |
| unit_mc | operating point, 50 seeds a corner | 256 s for all 150 runs | | |

The staircase is the critical path. A run of its first 2.65 us alone at tt (schematic array, `rusage all`)
took 53 s: 71 % in device evaluation (matrix load) of about 650 transistors, 11 % in LU factorisation, 3 %
in solving, 2 % in truncation-error control and 12 % elsewhere; 4651 time points were accepted and 725
rejected, at 4.1 Newton iterations a point. The co-simulated decoder and its bridges alone took 0.1 s over
the same 2.65 us, and the deck saves two currents only, so neither co-simulation nor saved nodes is worth
cutting. Lifting the 1 ns step cap to 2 ns removed a quarter of the time points but only 9 % of the time,
since the clock edges set the step. On a 2-core machine the run would take about an hour of wall time.

## Documents

- `doc/design_review.rst`: the design review findings, their severity, fix and the run that covers each.
- `docs/crossings.md`: the crossings of the specification's ranges and the slow supply ramps.
- `docs/failures.md`: design failures met, with cause and fix.
- `signoff/pending`: every row, cell and fault of the specification not met or not built yet.
