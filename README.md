# idac8

idac8 is an 8-bit current-steering DAC on SKY130 (sky130A) that sets the excitation current of a resistive
sensor bridge: 255 steps of 2 uA, 510 uA full scale, updated at 10 MS/s, on one 1.62 to 1.98 V supply over
-40 to 125 C. The four code MSBs drive 15 thermometer cells of 16 units and the four LSBs drive binary cells
of 8, 4, 2 and 1 units, so the mid-scale carry switches no more than one 16-unit cell against the
binary cells. A folded-cascode OTA forces VREF across a res_high_po resistor to set the reference current,
and the unit current follows the same poly, untrimmed.

The unit source is sized by closed-form yield. The relative sigma of a unit must satisfy
sigma/I <= 1/(2C*sqrt(2^N)) with C = inverse-normal((1+Y)/2), which is 1.21 % for 8 bits at 99 % yield.
We size for 0.7 % with the A_VT measured on the kit (see `cells/cs_array.sch`).

```
 VREF --[refgen: ota_fc + vi_ref]-- IBN 20 uA, IBC 10 uA, IBS 10 uA
                                        |
                              [bias_casc]-- VBN (filtered), VBC, VSWL
                                        |
 D[7:0], CLK, RST_N --[idac8_dec, d_cosim]-- T[14:0], B[3:0] --> kit buffers
                                        |
 CLK --> kit clock buffers --> [sw_bank: 19 x sw_drv, master-slave latch + low-swing switch pair]
                                        |  C[18:0] (cell cascode drains)
                              [cs_array: 255 nfet_01v8 units + 19 cascodes]
                                        |
                                 IOUTP, IOUTN (1 kohm || 2 pF to VDDA each)
```

## Results

Figures from the schematic with estimated wire loads. The array is not drawn yet, so no figure comes from
an extracted layout. The limits are the specification's.

| row | limit | tt_27C_1v80 | worst of the three corners | from |
|---|---|---|---|---|
| unit_sigma: unit current sigma, 50 seeds | <= 1.2 % | 0.52 % | 0.65 % (ss_n40C_1v62) | schematic |
| inl_sys: systematic INL, 256-code staircase | <= 0.25 LSB | 0.0008 LSB | 0.0019 LSB (ff_125C_1v98) | schematic |
| dnl_sys: systematic DNL, same staircase | <= 0.25 LSB | 0.0003 LSB | 0.0006 LSB (ff_125C_1v98) | schematic |
| inl_yield: INL <= 0.5 LSB at 99 % yield | >= 99 % | not built (model) | | model |
| dnl_yield: DNL <= 0.5 LSB at 99 % yield | >= 99 % | not built (model) | | model |
| supply_shift: full scale over VDDA 1.62 to 1.98 V | <= 1 LSB | 0.30 LSB | 0.33 LSB (ss_n40C_1v62) | schematic |
| ripple_1mhz: 100 mV, 1 MHz on VDDA | <= 1 LSB | 0.71 LSB | 0.82 LSB (ss_n40C_1v62) | schematic |
| settling: mid-scale steps to 0.5 LSB | <= 25 ns | 12.2 ns | 12.8 ns (ss_n40C_1v62) | schematic |
| power: full scale, 10 MS/s, loads included | <= 2.2 mW | 1.08 mW | typical corner only | schematic |
| ota_phase_margin: reference loop | >= 60 deg | 75.5 deg | 63.1 deg (ff_125C_1v98) | schematic |
| startup: supply ramp to full scale within 1 LSB | <= 10 us | 7.2 us | 7.2 us (ss_n40C_1v62) | schematic |
| model_fs_agreement: model against transistors | <= 2 % | not built (model) | | model |
| fs_current_tt: full-scale current | 504.9 to 515.1 uA | 510.42 uA | typical corner only | schematic |
| function: code error over twelve codes | <= 0.5 LSB | 0.008 LSB | 0.017 LSB (ff_125C_1v98) | schematic |
| logic_bench, logic_bench_vectors, logic_reset | 0 mismatches, >= 256 vectors, 0 unknown | not built | | logic |
| flow_route, flow_setup, flow_hold | 0 violations, slack >= 0 | not built | | flow |
| inl_yield_025 (stretch): INL <= 0.25 LSB at 99 % | >= 99 % | not built (model) | | model |
| ripple_10mhz (stretch): 100 mV, 10 MHz on VDDA | <= 2 LSB | 2.02 LSB, missed | 2.34 LSB (ss_n40C_1v62), missed | schematic |

