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

Figures at tt_27C_1v80 from the schematic with estimated wire loads; the array is not drawn yet, so no
figure comes from an extracted layout. Each comes from `signoff sim signoff/idac8.toml BENCH --corner
tt_27C_1v80` on this revision. The limits are the specification's; the corners and their status are in
`signoff/pending` and in the CI log.

RESULTS_TABLE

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

RUNTIME_TABLE

## Documents

- `docs/review.md`: the design review findings and what covers each.
- `docs/failures.md`: design failures met, with cause and fix.
- `signoff/pending`: every row, cell and fault of the specification not met or not built yet.
