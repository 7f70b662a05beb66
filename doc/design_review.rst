Design review record
====================

The plan was reviewed three times: once before design work (R1 to R7); once after the first cut had been
read, re-run with its inner nodes saved and run at the crossings of the specification's ranges (R8 to R13),
with the revised plan read again (Q1 to Q5); once after every row had a figure (R14 to R19), with
Revision 3 of the plan read again (Q6 to Q10); and once after three leaves were drawn and power-down built
(R20 to R22), with Revision 4 read again (Q11 to Q15). Each finding is listed with its severity, the fix or the
reason for none, the test or run that covers it, and its result now.

Rows R20 to R22 and Q11 to Q15 give results with all six leaves extracted, from scratch runs, ``make
crossings`` and ``make ripple_sweep`` on the circuits of commit 10f45d6, as each row says, and from the
sign-off run of commit db85f7e inside ``.ci/run``. Unless a row says otherwise, the earlier rows' results
come from the sign-off run of commit 082c3e4
(``signoff run signoff/idac8.toml`` inside ``.ci/run``), which runs every bench at tt_27C_1v80,
ss_n40C_1v62 and ff_125C_1v98 with the three drawn leaves (the core with its units, cascodes and switch
pairs, the switch driver and the bias block) extracted and the reference as schematics. Crossing figures
come from ``make crossings`` on the circuits of commits b0d1010 and 280d31d (``doc/crossings.md``, section
"Power-down, the drawn driver and the drawn bias at the crossings"), with the same three leaves extracted;
figures of earlier runs name their commit. The
crossings are (a) ss/-40 C/1.62 V/res low, (b) ff/125 C/1.62 V/res low, (c) ss/125 C/1.62 V/res high, (f)
ss/125 C/1.62 V/res low, and tt with res high and with res low.

Severity: *high* breaks a binding row or the function at some corner, *medium* eats a budget or a margin
that a row depends on, *low* costs time or clarity only.

