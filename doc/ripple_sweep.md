# Supply ripple over frequency

The full-scale load current was read under 100 mV of sine on VDDA from 0.3 to 20 MHz, clock running, with
the core, drivers and bias extracted and the reference on its schematic (`make ripple_sweep`, which runs
`benches/ripple_sweep.sp` with `--at fripple=F` and the `psr` bench's .ac curve at each corner, then
`benches/ripple_sweep_table.py`). The table below is the run at tt_27C_1v80 only, on commit ef4c309d7ea1 (the same sheets, layout and benches as this landing);
ss_n40C_1v62 and ff_125C_1v98 were not swept.

| corner | MHz | transient, LSB | .ac, LSB | .ac / transient | VBC p-p, mV |
|---|---|---|---|---|---|
| tt_27C_1v80 | 0.3 | 0.249 | 0.216 | 0.87 | 8.51 |
| tt_27C_1v80 | 1 | 0.372 | 0.347 | 0.93 | 5.45 |
| tt_27C_1v80 | 3 | 0.771 | 0.746 | 0.97 | 4.08 |
| tt_27C_1v80 | 5 | 1.000 | 0.984 | 0.98 | 3.73 |
| tt_27C_1v80 | 10 | 1.491 | 1.453 | 0.97 | 4.71 |
| tt_27C_1v80 | 20 | 2.911 | 2.870 | 0.99 | 5.25 |

The response rises smoothly with frequency and shows no resonance. The .ac curve of `psr` (reference, bias
and core with the clock held, on-gates at VDDA and off-gates at VSWL) stays within 20 % of the transient
points it passes through at 1 and 10 MHz. At 1 MHz the same netlists read, .ac against `ripple`: 0.347 and
0.372 LSB at tt, 0.443 and 0.464 LSB at ss_n40C_1v62, 0.307 and 0.341 LSB at ff_125C_1v98 (6.8, 4.5 and
10 % low). At 10 MHz only tt was compared (1.453 against 1.491 LSB, 3 % low); `ripple10` at ss and ff was not rerun on this
netlist. The .ac curve has no clock feedthrough (`static_glitch_lsb`, 0.02 to 0.06 LSB) and no
non-linearity, which is most of what it leaves out.

Under 1 MHz the remaining ripple is the reference's IBN current through the VBN filter (10.5 kohm into
37 pF, pole near 250 kHz), so VBC moves more at 0.3 MHz than at 1 MHz; above 5 MHz the cell nodes and the
output node's own capacitance, which ride VDDA, take over.
