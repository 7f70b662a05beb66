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

- **The OTA was biased from I_REF, so VREF = 0 V was also its dead state.** A start-up that sleeps left
  full scale at 0 when VREF came late; one that stayed armed injected current at VREF = 0. The OTA now has
  its own self-starting reference (`ota_bias`: a beta multiplier of 8:1 NMOS units over 40 kohm of
  res_high_po, 1.8 to 3.8 uA a unit over the CI corners, with a sense copy, a weak pull-down and a PMOS injector
  into the NMOS diode). `startup_vref` shows the injector acting (7 to 12 uA peak) and then carrying
  0.034 nA at tt, 4e-6 nA at ss_n40C_1v62 and 23 nA at ff_125C_1v98 (schematic); its sense branch, a bias
  copy into 32 long NMOS in series, keeps 0.09 to 0.11 uA.
- **The start-up's sense branch carried 0.86 uA at tt** with four long pull-downs in series. With 32 in
  series it carries 0.09 to 0.11 uA, but the OTA bias then took 10.4 us (tt) to 12.2 us (ss_n40C_1v62) to
  start: the weak pull-down let SX follow the ramp, and the standard-Vth injector hardly conducted at ss,
  -40 C (0.48 uA peak). SX now has 0.2 pF of MIM to VSSA and the injector is lvt, W/L = 2/1 um: the bias
  starts in 1.0 to 1.4 us at the three CI corners and the injector peaks at 4.6 to 7.9 uA (`startup_vref`).
- **With its own bias the OTA lost gain at ff_125C_1v98** (a0 48 dB against 65 dB before): the unit bias
  current rises to about 3.8 uA hot, VCN rose with it and left the output cascode in triode at a 0.56 V
  output. The VCN diode is now W = 1 um (was 0.5 um): a0 65.7 dB at ff.
- **Phase margin fell to 58.3 deg at ff_125C_1v98 with the new bias** (the tail current rises hot, and with
  it the OTA's g_m and unity-gain frequency), and the gain margin was 10.7 dB at tt. CC is now 2.1 pF
  (32 x 32 um MIM, was 1.3 pF): PM 68.6 deg and GM 29.6 dB at ff, GM 14.9 dB at tt and 12.6 dB at
  xt_tt_27C_1v80_reslow, where the 20-50 MHz notch sits (was 8.2 dB there).
- **The native follower sat in triode at the 1.52 V trough of ss, -40 C, 1.62 V, res low** (V_DS about
  0.05 V at 24 uA, design review round 2): its drain is the mirror diode node, VDDA - V_SG, and the diode
  units (W/L = 5/4 um) needed a large V_SG cold. The reference unit is now W/L = 20/2 um, so the diode node
  reads 0.857 V at 1.62 V at xa_ss_n40C_1v62_reslow and the follower keeps 145 mV above V_dsat at 1.52 V
  (`vref`, schematic).
- **A plain (uncascoded) diode gave IBN 6 to 11 % below I_REF** (first attempt at headroom): the diode's
  V_SD (0.45 to 0.68 V) differs from the output units' (about 0.2 V) and the lvt devices' output
  conductance turns that into current. The diode branch is cascoded again, with its cascode bias VCR from a
  replica: one cascode unit (MDR, body on VDDA like the cascodes) under I_REF/8 x RX, so the mirror's V_SD
  is VREF x RX / (8 R_REF), about 0.2 V at every corner, independent of process and temperature.
- **Headroom at ff, 125 C, 1.52 V: the cascoded diode cannot keep both its devices 50 mV above V_dsat.**
  The diode node is VDDA - V_SG(MR) and the diode branch must hold V_SD(MR) + V_SD(MRC) = V_SG(MR); the lvt
  threshold spans 0.19 V (ff, 125 C) to 0.69 V (ss, -40 C), so a diode W/L large enough for 0.8 V at
  ss/-40 C/1.62 V/res low leaves V_SG(MR) = 0.31 V at ff/125 C, against V_dsat(MR) + V_dsat(MRC) + 0.1 V.
  Attempts, each at xa_ss_n40C_1v62_reslow and xb_ff_125C_1v62_reslow with the pins at 1.07 V and VDDA
  at 1.52 V (schematic, operating points): (1) reference unit W/L from 12/2 to 20/2 um and RX from 140 to
  170 um: the sum of both margins stays at 0.04 to 0.05 V at (b); (2) cascode units W = 40 um (was 20):
  margins 46 and 7 mV at (b); (3) a plain diode: margins met but the mirror error of the entry above. Kept:
  W/L 20/2 um, cascode 40/2 um with nf = 2 (entry below), RX 150 um. `vref` reads 45.5 mV (MR) and -14.5 mV
  (MRC) at ff_125C_1v98 and at (b); every output mirror and cascode keeps 50 mV or more. Open, in
  `signoff/pending`.
- **Ripple and supply shift grew with the reference's new cascodes.** The output cascodes' drain junction to
  their n-well (on VDDA) couples supply ripple straight into IBN, and a short cascode's DIBL moves the
  mirror with VDDA. Whole-circuit `ripple` at tt_27C_1v80 (schematic): 0.71 LSB in the first cut (cascodes
  20/4 um, 5.8 um2 of drain), 0.83 LSB with 40/1 um (11.6 um2), 1.07 LSB with 80/2 um (23 um2, the row
  missed), 0.75 LSB with 40/2 um and nf = 2 (5.8 um2), kept. `supply` at ss_n40C_1v62: 0.61 LSB with
  the 40/1 um cascodes against 0.33 LSB in the first cut; an operating point of the reference alone
  (IBN into 0.8 V) gives +0.21 % over 1.62 to 1.98 V with L = 1 um and +0.10 % with L = 2 um; 0.30 LSB
  now. The rest of the ripple increase is the reference loop's lower gain at 1 MHz with CC = 2.1 pF: the
  sense node moves 0.53 LSB-equivalent against 0.38 in the first cut (reference alone, 100 mV at 1 MHz).
- **A native follower of L = 4 um has no model at W = 10 um** ("could not find a valid modelname"), so a
  longer follower could not be tried against its leakage at VREF = 0 (entry below).
- **Full scale at VREF = 0 V is not zero: the native follower conducts.** The OTA holds the follower's gate
  at 34 mV (tt) to 72 mV (ff, 125 C), its output floor, and the native device still carries 3 to 7 uA at
  V_GS near 0 V. `vref` and `startup_vref` read 73 uA at tt, 22 to 26 uA at ss_n40C_1v62 and 195 to 200 uA at
  ff_125C_1v98 (schematic). Two natives in series, or one of W = 3 um, lowered the sense level only from
  170 to 134-137 mV at ff (subthreshold: a factor of 3 in current is about 40 mV hot), so neither was kept.
  Stated in the datasheet figures, not a limit of the specification.
- **Bracketed device names could not be probed with @.** `@m.xhr.xvi.xmr[0]...[vdsat]` is not found in
  ngspice 45, and `.save` of it writes nothing. The `vref` bench copies each kind of mirror device's four
  terminal voltages onto a probe device of the same size outside the block and reads V_DS and V_dsat there.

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

## Schematic sheets

- **A shorted label passed silently in batch.** With `-q`, xschem netlisted a sheet whose label tied VSSA
  onto the VDDA rail, wrote a netlist with a garbled `.subckt` line and printed nothing; only its exit code
  (10) told. `make sheets-equal` runs xschem with `--pipe`, which prints "Error: Net shorted: VDDA - VSSA",
  and fails on that line or on a non-zero exit, before it compares the netlists.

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

- **Switch gates crossed low at ss cold after the switches were widened.** With 10 um switches on the same
  1.0/0.15 um pull-ups, the falling gate outran the rising one at ss_n40C_1v62 and at crossing (a): the
  gates crossed at 0.88 V on the off edge (`function`, gate_cross_off_v), leaving both switches nearly off
  for a moment, the case the first review warned about. Settling still read 13.0 ns. Pull-ups of 2.5 um
  bring the off-edge crossing to 1.40 V at ss_n40C_1v62 and 1.38 V at (a); driver delay 1.20 ns, settling
  13.1 ns at ss, ripple_1mhz 0.37 LSB and static glitch 0.013 LSB at tt (schematic with the extracted array).

## Benches

- **The loop bench passed an inverted loop.** With the OTA's inputs swapped on a copy, `loop` printed
  pm_deg = 260.7 at tt and met the 60 deg row, because the margin was 180 deg plus the phase at the
  unity-gain frequency with the phase as unwrapped from DC, where an inverted loop starts at 180 deg. At ss
  and ff the gain-margin search read a vector that only exists after a unity crossing and voided the run.
  The margins are now taken by `benches/post_loop.py` from the loop gain that the deck writes: the phase at
  the crossing is brought into (-360, 0], so the swapped loop reads -99.3 deg, and the gain-margin search
  starts only above a unity crossing. Its tests use closed-form two- and three-pole loops.

## Decoder benches and flow

- **The reset test passed a register without reset on B.** With RST_N unknown at power-up the synchroniser
  still shifted ones in (an unknown `if` condition takes the else branch), the register loaded D, and since D
  already toggled between unknown and known codes, B held a known code when reset came. Power-up now keeps
  D unknown until RST_N falls and stops the run unless every output is unknown before reset; the same slip
  on a scratch copy now gives `x_outputs = 148`.
- **The routed netlist failed the reset test by 19 bits.** The first check came 0.5 ns after RST_N fell,
  which holds in RTL but not with the kit's cell models at one unit delay a cell: the reset reaches the
  outputs through seven cells (input buffer, synchroniser, three buffers, register, output buffer). The reset
  test checks 10 ns after each reset edge and clock edge; `logic_tb` keeps 0.5 ns for the RTL and takes 10 ns
  for the netlist (`SETTLE`).
- **Setup and hold slack read 0.0000 where the paths showed 6.44 and 0.32 ns.** `sta::worst_slack_cmd`
  returns seconds (6.44e-9), which the script printed with `%.4f`. `flow/sta.tcl` now prints
  `report_worst_slack`, in ns, which agrees with the flow's own `6_finish.rpt` (6.44 ns).
- **Hold missed after the clock tree at 20 endpoints.** With 0.25 ns of clock uncertainty and a 0.2 ns hold
  margin, the synchroniser's second stage and the removal checks of the 19 register bits fell short at the
  fast corner. The flow's repair inserted three delay cells on the synchroniser's output; hold slack is now
  0.32 ns at ff_n40C_1v95 with the 5 % derate.
## Error and yield model

- **.noise stopped under KLU.** The configuration sets `options = "klu"` for every run, and ngspice 45
  answers "Noise simulation is not (yet) supported with 'option KLU'". The model's corner deck runs its DC
  analyses under KLU, then sets `option sparse` and takes a fresh operating point before `noise`. Without
  that operating point, the noise analysis after a VDDA sweep stopped with "Too many iterations without
  convergence". Under the default solver the kit's poly resistors make thermal noise (R_REF's body gives
  1.6 to 2.8 % of the output noise power, RFILT more), which the bench checks on every run.
