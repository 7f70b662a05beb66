# Supply ripple over frequency

The full-scale load current was read under 100 mV of sine on VDDA from 0.3 to 20 MHz, clock running, with
all six leaves extracted (`make ripple_sweep`, which runs `benches/ripple_sweep.sp` with `--at fripple=F` and
the `psr` bench's .ac curve at each corner, then `benches/ripple_sweep_table.py`). The table below is the run
at tt_27C_1v80 only, on commit 10f45d655e0d (the circuits of this landing); ss_n40C_1v62 and ff_125C_1v98
were not swept.

| corner | MHz | transient, LSB | .ac, LSB | .ac / transient | VBC p-p, mV |
|---|---|---|---|---|---|
| tt_27C_1v80 | 0.3 | 0.306 | 0.273 | 0.89 | 8.72 |
| tt_27C_1v80 | 1 | 0.437 | 0.408 | 0.93 | 5.57 |
| tt_27C_1v80 | 3 | 0.918 | 0.893 | 0.97 | 3.90 |
| tt_27C_1v80 | 5 | 1.130 | 1.095 | 0.97 | 3.18 |
| tt_27C_1v80 | 10 | 1.417 | 1.366 | 0.96 | 4.71 |
| tt_27C_1v80 | 20 | 2.847 | 2.815 | 0.99 | 5.17 |

The response rises smoothly with frequency and shows no resonance. The .ac curve of `psr` (reference, bias
and core with the clock held, on-gates at VDDA and off-gates at VSWL) stays within 20 % of the transient
points it passes through: 7 % low at 1 MHz and 4 % low at 10 MHz at tt in this sweep; the CI run gives the
same comparison at all three corners in the datasheet (`psr` beside `ripple` and `ripple10`). An earlier
sweep at tt, with only the core, drivers and bias extracted (commit ef4c309), read 0.249, 0.372, 0.771, 1.000,
1.491 and 2.911 LSB at the same frequencies: drawing the reference's three leaves added about 0.06 LSB at
1 MHz. The .ac curve has no clock feedthrough (`static_glitch_lsb`, 0.02 to 0.06 LSB) and no
non-linearity, which is most of what it leaves out.

Under 1 MHz the remaining ripple is the reference's IBN current through the VBN filter (10.5 kohm into
37 pF, pole near 250 kHz), so VBC moves more at 0.3 MHz than at 1 MHz; above 5 MHz the cell nodes and the
output node's own capacitance, which ride VDDA, take over.
