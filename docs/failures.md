# Design failures

Each entry is a failure met while building idac8, with its cause and the fix. Figures come from schematic
simulations unless an entry says otherwise.

## Reference generator

- **Native follower had no model at L = 1 um.** nfet_03v3_nvt is binned only for L from 0.5 to 0.908 um
  and for L of 4 um and more, so ngspice stopped with "could not find a valid modelname". The follower now
  uses L = 0.9 um.
- **Start-up pull-down stopped the ss operating point.** An nfet_01v8 of W = 0.42 um, L = 20 um falls in a
  bin whose Pclm turns negative at ss and -40 C, a fatal model check that showed up only as a failed
  transient operating point. The pull-down is now four W = 0.5 um, L = 20 um devices in series.
- **IBN was 1.6 % above I_REF at ff_125C_1v98.** The lvt threshold falls to about 0.16 V there, so the
  mirror gate rose to about 1.6 V and pushed the reference cascode out of saturation. The mirror units were
  moved into strong inversion (W = 5 um, L = 4 um) and the cascodes lengthened to L = 4 um. The error is
  now 0.31 %, still above the 0.3 % share of the full-scale budget at that corner.
- **OTA phase margin fell to 65 deg at tt and 61 deg at ff.** A load mirror of W = 20 um, L = 4 um put
  its pole near 5 MHz. With W = 10 um, L = 2 um the loop bench gives 76 deg at tt and 63 deg at ff.

## Bias and unit array

- **Every mismatch seed drew the same array.** A `.option seed` placed after a header that already set
  the seed did nothing, because the first seed line in a deck wins. The A_VT and sizing decks now set the
  seed ahead of the model header, and each run checks that the spread changes between seeds.
- **Bracketed net names could not be probed.** `v(xarray.unit_drain[0])` is read as a vector index inside
  `.control`, so the margins printed empty. The cell nodes inside the array are named `unit_drain0` to
  `unit_drain18`.
- **Unit sized at the typical corner missed its target when cold.** W/L = 2/8 um, sized from the tt g_m/I_D,
  gave 0.76 % unit sigma over 50 samples at ss_n40C_1v62 against the 0.7 % design target, because g_m/I_D
  rises to 9.1 /V there. The unit is now 2.5/10 um, sized at the worst corner (0.60 % there).
- **VBN filter came out three times too fast.** The series resistor was sized for the full oxide capacitance
  of the unit gates (54 pF), but saturated gates show about two thirds of it (37 pF measured), so tau was
  0.28 us. The resistor is now 14 kohm, which gives 0.77 us including the replica's output resistance.

## Switch drivers and decoder

- **Pull-down overdrive too low at ss cold.** An nfet_01v8_lvt of 0.42/0.15 um pulling the switch gate to
  VSWL had 0.29 V of overdrive at ss_n40C_1v62, because narrow width and the reverse short-channel effect
  raise its threshold. At 1.0/0.35 um it has 0.40 V.
- **Binary-cell switches pulled their cell nodes low.** At widths in proportion to the cell current the
  narrow switches of bits 2 to 0 had higher thresholds, leaving C2 at 0.725 V against 0.757 V in the
  16-unit cells at ss, and the off-switch V_GS at -0.225 V. Widths of 2, 1.25, 0.75 and 0.75 um give
  -0.257 V.
- **xschem writes no parameter on a top-level .subckt line.** The switch width of `sw_drv` is a `.param wsw`
  inside the subcircuit body, which an instance overrides.
- **Icarus refused a constant part-select inside always_comb.** `d[7:4]` is now taken by a continuous
  assignment first.
- **A bank transient of 1.9 us took 15 minutes.** A 20 ps maximum step and the default solver were the
  cause. The benches now leave the step to the truncation error, capped at 1 ns where the figure is a
  settled level, and use KLU.

## Whole circuit

- **Ripple read 20 LSB at tt.** The first `ripple` bench read the pin current, which carries spikes of
  about 30 uA at every clock edge into the 2 pF of the load. The current in the 1 kohm, which is the
  bridge's current and sets the output voltage, moves by 0.71 LSB. Every bench now reads the resistor
  current, which is also what the settling budget (tau = 1 kohm x 2.4 pF) assumes.
- **Coarse time steps showed false code errors.** With a 2 ns maximum step, the function bench read
  0.049 LSB of code error where a 1 ns step reads 0.008 LSB. The code-level benches keep a 1 ns cap.

## Layout of the core

- **Every device of the first array landed on the origin.** The kit's Magic generator
  (`sky130::sky130_fd_pr__nfet_01v8_draw`) resets the box to 0,0 before it paints, so all 343 devices of the
  flat script were drawn on top of each other and LVS found 8 devices against 38 groups. Each device size is
  now drawn once in a cell of its own and placed with `getcell`.
- **Placed device cells gave a GDS that disagreed with its parts.** With the units as subcells and the
  straps and vias painted over them in the parent, Magic's GDS writer reported 2580 "parent and child
  disagree on CIF" errors on DIFF and NPC. The script now flattens the array before it writes the GDS, and
  stops on any GDS feedback.
- **Drain buses ended flush with their last via.** The metal3 buses stopped at the edge of the outermost
  track, leaving 0.05 um of metal3 around 15 via2 cuts against the 0.065 um rule (KLayout m3.4, Magic
  met3.4). The buses now run 0.1 um past their end tracks.
