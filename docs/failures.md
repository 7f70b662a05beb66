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

## Revision 2: bias headroom, switches and ripple

Figures from schematic runs of `signoff sim` (whole circuit) or of small decks of the bias, array and switch
pairs alone, as each entry says.

- **Unit V_DS margin fell to 3.5 mV hot.** VBC was a unit's V_GS plus a fixed 0.4 V, so the unit drain sat
  at V_th(unit) - V_GS(cascode) + 0.4 V above the unit's V_ov, a difference of two thresholds that shrinks
  hot. VBC is now a cascode replica at the array's density sitting on vbc_src = unit V_GS + I*R - V_GS of a
  low-density unit-type follower, which is V_ov + about 0.2 V at every corner, and the on switches are 10 um
  wide (V_GS - V_th <= 0.13 V against 0.19 V at 3 um) for the headroom. Bias, array and switch deck: unit
  margin 0.08 V at ss/125 C/1.62 V/res low, 0.16 V at ss/-40 C/1.62 V/res low.
- **A triode replica for V_ov was rejected.** Five unit replicas at 80 % of their saturation current with
  their gates on VBN gave V_DS = 0.55 V_ov, tracking only half of the 0.17 V swing of V_ov from cold to hot,
  and left a bias device out of saturation by design. The follower above replaced it.
- **The IBC pin sat at 1.2 to 1.3 V.** IBC fed VBC's resistor and diode directly, so its PMOS mirror in the
  reference lost saturation at the 1.52 V ripple trough. Every pin now sinks into an NMOS diode (IBN 0.78 to
  0.85 V, IBC and IBS 0.72 to 0.82 V), and VBC and the V_ov source are fed from VDDA through a turned-around
  PMOS mirror.
- **A regular-threshold PMOS diode starved its NMOS source.** At ss/-40 C/1.52 V/res low the pfet_01v8
  diode needed V_SG = 1.29 V, leaving 0.23 V across NIC_OUT, 0.07 V above V_dsat. The mirror is now
  pfet_01v8_lvt: 0.34 V above V_dsat there.
- **The VBN replica cascode ran out of V_DS at ff/125 C.** With the unit drains raised to V_ov + 0.2 V the
  replica cascode, whose drain is the unit's V_GS, kept 0.02 V above V_dsat at 1.88 V (a 40 um replica did
  worse: its V_GS fell more than its V_dsat). At 12 um (5/3 of the array's density) it keeps 0.09 V and its
  drain sits about 20 mV below the unit drains.
- **VSWL from a fixed diode left the off switch at -0.194 V.** VSWL is now the source of a replica of a
  16-unit switch at its current density whose gate sits 0.3 V below VDDA, so VSWL = cell node - 0.3 V and
  rides the supply with the cell nodes; its decoupling goes to VDDA. Off V_GS -0.23 to -0.33 V in the deck.
- **VBC moved 23 mV p-p under 200 mV p-p of 1 MHz ripple.** The PMOS that feeds the 55 kohm shift of the V_ov
  source had L = 2 um; its current moved about 4 % with the supply, 17 mV on vov_top, which the follower
  passes to VBC; the cascodes' C_gd adds about 4 mV through the replica's 1/g_m. Attempts, whole circuit at
  tt: L = 2 um, 23.4 mV p-p; L = 4 um with 3.6 pF on vov_top, vbc_src and VBC, 5.7 mV (bias deck); L = 8 um
  with the same caps and 7.2 pF on VBC, 4.6 mV. The budget is 1 mV p-p, still missed, and about 10 mV p-p at
  1.62 V (bias deck at ss/125 C and ss/-40 C, res low), where the PMOS sources have 0.3 V of V_SD. Its share
  of the 1 MHz ripple figure is small (unit drains' capacitance, about 0.02 LSB); meeting 1 mV needs a
  buffer on VBC or about 30 pF of MIM. A fourth step, 7.2 pF more on VBC and 3.6 pF more on vov_top, was
  tried in the bias deck and not kept: 2.3 mV p-p at tt and 6.0 mV at ss/-40 C/1.62 V/res low for 5400 um2
  more MIM. With the reference's IBC mirror now far from its trough limit, the ripple figure itself is
  0.33 to 0.54 LSB over the CI corners and crossings.
- **Capacitors on the slave latch broke the register.** 35 fF MIMs on slave and slave_b, meant to hold them
  against the clock's charge, pulled master_q through the opening slave pass gates at the falling edge and
  flipped the master: the function bench read no switching. They were removed.
- **Clock feedthrough at a static code was 0.24 LSB at tt.** At each rising clock edge the slave pass gates
  moved slave and slave_b by about 75 mV; through the output stage's C_gd that moved both switch gates by
  5 to 7 mV and the cell node by 2.5 mV, and the cell-node capacitance put about 1 fC into the output.
  Minimum inverters between the slave latch and the output stage (drv_p, drv_n) stop it: 0.014 LSB at tt
  (`ripple`), at most 0.023 LSB at the CI corners and the crossings. With equal inverters the gates crossed at
  1.14 V on the off edge at tt; a weak pull-up (0.42 um) and a strong pull-down (0.84 um) bring it to 1.58 V
  (0.89 to 0.92 V at ss -40 C, where settling is still 13.0 ns).
- **The unit_mc cascode margin was read at a fixed 0.8 V cell node.** That is the cell level at ss -40 C only;
  at ff 125 C 1.98 V it printed 0.033 V where the cell sits at 1.33 V. The bench now holds each cell node with
  its own on switch, sized as in sw_bank, from the full-scale output level.
- **C[ ] stays above 0.5 pF, and the 10 MHz stretch row stays missed at ss.** A 16-unit cell node carries
  42 fF (bias, array and switch deck, AC at 100 MHz, tt): the cascode's drain junction 8.5 fF and C_gd about
  9 fF, the two switch junctions 4.3 fF, the switch gates about 10 fF (these ride the supply with the
  on-gate and VSWL and draw no ripple current), plus the 12 fF track estimate. The cascodes and tracks alone
  are about 0.49 pF over the 19 cells, so the budget cannot be met without changing cs_array or the tracks.
  ripple10 (whole circuit): 1.94 LSB at tt, 2.29 at ss_n40C_1v62, 1.67 at ff_125C_1v98 against the 2 LSB
  stretch (first cut 2.02, 2.34, 1.71); 2.54 at ss/125 C/1.62 V/res high. An AC deck of the bias, array and
  switches at ss -40 C gives 0.41 pF of supply-to-output capacitance at 10 MHz with 10 um, 4-finger switches,
  0.407 pF with 8 fingers and 0.373 pF with 6 um, 2-finger switches: narrower switches would buy 9 % and give
  back the headroom above.