The figures come from one `signoff run signoff/idac8.toml` of this revision, which runs every bench at
tt_27C_1v80, ss_n40C_1v62 and ff_125C_1v98. Every binding transistor row is met at the three corners on
the schematic. The mismatch-free staircase shows only the systematic error, which is far below the limit;
the random error of the units is what the model rows will judge. The stack and driver figures that the
design review asked for are printed by the `function` bench at every corner:

| figure | tt_27C_1v80 | ss_n40C_1v62 | ff_125C_1v98 |
|---|---|---|---|
| unit V_DS above V_ov + 0.1 V, worst cell | 80 mV | 109 mV | 27 mV |
| cascode V_DS above V_ov + 0.1 V, worst cell | 444 mV | 249 mV | 621 mV |
| off-switch V_GS, worst cell (<= -0.2 V) | -0.54 V | -0.23 V | -0.86 V |
| switch gate crossing, turning on / off | 1.72 / 1.80 V | 1.61 / 1.62 V | 1.73 / 1.97 V |
| driver delay from the CLK pin | 0.77 ns | 1.25 ns | 0.54 ns |
| register data at the master after the slave closes | 0.54 ns | 0.56 ns | 0.48 ns |
| VSWL | 0.47 V | 0.54 V | 0.41 V |

## Blocks

| block | kind | file |
|---|---|---|
| `ota_fc` | xschem leaf | `cells/ota_fc.sch` |
| `vi_ref` | xschem leaf | `cells/vi_ref.sch` |
| `bias_casc` | xschem leaf | `cells/bias_casc.sch` |
| `cs_array` | xschem leaf | `cells/cs_array.sch` |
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
library, xschem, Icarus Verilog, Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`, the
sign-off tool installed on the design machines. `signoff` is the project's sign-off: only a last line of
SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing item listed in `signoff/pending`.

```
make            # xschem netlists of the leaf cells, the decoder compiled for d_cosim
make test       # measurement tests (pytest), then signoff run signoff/idac8.toml
signoff sim signoff/idac8.toml staircase --corner tt_27C_1v80    # one bench at one corner
```

`make test` is the test command that CI runs (`.ci/run`).

The benches are plain ngspice decks in `benches/`. Those that need a waveform measurement write their
waveforms and leave the figure to a short Python script beside them (`benches/post_*.py`, built on
`benches/measure.py`); `tests/` checks those scripts on signals with known answers. Every bench reads the
current in the 1 kohm of the load (`Vrp`), which is the bridge's own current; the pin current adds the
edge currents of the 2 pF and is printed by `ripple` as `pin_ripple_lsb` for reference.

## Run times

Measured in the `signoff run` that made the results above, on 8 cores, every bench's corners running side
by side. The times are wall time of each simulation, the kit's model set-up included.

| bench | simulated | tt_27C_1v80 | ss_n40C_1v62 | ff_125C_1v98 |
|---|---|---|---|---|
| staircase | 25.95 us | 1443 s | 1373 s | 1405 s |
| startup | 15 us | 576 s | 563 s | 561 s |
| supply | 10 us | 507 s | 500 s | 506 s |
| settle | 2.46 us | 276 s | 269 s | 245 s |
| ripple | 4 us | 246 s | 258 s | 194 s |
| ripple10 | 1.5 us | 104 s | 101 s | 91 s |
| function | 1.56 us | 95 s | 93 s | 80 s |
| power | 1.5 us | 77 s | | |
| loop | .ac | 1 s | 2 s | 1 s |
| unit_mc | operating point, 50 seeds a corner | 471 s for all 150 runs | | |

The whole `signoff run` took 1506 s, the staircase being the critical path.

## Documents

- `docs/review.md`: the design review findings and what covers each.
- `docs/failures.md`: design failures met, with cause and fix.
- `signoff/pending`: every row, cell and fault of the specification not met or not built yet.