- **Further array draws were copies of the first.** A `.option seed=N` placed after the header left every
  draw with the header's seed (ngspice keeps the first seed option), so eight decks gave one array eight
  times. The bench's own seed line now goes ahead of the header; the draws differ, and draw 0, which has no
  seed line, reproduces `unit_mc` of the same sample (451.29 uA at ss_n40C_1v62, seed 1).
- **Several arrays in one deck did not pay.** ngspice's subcircuit and parameter expansion grew faster than
  the square of the array count: 4.7, 13.4, 38.5 and 75.3 s for one to four extracted arrays with their
  switches, and about 300 s for eight (one thread, ss header with mismatch). Each array draw is now its own
  deck of about 2 s.
- **Full scale moves with mismatch by about 1.5 % sigma, mostly in the IBN mirror.** The 1:1 lvt mirror of
  vi_ref (eight W/L = 20/2 um units a side at 2.5 uA each) sits near weak inversion. Over eleven seeds at
  ss_n40C_1v62, IBN / I_REF read 0.968 to 1.024, and the OTA input 497.6 to 503.1 mV over nine of them (schematic blocks,
  extracted array, operating points). A model without mismatch cannot follow one draw: against the sample's
  own transistors it reads 0.1 to 2.8 % (ss_n40C_1v62, seeds 1 to 3). The model row compares the model with
  the transistors at the corner without mismatch, and the bench prints the sample's figure beside it as
  `fs_error_sample_pct`. No row of the specification bounds full scale away from tt.
- **The IBN mirror reads 1.1 % high at ff_125C_1v98 without mismatch.** With the OTA's +0.96 mV offset and
  the array's 25.53 to 25.5 ratio, the transistor full scale is 566.6 uA against the model's 558.5 uA, so
  `model_fs_agreement` reads 1.42 % there against 2 %. It is met, with less margin than at tt (0.28 %) and
  ss_n40C_1v62 (0.14 %).

## Planted faults after the sheets were redrawn

- **The phase-margin fault no longer applied.** `tests/faults/ota_compensation_shrunk.patch` was a diff of the
  old grid-of-devices `cells/ota_fc.sch`; once the sheet was redrawn by branch (the netlist equal device for
  device), its hunk's context was gone, and the sign-off's fault check stopped with "1 out of 1 hunk FAILED"
  (CI run of cc320dd, SIGNOFF FAIL on `faults`). The patch is now made against the redrawn sheet and makes the
  same change, CC from 32 x 32 um to 3.2 x 3.2 um. Every patch in `tests/faults/` was checked with
  `git apply --check` after the change.

## Reference, Revision 3: gate line driven by the OTA

Figures from schematic runs of `signoff sim` (the bench named) or of scratch decks of the reference and
bias alone, as each entry says; mismatch figures are sigma over fixed seeds at tt_27C_1v80.

