# Design review record

The plan was reviewed once before design work. Each finding is listed with the run or test that covers it
in this project and the result at the time of writing. Figures are from the schematic (no layout is drawn
yet) at tt_27C_1v80 unless the row names another corner; "CI" means `signoff run signoff/idac8.toml`,
which runs every bench at tt_27C_1v80, ss_n40C_1v62 and ff_125C_1v98.

| id | failing case | fix | covered by | result now |
|---|---|---|---|---|
| R1 | Register and driver latches on one clock edge lose hold at ss, -40 C, 1.62 V | Master-slave drivers, switches move at the falling edge | `function` prints `hold_margin_ns` (register data at the master against the slave closing) at every corner in CI | RESULT_R1 |
| R2 | Low-swing latch between VDDA and VSWL hardly flips at ss cold | Latches on full rails, low swing only in the output stage, gates cross high | `function` prints `gate_cross_on_v`, `gate_cross_off_v`, `driver_delay_ns`, `off_vgs_max_v` at every corner in CI | RESULT_R2 |
| R3 | Minimum-L nfet_01v8 switches push the cell node down and the cascode out of saturation | nfet_01v8_lvt switches, VBC from a replica, margins printed | `function` prints `vds_unit_margin_v` and `vds_casc_margin_v` at every corner; `staircase` and `supply` at ss_n40C_1v62 in CI | RESULT_R3 |
| R4 | 1 MHz ripple budget in the wrong LSB and missing the switch common nodes | One cascode per cell at the array edge, VBN filtered, budget in the corner's LSB | `ripple` at every corner in CI, `ripple10` printed | RESULT_R4 |
| R5 | Standard-threshold PMOS in the OTA pair and diode leave no headroom at 1.62 V, -40 C | pfet_01v8_lvt pair, diode and mirror; nfet_03v3_nvt follower | `loop`, `startup` and `supply` at ss_n40C_1v62 in CI | RESULT_R5 |
| R6 | R_REF head resistance left full scale at 504.3 uA | R_REF = 25.0 kohm including the head, set by a tt operating point | `function` (`fs_current_tt`) in CI | RESULT_R6 |
| R7 | CI time of the whole-circuit runs was not shown | Per-cell cascodes, saved nodes only, run times recorded | CI log and the README's run-time table | RESULT_R7 |

## Departures from the plan

- VBC is a diode-connected unit replica plus a 40 kohm res_high_po shift of 0.4 V referred to VSSA, not a
  replica of cascode and switch. It keeps supply ripple off the unit V_DS. The stack margins that R3 asks
  for are printed by `function` at every corner.
- VSWL is an nfet_01v8_lvt diode fed 10 uA and held by 5.4 pF of MIM capacitance. It reads 0.47 V at tt
  and about 0.40 V at ff_125C_1v98, below the planned 0.45 V.
- The crossings (ss/-40 C/1.62 V with res low, ff/125 C/1.62 V, ss/125 C/1.62 V, tt with res high and
  low) have not been run yet.
