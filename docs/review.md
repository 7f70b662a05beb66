# Design review record

The plan was reviewed once before design work. Each finding is listed with the run or test that covers it
in this project and the result at the time of writing. Figures are from the schematic (no layout is drawn
yet) at tt_27C_1v80 unless the row names another corner; "CI" means `signoff run signoff/idac8.toml`,
which runs every bench at tt_27C_1v80, ss_n40C_1v62 and ff_125C_1v98.

| id | failing case | fix | covered by | result now |
|---|---|---|---|---|
| R1 | Register and driver latches on one clock edge lose hold at ss, -40 C, 1.62 V | Master-slave drivers, switches move at the falling edge | `function` prints `hold_margin_ns` (register data at the master against the slave closing) at every corner in CI | met: 0.54, 0.56 and 0.48 ns at tt, ss and ff |
| R2 | Low-swing latch between VDDA and VSWL hardly flips at ss cold | Latches on full rails, low swing only in the output stage, gates cross high | `function` prints `gate_cross_on_v`, `gate_cross_off_v`, `driver_delay_ns`, `off_vgs_max_v` at every corner in CI | met: off V_GS -0.54, -0.23, -0.86 V; gates cross at 1.61 V or more; delay 1.25 ns at ss |
| R3 | Minimum-L nfet_01v8 switches push the cell node down and the cascode out of saturation | nfet_01v8_lvt switches, VBC from a replica, margins printed | `function` prints `vds_unit_margin_v` and `vds_casc_margin_v` at every corner; `staircase` and `supply` at ss_n40C_1v62 in CI | met: unit V_DS margin 80, 109, 27 mV and cascode margin 444, 249, 621 mV at tt, ss, ff; ff is thin |
| R4 | 1 MHz ripple budget in the wrong LSB and missing the switch common nodes | One cascode per cell at the array edge, VBN filtered, budget in the corner's LSB | `ripple` at every corner in CI, `ripple10` printed | met: 0.71, 0.82, 0.61 LSB at tt, ss, ff (row 1 LSB); ripple10 2.02, 2.34, 1.71 LSB (stretch 2 LSB, missed at tt and ss); schematic, no extracted array yet |
| R5 | Standard-threshold PMOS in the OTA pair and diode leave no headroom at 1.62 V, -40 C | pfet_01v8_lvt pair, diode and mirror; nfet_03v3_nvt follower | `loop`, `startup` and `supply` at ss_n40C_1v62 in CI | met: phase margin 78.9 deg, start-up 7.2 us, supply shift 0.33 LSB at ss_n40C_1v62 |
| R6 | R_REF head resistance left full scale at 504.3 uA | R_REF = 25.0 kohm including the head, set by a tt operating point | `function` (`fs_current_tt`) in CI | met: 510.42 uA at tt |
| R7 | CI time of the whole-circuit runs was not shown | Per-cell cascodes, saved nodes only, run times recorded | CI log and the README's run-time table | recorded: whole run 1506 s on 8 cores, staircase 1373 to 1443 s a corner |

## Departures from the plan

- VBC is a diode-connected unit replica plus a 40 kohm res_high_po shift of 0.4 V referred to VSSA, not a
  replica of cascode and switch. It keeps supply ripple off the unit V_DS. The stack margins that R3 asks
  for are printed by `function` at every corner.
- VSWL is an nfet_01v8_lvt diode fed 10 uA and held by 5.4 pF of MIM capacitance. It reads 0.47 V at tt
  and about 0.40 V at ff_125C_1v98, below the planned 0.45 V.
- `unit_mc` runs the reference, the bias block and the array, with the 19 cell nodes held at 0.8 V by the
  bench in place of the switches. The planned bench also has the switches, driven to code 1 and code 255.
- The crossings (ss/-40 C/1.62 V with res low, ff/125 C/1.62 V, ss/125 C/1.62 V, tt with res high and
  low) have not been run yet.