- **The OTA's output could not reach the gate line at ff, 125 C.** With the follower gone the gate line
  sits only 0.35 V below VDDA there (I*Rs = 0.125 V plus V_SG of the lvt units, 0.23 V), and the first
  cut's load mirror (W/L = 10/2 um) and cascode (20/4 um) with the VCP diode kept 0.34 V across the mirror:
  the output cascode stood 0.18 V inside triode (scratch deck, pins at 1.07 V, VDDA 1.52 V). The load
  mirror is now 80/2 um, the cascode 80/1 um, and VCP comes from a wide-swing leg (I_B through 60 kohm
  into a replica of the cascode), so the mirror's V_SD follows its V_dsat; the old diode biases the tail
  cascode alone (VCT). `vref`: least OTA output margin 69 mV at ff_125C_1v98, 60 mV at ss_n40C_1v62.
- **The OTA offset stayed near 1.3 mV with the first cut's input pair.** Scratch runs of the reference and
  bias at tt, 30 to 60 seeds: 1.32 mV with the 4 x 20/2 um pair; degenerating the folding sinks alone gave
  1.44 and 1.40 mV (no change within the sampling error), so the pair dominated: 8 units 1.2 mV, 16 units
  0.85 mV. Kept: 8 x 40/2 um a side with degenerated 8/4 um sinks, 0.94 mV over 60 seeds, 0.19 % of full
  scale against the 0.16 % share planned; a larger pair cost phase margin (next entry).
- **The larger pair's capacitance put a pole near 3.5 MHz on SENSE.** With 25 kohm of R_REF the input
  pair's gates and R_REF's own capacitance (W = 5.73 um) made a second pole that left 57 to 60 deg at ff and
  at crossing (b) with 7.2 pF on the gate line. A 4.9 kohm res_high_po in series with the gate line's MIM
  puts a zero near that pole: `loop` 67 to 81 deg at the three corners and both headroom crossings.
- **R_REF's own mismatch was 0.18 %.** At W = 1.41 um (152 um2) the resistor alone moved I_REF by 45.7 ohm
  sigma of 25 kohm (30 seeds, scratch deck), most of what the full-scale budget leaves besides the OTA, the
  mirror and the replica. R_REF is now W = 5.73 um, L = 440 um.
- **The gate line slewed for 4.5 us after a supply ramp.** About 20 pF (unit gates and MIM) from VDDA with
  the OTA's 5.3 uA at ss_n40C_1v62: the reference came up 5.5 us after the ramp (scratch deck with bias and
  array, clock held). A slew assist pulls the line down with 8 I_B while SENSE is below VREF by about
  2.8 nkT/q; it then overshot to 0.32 V (final 0.79 V), because the cascode gates (VCR, about 1900 um2)
  were charged by one I_REF/8 and SENSE lagged. The cascodes are now 80/0.5 um and VCR comes from four
  units: the gate line settles within 1.5 us of the ramp's end at ss.
- **VREF = 0 left 165 uA of full scale at ff, 125 C.** The input pair starves at a common mode near 0 V (its
  drains sit above its tail) and the slew assist's own pair starved too and pulled the line down. A VREF
  detector now holds the gate line at VDDA and the assist off while VREF is low: still 26 uA, since the
  lvt units leak about 1 uA at 125 C with V_SG = 0. IBN is shunted to VSSA while VREF is low: `vref` reads
  0.007 LSB at ff_125C_1v98 and below 0.001 LSB at tt and ss. I_FS/VREF holds within 1 % of its value at 0.5 V from
  0.28, 0.36 and 0.36 V at tt, ss and ff (`vref_min_v`; 0.22, 0.13 and 0.33 V before): the detector's
  release sets it when cold, and when hot the input pair's common-mode floor, since the degenerated sinks
  raise its drains.

## Core with the switch pairs drawn

- **A device cell named after its width did not load.** The switch cells were first named
  `cs_array_switch_2.5_4`, and Magic's `load` took the dot for a file extension and stopped the script. The
  cells now carry the width with a `p` for the point (`cs_array_switch_2p5_4`).
- **The cell-node capacitance depended on the probe frequency.** The first `core_cap` read 45.9 fF at 1 MHz
  and 41.3 fF at 10 MHz on a 16-unit cell node: the replica bias reaches VBN and VBC through 10 kohm, so both
  lines followed the probe through the cascodes' C_gd from a few hundred kHz up. Bench capacitors of 10 nF
  now hold both lines for AC, as every other terminal is held, and the post script fails when the two
  frequencies disagree by more than 5 %: 38.8 fF at both.
- **Output buses above their 200 fF budget.** Every figure below is `core_cap` on the extracted core at code
  0x80, tt_27C_1v80, IOUTP / IOUTN:
  - buses on metal3 0.6 um apart, each source strip on its own riser: 211.4 / 217.8 fF, of which 36.6 fF
    was the buses' coupling to each other;
  - 3 um apart: 196.9 / 210.1 fF;
  - each switch's sources joined on one metal2 bar with one riser, which takes two of the three risers of
    IOUTN off under the IOUTP bus: 196.0 / 202.9 fF;
  - 5 um apart: 195.5 / 204.6 fF, since the longer IOUTN risers gained more to VSSA than the coupling lost;
  - 2 um apart, kept: 197.4 / 202.2 fF (197.4 / 201.9 at ss_n40C_1v62); with the pin risers moved
    clear of the end gate pins, 197.5 / 202.4 fF (197.4 / 202.0 at ss_n40C_1v62).

  What is left is mostly the switches themselves (about 110 fF a bus in junctions and overlaps, sizes kept),
  the bus's own fringe over 390 um (about 37 fF, the same on any metal layer by the kit's edge capacitances)
  and the source strips beside the drain strips inside each switch (27 fF). At ff_125C_1v98 the buses read
  249.7 / 257.1 fF: with the gates at 1.98 V, the threshold near 0.25 V and the bus held at 1.47 V the on
  switches are in triode, so each bus also carries the nodes of the cells that steer to it. The budget
  stays open in `signoff/pending`.
- **Cell nodes above their 0.5 pF budget.** The 19 nodes sum to 633 fF at tt (683 fF at ss_n40C_1v62, 587 fF
  at ff_125C_1v98). A 16-unit node is 38.8 fF, of which 10.5 fF is drawn wiring; the rest is the W = 32 um
  cascode's drain and C_gd and the switch pair's drains and gates. The layout cannot take it under 500 fF;
  the budget stays open in `signoff/pending`.

## Bias start-up ordering (Revision 3)

- **The keeper alone missed when VBC came late.** An lvt diode (W/L 20/1) from the replica's gate to its
  drain carries IBN round the replica cascode while VBC is low, so the replica stays saturated. With the
  reference's own timing it held `powercycle` to 1.000 (ss_n40C_1v62) and 1.002 (ff_125C_1v98) of the final
  full scale, but with the bias block fed ideal currents and IBC 4 to 9 us after IBN, ss_n40C_1v62 peaked at
  1.65 to 1.68 times final. Two causes: at -40 C the keeper's V_GS leaves the replica drain at 0.20 V, so
  VBN waits 5 mV high; and when VBC then rises, the 255 unit drains, held at 0 V by units already on, are
  pulled up and kick VBN through C_gd to 43 mV above its final value (read on VBN, VBC and the replica
  drain). Fix: the replica's gate is held at VSSA until VBC is up, so the cascodes conduct before the units.