.. list-table::
   :header-rows: 1
   :widths: 5 7 26 24 20 18

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by
     - result now
   * - R1
     - high
     - Register and driver latches acted on the same CLK edge; at ss/-40 C/1.62 V the analog clock path
       slows and the latch hold margin vanishes.
     - Master-slave drivers: data taken while CLK is high, switches move at the falling edge.
     - ``function`` prints ``hold_margin_ns`` at every corner in CI; ``settle`` moves the switches at the
       falling edge at every corner in CI; on the digital side, ``flow`` times the routed decoder at its
       slow and fast corners with a 5 % derate, and ``logic_tb`` checks its outputs at both edges.
     - met: 0.47, 0.56 and 0.49 ns at tt, ss, ff; decoder setup slack 6.44 ns at ss_n40C_1v60 and hold
       slack 0.32 ns at ff_n40C_1v95, closed at a 20 ns clock against the 100 ns in use; 0 mismatches in
       1444 vectors.
   * - R2
     - high
     - The low-swing latch between VDDA and VSWL hardly flips at ss cold and the switch gates cross low.
     - Latches on full rails; low swing only in the output stage; pull-ups 2.5 times the pull-downs so the
       gates cross high into the 10 um switches.
     - ``function`` prints the gate crossings, driver delay and off-switch V_GS at every corner in CI and at
       the crossings.
     - met: off-edge crossing 1.77, 1.39 and 1.97 V at tt, ss, ff (0.88 V at ss before the pull-ups were
       widened, ``doc/failures.md``), 1.37 V at (a); driver delay 0.85, 1.20 and 0.71 ns.
   * - R3
     - high
     - Minimum-L nfet_01v8 switches pull the cell node down and the cascode out of saturation (load INL
       0.65 LSB).
     - nfet_01v8_lvt switches, 10 um for a 16-unit cell (V_GS - V_th at most 0.13 V); VBC from a replica
       that tracks V_ov; margins printed.
     - ``function`` margins at every corner in CI; ``staircase`` and ``supply`` at ss_n40C_1v62 in CI;
       ``unit_mc`` with 5 seeds at the crossings.
     - met: unit V_DS margin 0.166, 0.178 and 0.129 V and cascode margin 0.416, 0.223 and 0.588 V at tt, ss,
       ff; at least 84 mV (82 mV in the worst of 5 seeds) and 168 mV over the crossings.
   * - R4
     - medium
     - The 1 MHz ripple budget was in the 2 uA LSB and missed the switch common nodes.
     - One cascode per cell in a row at the array edge, VBN filtered, budget in the corner's smallest LSB.
     - ``ripple`` at every corner in CI on the extracted array; ``ripple10`` printed.
     - met: ripple_1mhz 0.37, 0.46 and 0.33 LSB at tt, ss, ff; ripple10 1.47, 1.83 and 1.20 LSB, within the
       2 LSB stretch.
   * - R5
     - high
     - Standard-threshold PMOS in the OTA pair and mirror diode leave no headroom at 1.62 V, -40 C.
     - pfet_01v8_lvt pair, diode and mirrors; native follower nfet_03v3_nvt.
     - ``loop``, ``startup``, ``supply`` and ``vref`` at ss_n40C_1v62 in CI.
     - met: phase margin 81.4 deg, start 7.0 us, supply shift 0.21 LSB at ss; the follower and mirror diode
       are gone in Revision 3 (R15, R16), and the OTA's own output stays 60 mV inside its stack at ss.
   * - R6
     - medium
     - The R_REF head resistance left full scale at 504.3 uA, under fs_current_tt.
     - R_REF of 25.0 kohm including its heads, set by a tt operating point and reset after each change to
       the mirror.
     - ``function`` (fs_current_tt) in CI.
     - met: 510.01 uA at tt, with R_REF and the degeneration resistors of Revision 3.
   * - R7
     - low
     - The CPU time of the whole-circuit runs was not shown.
     - Per-cell cascodes, only judged nodes saved, run times recorded.
     - The README's run-time table, from the CI run.
     - recorded: ``.ci/run`` 29.5 min on 8 cores, 191 min of simulation in all; the staircase is the
       critical path (936 to 994 s a corner); the DC benches of the reference take 45 % of the CPU time.
   * - R8
     - medium
     - With the on-gates at VDDA, 100 mV of 1 MHz ripple moved C18 by 193 mV p-p and VBC by 10.9 mV p-p;
       clock feedthrough was 0.29 LSB at a static code.
     - VBC from a V_ov-tracking replica with MIM; isolation inverters between the slave latch and the
       output stage; on-gates stay at VDDA (Q1).
     - ``ripple`` and ``ripple10`` print C18, VBC and unit-drain p-p and ``static_glitch_lsb`` at every
       corner in CI and at the crossings.
     - met in part: static glitch 0.016, 0.015 and 0.008 LSB (budget 0.15); VBC 4.3, 4.9 and 4.8 mV p-p at
       tt, ss, ff and up to 8.6 mV at (f), against the 1 mV design budget, which stays open
       (``signoff/pending``).
   * - R9
     - high
     - Unit V_DS margin 3.5 mV at (f) (-2.7 mV in a seed): the fixed 0.4 V VBC shift does not follow V_ov
       hot.
     - VBC = unit V_GS + a fixed drop - the V_GS of a low-density follower, which is V_ov + 0.2 V at every
       corner; headroom from wider switches.
     - ``function`` margins in CI; ``make crossings`` with 5 seeds of ``unit_mc``.
     - met: 84.3 mV at (f), 82.1 mV in its worst seed.
   * - R10
     - high
     - ripple_1mhz 1.008 to 1.394 LSB at four 1.62 V crossings: the IBC mirror left saturation at the
       1.52 V trough.
     - Every bias pin sinks into an NMOS diode (0.72 to 0.85 V), so the reference mirrors keep their V_SD;
       every bias device saturated at the trough.
     - ``ripple`` at the crossings; project row ``ripple_1mhz_ff_1v62`` (crossing (b)) in CI;
       ``function`` prints ``bias_vds_margin_v``.
     - met: ripple_1mhz at most 0.48 LSB over the crossings, 0.35 LSB for the (b) row; least bias margin
       108 mV at (b).
   * - R11
     - medium
     - Off-switch V_GS -0.194 V at (a): VSWL from a diode that runs hot on res low.
     - VSWL from a replica of a 16-unit switch with its gate 0.3 V below VDDA, decoupled to VDDA.
     - ``function`` at every corner in CI and at the crossings.
     - met: -0.28, -0.28 and -0.25 V at tt, ss, ff; at most -0.232 V over the crossings.
   * - R12
     - high
     - The start-up injector conducts only on fast cold ramps; at VREF = 0 V the DAC sinks 16 to 30 % of
       full scale.
     - The OTA biased from its own self-starting reference (``ota_bias``); see Q4.
     - ``startup`` (1 us ramp, whole circuit) and ``startup_vref`` in CI; ``make slowramps``.
     - met: start 6.0, 7.0 and 5.6 us at tt, ss, ff; slow ramps to 1 ms and a brown-out start
       (``doc/crossings.md``, earlier revision). Full scale at VREF = 0 is now zero (R15).
   * - R13
     - medium
     - Reference loop gain margin 8.2 dB at tt/res low: a notch at 20 to 50 MHz.
     - Larger compensation capacitor (2.1 pF) and the OTA's own bias; ``loop`` prints ``gm_db``; project row
       ``reference_gain_margin`` at least 10 dB.
     - ``loop`` at every corner in CI and at the crossings.
     - met: 15.8, 18.2 and 18.0 dB at tt, ss, ff; 12.8 dB at (f), the least of the crossings.
   * - Q1
     - medium
     - A quiet on-gate rail below VDDA does not fit the stack at (a), (b), (f).
     - On-gates stay at VDDA; headroom from the switch width; the 10 MHz stretch is fought with C[ ].
     - ``function`` margins; ``ripple10``.
     - the 10 MHz stretch is met with the extracted core (1.83 LSB at ss); C[ ] sums to 633 to 683 fF on the
       drawn core against the 0.5 pF design budget, listed in ``signoff/pending``.
   * - Q2
     - medium
     - The revised ripple budget dropped the output node and used the 2 uA LSB: 0.96 to 1.01 LSB at (c).
     - Rebudgeted at (c) with feedthrough at most 0.15 LSB: 0.89 LSB.
     - ``ripple`` at (c) in ``make crossings``.
     - met: 0.476 LSB at (c).
   * - Q3
     - medium
     - The reference follower's drain fell into triode at the 1.52 V trough of (a).
     - Cascoded lvt mirror diode with a tracking cascode bias: follower drain at least 0.8 V at 1.62 V.
     - ``vref`` prints the drain level and every reference device's V_DS - V_dsat at 1.52 V; project rows
       ``reference_drain_level`` and ``reference_headroom``.
     - superseded: Revision 3 has no follower and no mirror diode (R16); ``reference_drain_level`` gave way
       to ``reference_ota_output``; every reference device keeps at least 60 mV at the 1.52 V trough.
   * - Q4
     - high
     - Every OTA bias was mirrored from I_REF, so VREF = 0 was also the dead state; a late VREF left I_FS at 0.
     - ``ota_bias``: a self-starting reference for the OTA whose injector turns off once running.
     - ``startup_vref`` in CI (VREF 20 us after VDDA); ``vref``.
     - met: OTA bias up 1.33, 1.60 and 1.38 us after VDDA, full scale 5.5, 6.4 and 4.3 us after VREF arrives,
       injector 0.03, 0.000004 and 22.9 nA once started, at tt, ss, ff.
   * - Q5
     - low
     - A 100 us whole-circuit ramp would cost about 70 min.
     - 1 us whole-circuit ramp in CI; other start cases on reference, bias and array with the clock held;
       slow ramps in ``make slowramps``.
     - The README's run-time table.
     - recorded.
   * - R14
     - high
     - A 10 us supply ramp at ss/-40 C/1.62 V took full scale to 1194 uA (2.57 times final), a brown-out to
       0 V to 1167 uA on return, and the 1 us ramp of ``startup`` to 172 % above final: VBN ran to 0.97 V
       while VBC was below 0.4 V, since IBN pulled the replica's gate up past a cascode that was still off.
     - ``bias_casc`` holds the replica's gate, and with it VBN, at VSSA until VBC has passed about 0.6 to
       0.7 V; an lvt keeper carries IBN round the replica's cascode while that cascode is starved.
     - ``startup`` prints ``peak_ratio`` (row ``startup_peak``); ``powercycle`` (10 us ramp, then a
       brown-out to 0 V for 10 us, clock held; rows ``powerup_peak`` and ``brownout_peak``); ``bias_order``
       (the bias block fed IBC 5 us late, then IBC over 40 us; rows ``bias_order_late_peak`` and
       ``bias_order_slow_peak``); all at most 1.05 times final, every corner in CI; ``make crossings``.
     - met: ``startup`` peak 1.0001, 1.0000 and 1.0001 at tt, ss and ff (was 750, 1265 and 567 uA before
       the hold), start 6.2, 7.1 and 5.8 us; ``powercycle`` ramp 1.000, 1.000, 1.0003 and brown-out 1.0002,
       1.0004, 1.0000; ``bias_order`` at most 1.015; at most 1.0007 over the crossings. With the bias drawn
       but the reference before its power-down header the 10 us ramp read 1.0575 at tt (``doc/failures.md``,
       Bias layout); with the header it reads 1.000.
   * - R15
     - high
     - VREF = 0 V left 26 to 196 uA of full scale flowing through the native follower.
     - No follower: the OTA drives the reference's gate line. A VREF detector in the OTA holds the gate line
       at VDDA and the slew assist off while VREF is low, and shunts IBN to VSSA, since the lvt units still
       leak about 1 uA at 125 C with V_SG = 0.
     - ``vref`` prints ``ifs_vref0_lsb``; project row ``reference_vref_zero`` (at most 1 LSB) at every
       corner in CI; ``make crossings``.
     - met: 0.00005, 0.0003 and 0.017 LSB at tt, ss, ff; at most 0.028 LSB over the crossings.
   * - R16
     - high
     - ``reference_headroom`` -14.5 mV at ff/125 C/1.52 V: the diode-connected cascoded branch held
       V_SD(MR) + V_SD(MRC) = V_SG(MR) = 0.31 V for two devices.
     - The OTA drives the PMOS gates; the reference device and its cascode feed SENSE with about 0.9 V
       between them; the OTA's load mirror and cascode widened and its cascode bias made wide-swing, so its
       output reaches the gate line at ff, 125 C.
     - ``vref`` prints every reference, mirror and cascode device's V_DS - V_dsat and the OTA's output stack
       at VDDA 1.52 V; project rows ``reference_headroom`` and ``reference_ota_output`` (at least 50 mV)
       at every corner in CI; ``make crossings``.
     - met: least margin 72, 60 and 71 mV at tt, ss, ff (the OTA's load mirror); 59 mV at (f), the least of
       the crossings.
   * - R17
     - high
     - A mismatch draw moved full scale with sigma 0.98 % at tt and 1.45 % at ss: the 1:1 lvt mirror, the
       OTA offset (1.85 mV) and the 10-unit replica.
     - Reference and mirror units source-degenerated with matched res_high_po (IBN/I_REF is the ratio of
       two equal resistors); R_REF widened to 5.73 um; the OTA's input pair 8 x 40/2 um a side with
       degenerated folding sinks.
     - ``unit_mc`` prints ``i_fs_ua`` for each of 50 seeds; project row ``reference_fs_mismatch``
       (sigma/mean at most 0.5 %) at every corner in CI.
     - met: 0.27, 0.30 and 0.30 % at tt, ss, ff with the bias drawn (0.39, 0.43 and 0.38 % with its
       schematic, run of 4d87475; 0.41 % at (a) and 0.40 % at tt/res high, 50 seeds outside CI, same run).
   * - R18
     - medium
     - The switch sources C[ ], the output buses and their wire loads were estimates: only the array was
       drawn.
     - The 19 switch pairs and the IOUTP and IOUTN buses move into ``cs_array`` and its layout;
       ``sw_drv`` keeps the latches and the low-swing stage and drives GP[18:0] and GN[18:0]; the C[ ] and
       bus wire-load estimates go.
     - ``signoff/cs_array.toml``: DRC, LVS and extraction of the core with its switches; ``core_cap`` (AC
       probes on the extracted core) with rows ``cell_node_capacitance`` (at most 500 fF in all) and
       ``ioutp_bus_capacitance``, ``ioutn_bus_capacitance`` (at most 200 fF each); every whole-circuit bench
       simulates the extracted core.
     - drawn and LVS-clean; the capacitance budgets are missed and stay in ``signoff/pending``: the 19 cell
       nodes sum to 633, 683 and 587 fF and the buses read 197 / 202, 197 / 202 and 250 / 257 fF at tt, ss,
       ff; settling 13.8, 14.6 and 13.5 ns and ripple_10mhz at most 1.85 LSB with the three leaves
       extracted.
   * - R19
     - medium
     - The output compliance was not stated.
     - Stated and held as a row.
     - ``compliance``: a 20 ms ramp of IOUTP with the core at full scale, reltol 1e-5; project row
       ``output_compliance`` (at most 0.95 V) at every corner in CI; ``make crossings``.
     - met: 0.497, 0.445 and 0.892 V at tt, ss, ff; at most 0.60 V over the crossings.
   * - Q6
     - high
     - With the OTA driving the PMOS gate line, VREF on INP and SENSE on INN make the loop positive: I_REF = 0
       latches at power-up.
     - SENSE on the OTA's non-inverting input, VREF on the inverting one; ``loop`` breaks the loop between the
       OTA's output and the gate line.
     - ``loop`` (``post_loop.py`` rejects an inverted loop) and ``startup_vref`` at every corner in CI.
     - met: the loop is negative at every corner; phase margin 74.9, 81.5 and 69.7 deg.
   * - Q7
     - high
     - The gate line as the dominant pole needed about 27 pF undegenerated, and after a ramp the OTA would
       slew it down from VDDA for about 3.8 us at ss, so ``startup`` would reach 10 to 13 us.
     - Degeneration (g_m R_s about 2, I R_s = VREF / 4) cuts the gate line's capacitance to about 20 pF with
       the unit gates; a slew assist pulls the line down with 8 I_B while SENSE is below VREF by about
       0.1 V; the cascode gates are charged by four I_REF/8.
     - ``startup`` (row ``startup``, at most 10 us), ``startup_vref`` and ``loop`` at every corner in CI.
     - met: ``startup`` 6.2, 7.1 and 5.8 us; a late VREF 5.6, 6.4 and 4.3 us at tt, ss, ff (6.6 us at (c)
       after the VBN filter was halved, 8.46 us before, ``doc/failures.md``); gain margin 15.8, 18.3 and
       18.0 dB.
   * - Q8
     - medium
     - ``ota_fc``'s 2.1 pF compensation MIM to VSSA would land on the gate line and move V_SG under supply
       ripple (about 1.5 LSB at 1 MHz); SENSE carries the reference cascodes' drain junctions; three fault
       patches stop applying.
     - The compensation MIM goes; the gate line has 5 x 1.8 pF to VDDA through a 4.9 kohm zero resistor
       and no MIM to VSSA; every patch remade and checked with ``git apply --check``.
     - ``ripple`` at every corner in CI; ``loop`` prints ``ibn_ripple_1mhz_lsb``, IBN's share of 1 MHz
       ripple (project row ``reference_supply_ripple``, at most 2 LSB); planted fault
       ``fault_reference_mim`` (the MIM returned to VSSA) caught by that row.
     - met: ripple_1mhz 0.51, 0.63 and 0.45 LSB at tt, ss, ff with the driver and bias drawn (0.37, 0.46
       and 0.33 LSB with their schematics, run of 4d87475), at most 0.60 LSB over the crossings; IBN's share
       0.62, 0.89 and 0.57 LSB; the planted fault reads 32.0 LSB at tt and is caught.
   * - Q9
     - medium
     - Standby with the logic keeping its state leaks about 4.5 uA by the kit's Liberty, against 2 uA planned.
     - Power-down input PD on ``idac8`` (CMOS on VDDA, active high, two kit inverters make PD and PDB once):
       PD turns the OTA's bias and the OTA off, opens a switch in series with the start-up injector and
       holds its timing node low, pulls the gate line to VDDA and opens a 900 um PMOS header in the
       reference's supply (the lvt mirrors leaked about 0.1 uA a unit at ff with the gate line at VDDA
       alone), and takes VBN and VBC to VSSA; the decoder, code buffers and drivers' latches stay on VDDA.
       The drivers' PMOS are hvt (219 nA a driver at ff before, 4.2 uA for 19; 1.8 nA after, 34 nA for 19,
       ``drv_delay``). The standby row judges what ngspice sees; the routed decoder's leakage comes from the
       flow.
     - ``powerdown`` (whole circuit, three leaves extracted, code 0xFF, CLK stopped, PD high 9 to 21 us) with
       project rows ``standby_current`` (at most 2 uA), ``powerdown_off`` (1 us), ``wakeup`` (10 us),
       ``wakeup_peak`` (1.05) and ``wakeup_code`` (1 LSB) at every corner in CI and at the crossings;
       ``driver_standby`` in ``signoff/sw_drv.toml``; planted fault ``fault_powerdown`` (the injector wired
       round its PD switch) caught by ``standby_current``; ``make flow`` prints ``leakage_hot_ua`` and
       ``leakage_fast_ua`` from OpenSTA's power report.
     - met: standby 0.11, 0.09 and 0.33 uA at tt, ss, ff (at most 0.31 uA over the crossings); off 0.11,
       0.13 and 0.23 us; wake-up 5.3, 5.6 and 5.3 us with no overshoot (1.0000); the code returns within
       0.08 LSB; the routed decoder adds 0.71 uA at ff, 100 C, 1.95 V by the kit's Liberty (0.0004 uA at
       ff, -40 C); the planted fault reads 112, 73 and 145 uA and is caught.
   * - Q10
     - medium
     - The 0.5 % budget for sigma(I_FS) left out the OTA offset and the replica.
     - Split: OTA at most 0.16 %, replica 0.19 %, mirror 0.4 %; the model's constants follow the design
       (R_REF 5.73 x 440 um, IBN gain the ratio of its degeneration resistors).
     - ``unit_mc`` row ``reference_fs_mismatch``; the split from scratch decks of reference and bias (60
       seeds at tt, schematic); ``model_fs_agreement``.
     - met in all (0.27 to 0.30 % with the bias drawn), but the OTA's share is 0.19 % against 0.16 %
       (``signoff/pending``, ``fs_mismatch_ota_budget``); model_fs_agreement 0.069, 0.13 and 0.24 %; the
       planted fault ``fault_circuit_model`` (the IBN mirror's degeneration resistor a tenth short, in the
       undrawn reference, since the replica it used to shorten is now drawn and its LVS would see it) reads
       6.8 to 7.5 % and is caught.
   * - R20
     - medium
     - Supply rejection was judged at 1 and 10 MHz only; between them it rises smoothly past 1 LSB near
       3 MHz, which the datasheet did not show.
     - A supply-rejection curve by .ac in the datasheet with the transient rows marked on it; transient
       points from 0.3 to 20 MHz as a recorded make target.
     - ``psr`` (.ac from VDDA to the full-scale load current, clock held, 10 kHz to 100 MHz) at every corner
       in CI, its curve the datasheet's plot with ``ripple`` and ``ripple10`` marked; ``make ripple_sweep``
       (``doc/ripple_sweep.md``), outside CI.
     - met: .ac at 1 MHz within 4 to 10 % of ``ripple`` at the three corners and within 4 % of ``ripple10`` at 10 MHz
       at tt (``doc/ripple_sweep.md``, all six leaves extracted, commit 10f45d6); the response rises smoothly,
       0.31 LSB at 0.3 MHz to 2.85 LSB at 20 MHz at tt, past 1 LSB between 3 and 5 MHz.
   * - R21
     - low
     - Full scale drifts about -527 ppm/K at tt (res_high_po's temperature coefficient), and the datasheet
       gave I_FS at three corners only.
     - Drift in ppm/K at each process corner from a temperature sweep of a static bench, with its cause, in
       the datasheet.
     - ``compliance`` adds a DC sweep of the temperature from -40 to 125 C at each corner's process and
       supply (``fs_drift_ppm_k``, ``fs_cold_ua``, ``fs_hot_ua``), in CI; the datasheet's section "Full
       scale over temperature" and its plot.
     - stated: -527 to -537 ppm/K over the six crossings and the CI corners (``compliance``), nearly all R_REF's tc1
       (+514 ppm/K in the kit's model).
   * - R22
     - low
     - Standby with the clock running (about 15 uA) and what a code written during PD does were not stated.
     - Both stated in the datasheet from the bench.
     - ``powerdown`` runs the clock at 10 MHz for six periods inside power-down and writes 0x3C
       (``i_standby_clocked_ua``); ``wakeup_code`` now judges the output after wake-up against 60/255 of
       full scale before PD, so a code lost or ignored in power-down fails it; in CI at every corner.
     - stated: 13.8 to 15.4 uA with the clock running against 0.10 to 0.33 uA stopped; the written code comes back
       within 0.15 LSB of 60/255 of full scale at every corner and crossing.
   * - Q11
     - high
     - Every res_high_po device has its own 68 ohm contact end; splitting R_REF into eight segments for a
       shared centroid would add about 1.9 % and take full scale under ``fs_current_tt``'s floor.
     - RSR, RSN (two segments each), RSC and RSS (four each) are equal res_high_po_5p73 segments of one
       length, 54.1 um, on the sheet and in the layout alike, re-centred at tt; R_REF stays one serpentine
       beside the matched row.
     - ``function`` at tt (row ``fs_current_tt``) with ``vi_ref`` extracted; ``signoff/vi_ref.toml`` (DRC,
       LVS, extraction, row ``ibn_mirror_ratio``, a planted layout fault); ``unit_mc`` row
       ``reference_fs_mismatch``.
     - met: full scale 509.76 uA at tt with vi_ref extracted (509.74 uA on its sheet); IBN/I_REF within 0.002 % of
       the sheet's at the three corners; sigma/mean of full scale 0.36 to 0.43 % at the crossings (five
       seeds).
   * - Q12
     - high
     - Four of the five planted faults patched ``vi_ref.sch`` or ``ota_bias.sch`` only; with those leaves
       extracted the patched sheet would no longer reach a simulated netlist.
     - Each slip remade in both views: one patch edits the sheet and the layout script together and is
       built with ``make netlists layout``, so the match still passes and the slip reaches the extraction.
     - The four faults in ``signoff/idac8.toml`` (``fault_circuit``, ``fault_reference_mim``,
       ``fault_circuit_model``, ``fault_powerdown``), checked with ``git apply --check`` and run in CI.
     - met: each of the four is caught with the leaves extracted (phase margin 29.4 deg, IBN ripple 41.4 LSB, model
       against transistors 7.1 %, standby 114 uA, scratch runs at tt; the CI run reruns each at every corner).
   * - Q13
     - medium
     - The macro's VSSA offset between the bias replica and the array is unseen by a C-only extraction.
     - The top cell's script computes it from the straps.
     - Not built yet: the top cell is the next step of the plan.
     - open: no top cell.
   * - Q14
     - medium
     - Cascoding the bias's PMOS feeds for VBC's ripple leaves them out of saturation at the 1.52 V trough.
     - No cascode; the feeds' gate line and VBC as the plan has them, tried in turn, and the VBN filter.
     - ``ripple`` (``vbc_pp_mv``, project row ``ripple_1mhz_margin``, at most 0.5 LSB) at every corner in
       CI; ``vref`` prints the feeds' margins at 1.52 V; ``powercycle``, ``startup``, ``bias_order`` peaks;
       ``make crossings``.
     - partly met: ripple_1mhz 0.437 and 0.534 LSB at tt and ss with every leaf drawn (0.372 and 0.464 LSB with the
       reference on its sheets); ``ripple_1mhz_margin`` missed at ss and at (c), and VBC 5.4 to 8.2 mV p-p
       against 1 mV, both in ``signoff/pending`` with three attempts each; feeds at least 71.7 mV above V_dsat
       at (a), (b) and (f); start-up peaks at most 1.025.
   * - Q15
     - medium
     - The first CI budget could not hold with six leaves extracted, a supply-rejection sweep and the macro.
     - Every configuration's sign-off side by side; the XSPICE time-step override only where a bench's
       figures move by under a tenth of their margin; the 0.3 to 20 MHz sweep outside CI.
     - ``make signoff`` (seven configurations at once); the README's run-time table and its table of the
       override.
     - not met: 3709 s of ``make test`` and well over 200 CPU-min, against 1900 s and 200 CPU-min: with the reference
       drawn its leaves hold 566 devices in the simulated netlists against about 190 on the sheets (every
       finger, the 900 um header as 90), and the model's block runs and ``unit_mc`` took about three times as
       long; the override saves about a fifth of the staircase, ``startup`` and ``supply``.
   * - R23
     - low
     - Datasheet from commit 082c3e4's run; README gave 510 uA full scale at every corner.
     - Datasheet regenerated; full scale stated as typical and untrimmed.
     - ``make datasheet`` in ``.ci/run``.
     - fixed: both from the CI run of aefb026.

Departures from the plan
------------------------

- ``unit_mc`` reads code 1 at the operating point of the clock-held core and code 255 at the end of a 15 us
  transient from it, rather than running the whole bank at those codes; the model steers one cell at a time
  to IOUTP in a DC sweep. ``compliance`` and ``vref`` sweep by slow transient ramps, since every DC point of
  the reference falls back to gmin stepping (``doc/failures.md``).
- VBC ripple, the cell-node and output-bus capacitances and the OTA's share of the full-scale mismatch stay
  above their design budgets; every row that depends on them is met, and each is listed in
  ``signoff/pending``.
- ``bias_order`` feeds the bias block and the core its three input currents through resistors from stepped
  sources, with the reference left out, so that the start-up orders it tests do not depend on the
  reference's timing.
- The reference's supply header for power-down (900 um PMOS in series with every degeneration resistor) was
  not in the plan: without it the lvt mirrors' leakage alone missed the standby row at ff.
- Every leaf is drawn; the top level is not, so the floor plan's tracks, the 0.48 um GP/GN jog of cells 0
  to 3 and the clock lead (1.75 fF, an estimate) are not drawn.
- The gate line's MIM bank grew from five units to seven, not in the plan: with the OTA extracted the phase
  margin at crossing (f) fell to 57 deg (``doc/failures.md``).
- The array's own sign-off (``signoff/cs_array.toml``) judges the drawn core alone with a 50-seed unit sigma
  row and the capacitance budgets; a swap of two units in the placement table is caught by the layout
  script's own centroid check, not by LVS, because the script draws each unit's via from the same table.