- **The hold returned to an lvt diode released too late.** A first hold switch had its source on a
  diode-connected lvt device (W = 4 um, then 40 um), whose level also raised the release point. Held, VBN
  still sat at 0.78 V (then 0.62 V) at ss -40 C against 0.83 V final, so the array carried up to 50 uA as VBC
  rose, and the hold let go only at VBC = 1.25 to 1.30 V against VBC's own 1.30 to 1.35 V: a cold part could
  have stayed held for good. Fix: the switch pulls to VSSA and the sense device, gate on VBC, releases at its
  own threshold (VBC at 0.61, 0.68 and 0.72 V at ff, tt and ss as VBC rose in 1 us).
- **The hold alone missed a slow VBC.** Without the keeper the orders with 1 us edges stayed within 1.001
  of final, but with IBC rising over 40 us after a brown-out the hold let go at VBC = 0.45 V at ff 125 C,
  VBN then rose while the replica cascode was still starved, and full scale peaked at 1.19 times final at
  ff_125C_1v98 (1.04 at ss_n40C_1v62). Fix: the keeper stays beside the hold: 1.015 and 1.018.
- **A late VREF took more than 8 us at the hot, high-resistance crossings.** With the hold, VBN starts
  only once VBC has passed its release level, and then charges the array's 37 pF of gates from VSSA, first
  at IBN's 20 uA and then with the filter's time constant. `make crossings` on commit 2eb1263 read
  `reference_late_start` (from VREF's arrival to full scale within 1 LSB, clock held) at 8.46 us at (c),
  ss/125 C/1.62 V/res high, and 8.05 us at tt/res high, against 8 us; 7.78 us at ss_n40C_1v62. Read on
  VBN, VBC, IBC and the hold node at (c): the gate line settles 0.9 us after VREF, VBC reaches the release
  level 1 us later, and VBN then takes 6.4 us to come within 1 LSB, with a tail of about 0.9 us time
  constant (RFILT's 14 kohm and the replica's 1/g_m into the array's gates). Fix: RFILT halved to 7 kohm
  (tau 0.52 us): 6.58 us at (c) and 6.38 us at ss_n40C_1v62. It passes more of IBN's supply ripple to VBN:
  `ripple_1mhz` rose from 0.368 to 0.460 LSB at ss_n40C_1v62 and from 0.303 to 0.355 LSB at (a).

## DC operating points of the reference (Revision 3)

- **Every DC point of the reference falls back to gmin stepping.** Found with scratch decks of refgen alone
  (pins held at 1.07 V, schematic, tt): plain Newton stops after its iteration limit with every node voltage
  already equal, to six digits, to the solution that dynamic gmin stepping then reaches in about 590
  iterations (1141 at ss_n40C_1v62, 451 at ff_125C_1v98). The stall needs one of two loops closed: the
  start-up injector MSI of `ota_bias` feeding VGN, or the slew assist's switch MAS of `ota_fc` on the gate
  line. With MSI's drain taken off VGN and MAS's drain off the gate line, Newton converges in 13 iterations;
  with either loop closed it does not, whatever the tolerances (abstol up to 1e-8, reltol 1e-2), the solver
  (KLU or Sparse), gmin or iteration limits. Both switches are off at the solution (34 pA and 2 pA). Starting
  from the solution (every node set with .nodeset, or shifted by up to 30 mV) Newton converges in 5 to 7
  iterations, so the failure is on the way from the cold start. In a DC sweep every point after a stepped one
  steps again, even 0.1 mV on, while a sweep whose first point converged plainly needs 5 iterations a point.
  Not fixed in the circuit: MSI narrowed to 0.5 um converged at tt only; a resistor in series with its
  drain (10 kohm to 1 Mohm) at tt only with 1 Mohm; .nodeset of the bias and gate-line nodes at tt's values
  failed at ss and ff, whose values differ by up to 0.4 V. What was done instead: `compliance` and `vref`,
  the two DC sweeps, became slow transient ramps (12 and 10 to 20 s a corner in place of 120 to 390 s, same
  figures: compliance 0.4974 V against the sweep's 0.4973 V at tt, I_FS/VREF within 0.002 %).
- **`unit_mc`'s second operating point fell through to an unsettled one.** With the power-down input, the
  drawn driver and the drawn bias merged, `make crossings` failed `unit_mc` in one of five seeds at (b) and at
  (f): code 255, the sweep's second point, failed dynamic gmin, true gmin and source stepping, and ngspice's
  transient operating point (10 us) then read a total current 0.02 % below code 1's, which the deck's own
  check refuses. Taken from the start as a second `op`, the same seed failed the same way. Fix: code 1 is the
  operating point and code 255 the end of a 15 us transient from it (the gates switched at 1 us): totals
  within 2 ppm on that seed, 12 s for three seeds at tt against 17 s for the sweep; full scale 12 ppm and the
  unit error 0.001 points from the sweep's where the sweep converged (three seeds at tt), and 40 us moves
  full scale by 2 ppm.

## Power-down

- **The gate line at VDDA did not turn the reference's mirrors off at ff 125 C.** The first cut pulled the
  gate line (MPD_GATE) and the cascode gates VCR (a PMOS to VDDA on PDB) to VDDA, turned the OTA's bias off
  (VGP to VDDA, VGN to VSSA) and disarmed the start-up injector. A scratch deck of the leaves with the clock
  held at full scale read 2.93 uA from vi_ref and 2.72 uA from bias_casc in power-down at ff_125C_1v98
  (0.05 and 0.03 uA from ota_bias and ota_fc). Each of the 25 lvt units of W/L 80/2 on the gate line leaks
  0.14 uA at V_SG = 0 there (0.10 uA with its L = 0.5 um cascode off above it, since the cascode leaks more
  than the unit and holds the node between them 0.15 V below VDDA), and bias_casc mirrors the leakage that
  reaches IBC and IBS about four times over. Fix: a header MPD_HEAD (pfet_01v8, W/L 300/0.5) between VDDA and
  every degeneration resistor, off in power-down, so the sources fall and the units' V_SG turns negative.
  L = 0.15 um would leak 2.3 uA at ff 125 C by itself; at L = 0.5 um it leaks pA.
- **A 300 um header passed supply ripple to IBN.** At W = 300 um the header dropped 2.4 to 3.4 mV at
  75 uA (ff to ss), and its on-resistance, set by a V_GS that follows VDDA, moved the mirrors' sources
  under ripple: `loop` read IBN's 1 MHz ripple at 1.053 LSB at ss_n40C_1v62 against 0.847 LSB without
  the header (0.582 against 0.574 at ff_125C_1v98). Fix: W = 900 um (about 1 mV drop), 0.892 LSB at
  ss_n40C_1v62.
- **The VCR pull-up fed the header's node round the switch.** With the header, vi_ref still drew 1.13 uA
  and bias_casc 1.11 uA (operating point in power-down, ff_125C_1v98): the PMOS that held VCR at VDDA drove
  1.1 uA through the four MDR diode units, reversed at V_SG = 0, into RX and the header's node, which then sat
  only 42 mV below VDDA. Fix: the VCR pull-up is gone, and VCR follows the header's node. vi_ref then draws
  17 nA, bias_casc 126 nA, ota_bias 20 nA and ota_fc 21 nA (same operating point); the header's node sits at
  1.69 V.
- **Standby missed at ff 125 C with the drivers of this build.** `powerdown` (whole circuit, schematic
  leaves with the extracted core) reads 0.110, 0.086 and 3.36 uA at tt_27C_1v80, ss_n40C_1v62 and
  ff_125C_1v98 against 2 uA. At ff the 19 drivers with their clock buffers draw 3.07 uA in power-down
  (operating point of sw_bank with code 0xFF held and VSWL at its power-down level of 1.72 V; 4.18 uA at
  VSWL = 1.08 V), the analog leaves 0.18 uA and the kit buffers about 0.03 uA. The fix is in the drivers'
  leakage, not in the power-down path.

## Bias layout

- **Resistors drawn as separate straight segments read 3.5 % high.** RVOV (L 240) as eight 30 um segments,
  RSHIFT (L 150) as six of 25 and RFILT as two, joined in series by metal1, matched the schematic in L, but
  the kit's model gives every device its own contact head (about 1.2 um of body at W = 1.41): `bias_alone`
  at tt_27C_1v80 read VBC 1.3127 V and vbc_src 0.5537 V extracted against 1.2976 and 0.5407 V on the
  schematic, and VSWL 12 mV low. Segments shortened to keep the total resistance failed the match, which
  compares L. Fix: each resistor is one serpentine device from the kit's generator, its segment length set
  by extracting it until L came out at the schematic's (29.75, 240.15, 149.91 um): VBC 1.2978 V, vbc_src
  0.5410 V, VSWL 0.7813 V extracted against 1.2976, 0.5407 and 0.7809 V on the schematic.
- **Integer halves in the layout script.** A first cut computed W/2 and L/2 in Tcl with integer sizes
  (W = 1, L = 1), which gives 0: HOLD_SENSE, HOLD_SWITCH, MPD_VBC's gate and KEEPER's strips missed their
  wires, and the match reported 26 nets against 16. Fix: sizes taken as doubles before any half is taken.
- **`powerup_peak` missed at tt with the bias extracted.** With the core and the bias both extracted,
  `powercycle` at tt_27C_1v80 read a ramp peak of 1.062 (first layout), against 1.030 with the bias's
  schematic and the same extracted core; ss_n40C_1v62 1.000 and ff_125C_1v98 1.014 stayed met. Read on VBN,
  VBC and the replica's drain: VBC rises about 8 % slower from 5.5 to 6.8 us, the replica cascode is
  starved longer and VBN overshoots its final value by 9 mV (5 mV on the schematic). Removing the
  extracted capacitances net by net from the bias's netlist: all of them 1.030, those on VBC 1.044, on
  pdiode 1.049, on VDDA 1.052, any other net 1.062 to 1.066. Two sources: the PMOS mirror's gate heads
  over the n-well (about 2.5 fF a finger whatever its width, 104 fingers of 5 um in four rows: 459 fF of
  pdiode to VDDA, which holds the mirror's V_SG down while the supply ramps), and 79 fF that Magic
  extracts between the plates of every 30 x 30 um MIM beside the MIM device itself (a lone MIM extracted
  alone shows it; 4 on VBC). Tried in the layout: (1) tracks cut to their connections, CVBC and CVOV on
  short straps to the PMOS rows' lines (VBC 689 to 611 fF): 1.064, no better; (2) the mirror in one row of
  26 fingers of 20 um (the sheet's W and L, fingers merged), with an n-tap under the row as well: pdiode
  696 to 286 fF, VBC 611 to 495 fF: 1.0575. With the MIMs' plate capacitance taken out of that extracted
  netlist by hand: 1.041, met. The rest of the miss is the extraction's MIM plate capacitance.
- **Supply ripple on VBC doubled with the bias extracted.** `ripple` at tt_27C_1v80 (100 mV at 1 MHz on
  VDDA, both blocks extracted) read VBC 8.47 mV p-p and `ripple_1mhz` 0.480 LSB, against 4.25 mV and
  0.365 LSB with the bias's schematic. Removing the extracted capacitances net by net: those on pdiode
  4.96 mV, on vov_top 6.41 mV, on VBC 7.71 mV, on VDDA 7.92 mV: the mirror's gate, loaded off the supply,
  lags it and its V_SG carries the ripple. Tried: pdiode's line and track put beside VDDA only (and
  swl_gate, which follows VDDA): 7.51 mV and 0.440 LSB, but the ramp peak of `powerup_peak` rose from
  1.0575 to 1.0592, so the order was kept as it was. `ripple_1mhz` stays met; the VBC ripple budget
  (1 mV, in `signoff/pending`) was already missed on the schematic.

## Driver

Figures from `drv_delay` (signoff/sw_drv.toml, one driver into a 16-unit switch pair, clock held low for
the standby windows), on the schematic unless they say extracted. Until the last note the bench held VSWL at
VDDA - 1.0 V; it now takes the bias block's VSWL of each corner.

- **Standby leakage of the regular-Vt latches.** With every PMOS a pfet_01v8, one driver drew 232 nA from
  VDDA at ff_125C_1v98 with the clock held (4.4 uA for the row of 19, against 0.5 uA): the master inverter's
  W 0.84 um PMOS alone leaked 145 nA, an off pull-up 71 nA with VSWL 1 V below VDDA, each minimum isolation
  PMOS 15 nA. The kit's pfet_01v8 leaks 15 to 460 nA off at L 0.15 um and ff 125 C, the NMOS under 0.2 nA.
  Fix: every PMOS a pfet_01v8_hvt (0.2 to 0.9 nA off at L 0.15 um), NMOS unchanged: 1.7 nA per driver.
- **One hvt bin leaks cold.** The first hvt cut kept the keepers' W 0.42 / L 0.5 um, and ss_n40C_1v62 read
  18 nA of standby in both states. A one-device operating point showed that bin of pfet_01v8_hvt at 18 nA off
  and 160 uA/um on at ss -40 C, against about 1e-12 nA and 17 uA/um for its neighbours. Fix: keepers at
  W 0.55 um.
- **Keepers at L 1 um let the gates cross low.** Moving off that bin to W 0.42 / L 1 um cut the keepers'
  pull-up, the slave nodes' rising edge went late, and the GP/GN crossing fell to 1.10 V at ss_n40C_1v62
  (1.54 V with the regular-Vt sheet), so both switches of a cell sat near off together. W 0.55 / L 0.5 um
  gave 1.47 V; the pull-ups at W 3.5 um instead of 2.5 um (hvt gives less current) gave 1.59 V, at
  1.14 ns against 0.84 ns of delay at ss.
- **Drawn, the slave nodes were too long.** The first layout put the slave pass gates in the top row with
  the master, so the slave nodes crossed to the keepers and isolation inverters in the bottom row: 8 fF of
  wiring each. The extracted delay was 2.23 ns at ss_n40C_1v62 against the 2 ns row (1.14 ns on the
  schematic). Fix: the slave latch moved into the bottom row and the master's outputs and both clocks cross
  instead, 1.96 ns; the clock inverter doubled (CLK_B runs in both rows, 13.8 fF of wiring), 1.72 ns.
- **Drawn, the gates crossed low at ss.** With the bench at the bias block's VSWL (0.52 V at ss_n40C_1v62)
  the extracted driver's GP and GN crossed at 1.09 V, and the whole circuit's `function` read 1.10 V for a
  switch turning off (1.39 V before the hvt change). Read on the slave nodes: the one that rises, which
  turns its switch on, charged through the master buffers' hvt PMOS at L 0.5 um and came 0.6 ns after the
  other fell, so the on switch let go first. Fix: those two PMOS at L 0.25 um: 1.53 V extracted, delay
  1.57 ns (from 1.65 ns); the register's hold margin in `function` fell from 0.92 to 0.62 ns at tt
  (0.47 ns before the hvt change).
- **Drawn, the static clock feedthrough tripled.** `ripple` at tt_27C_1v80 read static_glitch_lsb
  0.050 LSB and ripple_1mhz 0.400 LSB with the extracted drivers, against 0.016 and 0.365 LSB before the
  hvt change and 0.018 and 0.368 LSB after it, both on the schematic. The same deck rerun with the
  extraction's couplings from GP and GN to the latch's nodes taken out read 0.022 and 0.368 LSB; the
  largest was 0.63 fF from GP to master_q, whose vertical in the slave pass gate ran 0.7 um beside GP's.
  Fix: a keeper beside GP and the pass gate beyond it: 0.038 and 0.382 LSB. What remains is GN's and
  GP's coupling to their own column's drive (0.5 and 0.4 fF) and to the slave nodes (0.4 fF); it is
  recorded, with no row on it.

## OTA layout

- **Phase and gain margin of the reference loop fell with the OTA extracted.** `loop` at tt_27C_1v80,
  ota_fc and ota_bias extracted (vi_ref on its sheet), read PM 69.28 deg and GM 13.35 dB against 74.90 deg
  and 15.81 dB with both OTA leaves on their sheets (first layout: every terminal on metal2 down to one
  track bundle under its row). With every extracted capacitor of ota_fc taken out by hand the loop read
  74.88 deg and 15.67 dB, so the finger splits and the bias's extraction cost nothing; taken out net by
  net: FA and FB +2.5 deg and +1.1 dB, INP and INN (SENSE and VREF) +2.2 deg, XA, LA and LB +0.8 deg,
  OUT nothing. Most of it sits in the devices as the kit's generator draws them: one W 20, L 2 lvt PMOS
  extracted alone gives 1.42 fF from each contact strip to the gate and 0.66 fF from each strip to the
  well (the input pair's body, TAIL), per finger whatever the routing; with 32 fingers that is 45 fF from
  SENSE to FA/FB and to TAIL, as the full extraction shows (INP-TAIL 58 fF, INP-FA 24 fF, FA-TAIL 59 fF).
  A smaller diffusion-contact coverage (diffcov 20, full_metal 0) leaves the generator's local-interconnect
  strips at full length and changed it by 0.5 %. Tried: (1) gates on a second track bundle over each row,
  so that no gate riser runs beside a drain strip: 69.84 deg, 13.19 dB; (2) the input quad moved next to
  the folding devices, FA and FB's spine shortened: 69.87 deg, 13.19 dB (with ota_bias's sheet as drawn,
  below, the sheets read 75.17 deg and 15.71 dB). Both kept. (3) tracks 0.42 um wide on a 1.6 um pitch
  and spines on 1.5 um (FA 148 to 137 fF): 70.19 deg, 13.29 dB for 19 % more area; not kept. The budget of
  3 deg and 1 dB from the sheets is missed (in `signoff/pending`); 60 deg and 10 dB are met.
- **ota_bias's current moved 2.3 % with its mirrors split.** For common centroids MP1 to MP5 are drawn as
  two fingers of 2.5 um and MN1, MN3, MN5 as two of 2 um; `obias_supply` at tt read I_B 2.534 uA extracted
  against 2.477 uA on the sheet of single W 5 and W 4 devices (narrow-width shift of the 1:8 ratio to
  MN2). Fix: the sheet draws the same fingers (W, L and total W unchanged): 2.539 uA on the sheet.
- **The OTA's systematic offset misses 0.1 mV at ff.** `ota_alone` with OUT at the gate line's own level:
  0.076, 0.097 and 1.41 mV at tt, ss and ff extracted (0.080, 0.105, 1.36 mV on the sheet). At
  ff_125C_1v98 the gate line sits 0.356 V under VDDA, leaving MLB 0.22 V and MLCB 0.14 V, and the gain
  falls to 48 dB (66 dB at tt); the offset is OUT's distance from the mirror's diode level XA over that
  gain. A smaller RCP would share the 0.356 V more evenly, but leaves MLB about 4 U_T at tt, and from the
  gain alone (an estimate, not simulated) would bring the ff offset down only to about 0.7 mV; not done.
  In `signoff/pending`.

## OTA offset at ff

Sheet sweeps (scratch copies of ota_alone's deck on both OTA sheets, one device size at a time) found two
causes at ff_125C_1v98. (i) The mirror's V_SG is only 0.238 V there, under MLA's 0.187 V V_SD plus a saturated
cascode: MLCA is left 0.05 V and in triode, and XA sits 0.12 V above OUT (sheet). (ii) MPU, lvt and off at V_GS = 0,
leaks 16 nA into OUT at ff (24 fA as a standard-V_t device): about 0.21 mV of the 1.38 mV. A smaller W/L of
MLA/MLB (about 10) puts XA at OUT's level at all three corners (XA 0.568, 0.741, 0.368 V under VDDA for W 40,
L 4, against OUT's 0.62, 0.83, 0.36 V). The catch is XA's pole, which this moves, and with it the loop's
phase and gain margins in opposite directions (pole below: MLA's g_m over the gate capacitance of MLA and
MLB, from the sheet's operating point). In each attempt below MPU is standard V_t, the sheet and
layout/ota_fc.tcl were changed together (LVS match, centroids at 0), and the figures come from ota_fc
extracted (signoff/ota_fc.toml ota_alone, signoff/idac8.toml loop):
- **(1) MLA/MLB W 40, L 4 (160 um2 each, as before).** Offset 0.039, 0.069, 0.023 mV at tt, ss, ff; gain
  63.3, 62.9, 44.9 dB. Loop PM 65.47, 73.26, 64.92 deg (was 69.87, 76.13, 68.65); GM 13.80, 15.16, 19.16 dB.
  The gate capacitance on XA was the same, but the mirror left weak inversion: its g_m/C pole fell from about
  11 to 5.5 MHz at tt. Phase margin lost; reverted.
- **(2) MLA/MLB W 26, L 2.5.** Pole about 14.7 MHz. Offset 0.043, 0.072, 0.022 mV; gain 62.7, 62.1,
  44.6 dB. PM 71.13, 77.85, 69.82 deg; GM 13.32, 15.00 and 17.16 dB: 0.66 dB down at ff. The input offset's
  sigma rose from 1006 to 1066 uV (20 seeds at tt, same seeds, sheet). Reverted.
- **(3) MLA/MLB W 28, L 2.7.** Pole about 12.5 MHz at tt and 11.7 MHz at ff. Offset 0.042, 0.071, 0.016 mV;
  gain 62.8, 62.3, 44.7 dB. PM 70.41, 77.30, 69.22 deg, all at least as before; GM 13.23, 14.89 and
  17.20 dB. ff is still 0.62 dB down, and (2) with a higher pole read nearly the same, so the GM lost at ff
  does not come from the pole alone. A likely cause, not checked: once the diode side is a true cascode at
  ff, the mirror path carries its full half of the signal up to the phase crossover (7.48 MHz here).
  Reverted. vref and startup_vref were not run for any of the three.
None is kept, MPU's standard V_t included: alone it leaves about 1.16 mV at ff (sheet), and it was not
checked on its own. A next step would be a diode-side level that does not move XA's pole: for example, the
W 80, L 2 mirror kept, with the diode side's gate taken through a source-follower shift. In
`signoff/pending`.

## Reference core layout (vi_ref)

Figures from `loop` and `function` at tt_27C_1v80 (signoff/idac8.toml) and `vi_ref_ratio` (signoff/vi_ref.toml);
"on the schematic" means vi_ref's sheet with the other drawn leaves extracted. Before the sheet was
segmented: full scale 509.74 uA, PM 74.90 deg, GM 15.81 dB, IBN ripple 0.619 LSB; after it (two segments of
54.1 um for each of RSR and RSN, four for RSC and RSS): 509.74 uA, 74.88 deg, 15.79 dB, 0.619 LSB.

- **Serpentines extract short.** RREF drawn as eight 55 um segments of the kit's serpentine extracted at
  L = 404.45 um against the sheet's 440, RSB as four of 54 um at 214.41 against 216. Fix: segment lengths
  set by extracting until the match gave the sheet's L: 59.326 um (439.99 um) and 54.4 um (216.01 um).
- **Tap contacts flush with their local interconnect.** The first cut's n-tap strips ended their contacts
  at the ends of the li, which KLayout and Magic refuse (li.5). Fix: the contacts stop 0.1 um short.
- **The model bench stopped once vi_ref was extracted.** It read R_REF's thermal noise by the sheet's name
  (`xref.xvi.xrref`), which the extraction numbers (X121): "RHS ... invalid". Fix: the bench finds the one
  res_high_po_5p73 between SENSE and VSSA in the netlist it simulates and reads that name.
- **IBN ripple nearly doubled with vi_ref extracted.** The first layout read PM 73.13 deg, GM 15.07 dB and
  ibn_ripple_1mhz_lsb 1.159 against 0.619 on the schematic (full scale 509.751 uA, unchanged). Removing the
  extracted capacitances by group from that netlist: all of them 0.619; those touching VDDA 0.962; between
  signal nets 0.925; SENSE's and IBN's to VDDA 1.048. Nets that follow VDDA (PR, PN, VCR, the gate line) do
  no harm towards VDDA; their capacitance to the still nodes SENSE, IBN and ND injects the ripple. Tried:
  (1) the cascode units drawn with no metal on their strips (contacted at the foot only), which cut PN to
  IBN from 98 to 33 fF and PR to SENSE from 102 to 32 fF, and the MIMs moved up over row B and the
  power-down row, off channel B (IBN and SENSE to VDDA 31 to 11.5 fF and 32 to 12.8 fF): 1.085 LSB;
  (2) ND, MB1's drain and the diode node of the VCR sinks, which ran from row A's left strap through the
  whole bundle between PS and RXS (0.880 without its capacitances), dropped beyond row A's right end on a
  short track between IBN and IBC, with SENSE and IBN between tracks that stay still: 0.949 LSB, PM
  73.87 deg, GM 15.50 dB. On that extraction, removing one coupling at a time: PN to IBN (33 fF) 0.946,
  since it lies across the cascode and its current reaches IBN anyway; IBN to VCR (15.6 fF, mostly local
  interconnect beside the cascodes' gates) 0.846; all of IBN's to nets that follow VDDA 0.738; GATE's
  0.818. At ss_n40C_1v62 and ff_125C_1v98 `loop` reads 1.32 and 0.87 LSB against 0.89 and 0.57 with the
  schematic, and the whole-circuit `ripple_1mhz` at tt 0.613 LSB against 0.511. Recorded here;
  `reference_supply_ripple` (at most 2 LSB) and `ripple_1mhz` (at most 1 LSB) are met.
- **Less coupling on SENSE raised IBN's ripple.** With two spare strap columns between SENSE's strap and
  the VCR gate bar's (SENSE to VCR 26 to 19.6 fF), `loop` read 0.977 LSB against 0.949: the ripple that
  SENSE picks up reaches IBN through the loop with the opposite sign and cancels part of IBN's own, as
  removing SENSE's capacitances from the extraction had shown (1.12 LSB). The columns were put back.
- **`vi_ref_ratio` settled on a false point at tt with res low.** Its first servo (gate = VDDA + 1e5 x
  (SENSE - VREF)) left SENSE at 0.459 V at the crossing xt_tt_27C_1v80_reslow, which the bench refuses.
  Fix: the servo's gate limited between VSSA and VDDA by a tanh; the six crossings then read IBN/I_REF
  0.99810 to 0.99890 (extracted), and the three CI corners the same figures as before.
- **A check in the layout script caught the first planted layout fault.** The slip first planted (the IBN
  mirror's sources on SR) left row A's SN line with no strip, which the script refuses, so the fault's build
  failed instead of its LVS. The fault is now RSN's chain ended on SR in the matched row's table, which only
  the match sees.
- **Phase margin missed at crossing (f) with every leaf drawn.** With vi_ref, ota_fc and ota_bias all
  extracted, `loop` at xf_ss_125C_1v62_reslow read 57.09 deg and 10.60 dB (64.03 deg and 12.81 dB there
  with the reference on its sheets, `doc/crossings.md`); tt, ss and ff read 69.10, 75.20 and 68.28 deg.
  The OTA's extracted capacitance on FA/FB and its inputs (OTA layout, above) brings its non-dominant
  poles down. An ideal 1.8 pF or 3.6 pF added from CGB to VDDA in a scratch deck gave 62.52 and 67.29 deg at
  (f) (10.90 and 11.08 dB) and moved the late-VREF start at (c) from 6.82 to 6.88 us. Fix: the gate line's
  MIM bank from five units to seven, sheet and layout together (the two new units over row B's right end,
  DRC and LVS clean): 78.77, 84.81 and 76.28 deg at tt, ss and ff, 66.80 deg and 11.07 dB at (f); IBN's
  share of 1 MHz ripple rose from 0.79 to 0.88 LSB at tt (row at 2 LSB), since the loop's gain at 1 MHz is
  lower.

## Bias supply rejection (Revision 4)

Figures from the whole circuit with the core, drivers and bias extracted. `psr` is the .ac bench from VDDA to
the full-scale load current (LSB for 100 mV of ripple amplitude); at 1 MHz it read 6 % under `ripple` at tt
and 4 % under it at ss on the same netlists, so it was used to compare variants of the extracted bias
netlist edited by hand, and `ripple` and `startup` confirmed the chosen ones.

- **The bias's own share of ripple_1mhz is mostly VBN, not VBC.** With VBN held by an ideal source at its
  operating point, `psr` at tt read 0.163 LSB at 1 MHz against 0.478; with VBC held, 0.403; with both,
  0.149. The reference's IBN ripple passes the 7 kohm filter into 37 pF of gates (tau 0.52 us) nearly
  whole at 1 MHz; VBC at 8.4 mV p-p moves the output by about 0.01 LSB a mV.
- **Attempt 1 on VBC: the gate line held to VDDA by MIM.** Four 1.8 pF MIMs from pdiode to VDDA moved VBC
  under 1 MHz from 0.042 to 0.039 V/V (`psr`, tt; 8.4 to 7.7 mV p-p for 200 mV p-p) and ripple_1mhz from
  0.478 to 0.471 LSB. The gate line already has about 25 pF of gate to VDDA against about 0.13 pF to quiet
  nodes; what moves V_SG is NIC_OUT's output resistance (V_SG 0.41 % of VDDA at 10 kHz, 0.71 % at 1 MHz, bias
  alone, 10 uA fed). With pdiode forced ideally to VDDA - V_SG, VBC still moved 2.3 % of VDDA at 10 kHz and
  2.1 % at 1 MHz (bias alone): the feeds' channel-length modulation and drain capacitance to the n-well.
  Not kept: the MIM slowed the mirror at power-up before (Bias layout) and buys nothing here.
- **Attempt 2 on VBC: a series resistor from the replica to the VBC pin.** 200 kohm of res_high_po between
  the replica's diode node and VBC, with the 7.2 pF: bias alone 0.033 to 0.0074 V/V at 1 MHz; in the whole
  circuit (`ripple`, tt) VBC 8.46 to 5.2 mV p-p and ripple_1mhz 0.511 to 0.481 LSB. The cascodes' C_gd to
  the cell nodes, which move 190 mV p-p with the on-gates at VDDA, then drive a high impedance. Not kept: it
  delays VBC, and with it the release of VBN.
- **Attempt 3 on VBC: more MIM.** Four more 1.8 pF on VBC, two on vov_top and two on vbc_src, stacked as a
  second MIM row over the first, with RFILT at 10.5 kohm: `ripple` read VBC 3.79, 3.96 and 4.01 mV p-p and
  ripple_1mhz 0.349, 0.431 and 0.319 LSB at tt, ss and ff, and 5.9 mV p-p at crossing (a), where vov_top
  moved 6.6 mV p-p and led VBC through the follower (phase -28 deg, then -42 and -44 deg on vbc_src and VBC)
  while V_SG of the gate line moved 1.1 mV p-p. But `startup_vref`'s late VREF start took 8.16 us at
  ss_n40C_1v62 against its 8 us row (6.44 us before): PIC_VBC's 8 uA charges VBC's MIMs, and VBN waits for
  VBC. The four on VBC were taken out again (7.36 us); the two rows on vov_top and vbc_src stay. 1 mV on VBC
  needs a VBC impedance near 1 kohm at 1 MHz, about 150 pF, or a vov_top that does not move: the budget stays
  in `signoff/pending` with its best figure.
- **A larger VBN filter costs the start.** RFILT at 28 kohm (4 times) gave `psr` 0.376 LSB at ss (0.610 at
  7 kohm) but `startup` at ss_n40C_1v62 took 12.4 us against 10 (7.1 us at 7 kohm), and `powerdown`'s
  wake-up did not settle within its 9 us window. At 14 kohm with the eight MIMs `startup` took 9.72 us, at
  10.5 kohm 8.78 us. Kept: 10.5 kohm (L 44.6 um), tau 0.65 us with the replica.
- **IBN beside VSWL.** The bundle's IBN track ran beside VSWL, which rides VDDA through its MIMs: 17 fF.
  Taking that capacitance out of the extracted netlist moved `psr` at tt from 0.478 to 0.447 LSB. Fix: the
  tracks reordered so that IBN lies between PD and IBC.

## Supply rejection with every leaf drawn

Figures with all six leaves extracted and the gate line's seven MIMs (whole circuit, `ripple` and `loop`).

- **ripple_1mhz_margin missed at ss.** `ripple` read 0.437 and 0.534 LSB at tt and ss_n40C_1v62 (0.372 and
  0.464 LSB with the reference on its sheets, same bias): the project row holds 0.5 LSB. With vi_ref
  extracted IBN's own share of 1 MHz ripple (`loop`) rose from 0.62 to 0.79 LSB at tt, and the two added
  gate-line MIMs took it to 0.88 LSB (1.18 LSB at ss): the loop's gain at 1 MHz is lower. The extracted vi_ref
  couples IBN by 33.5 fF to pn (the IBN cascodes' sources, which ride VDDA with the gate line), 15.6 fF to
  vcr, 11.4 fF to VDDA and 2.9 fF to vdr: about 63 fF to nodes that follow the supply, 40 nA peak at 1 MHz
  under 100 mV, 0.5 LSB of IBN's share into the replica's 6.8 kohm diode. Tried, `loop` at ss_n40C_1v62,
  then at crossing (f) xf_ss_125C_1v62_reslow: (1) six MIMs in place of seven: IBN 1.183 to 1.142 LSB, phase
  margin at (f) 66.8 to 62.2 deg; (2) RZ 30 um in place of 20 um (7.4 kohm): IBN 1.053 LSB, but the gain
  margin at (f) fell to 9.38 dB against its 10 dB row; (3) RZ 10 um: IBN 1.342 LSB. With the filter's
  10.5 kohm already bound by the late-VREF start (7.59 us at ss against 8 us), none is kept; the row stays
  in `signoff/pending` with its figure. Not tried: about 20 pF of MIM from IBN to VSSA, a pole at the
  replica's diode near 1 MHz (a third MIM row in the bias block), and moving IBN's track in vi_ref away
  from vcr.

## CI cost with every leaf drawn

- **`make test` missed its 1900 s and 200 CPU-min.** The CI run of db85f7e (3709 s of `make test`, well over 200 CPU-min of
  simulation) against 1615 to 1742 s and 176 to 190 CPU-min with three leaves drawn. The reference's three
  extractions hold 350, 125 and 91 device instances (vi_ref, ota_fc, ota_bias: every finger a device, the
  900 um power-down header as 90) against about 190 on their sheets, and the benches that are mostly
  reference slowed most: the model's block runs (DC sweeps) about 5700 s against 2219 s, `unit_mc`'s 150 runs
  2383 s against 751 s. The time-step override on `staircase`, `startup` and `supply` saves about a
  fifth of each. Not yet done: fewer, wider fingers where LVS merges them anyway (the header, the unit rows)
  and the model's block runs as transient ramps, as `vref` and `compliance` already are.
- **The model's array block run stops in 4 of 9 samples.** With the reference extracted, the DC sweep that
  steers one cell at a time (reltol 1e-6) fell back to a transient operating point at two points of
  `model_array_0.sp` in samples tt 3, ss 1, ss 3 (and `model_array_1.sp` in ss 2), and the deck's own check
  (the two outputs' sum moved by more than 1e-4) stopped it: inl_yield and dnl_yield have no value there and
  stand in `signoff/pending`. Tried: itl2 = 1000 on the failing deck, which had not finished after 500 s.
  Next: the sweep as a transient of steered codes, as `unit_mc` already reads code 255.
