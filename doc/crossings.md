# Crossings and slow ramps

Runs outside CI. `benches/crossings.toml` includes the project's configuration and adds six corners where
two or more of the specification's ranges meet at their hard ends; CI never runs them. No mismatch except
`unit_mc`, which runs 5 fixed seeds. The last section, power-down and the drawn driver and bias at the
crossings, was run on the circuits now in the tree. The sections before it are kept as the record of earlier
revisions: the reference and bias before the power-down input and without the driver and bias drawn (Revision 3
at the crossings), the reference with its
native follower and mirror diode, the bias block without its start-up hold, and the array without its switch
pairs (the sections on the reference and the slow ramps also before the array was drawn).

    make crossings                                   # each block's shortest bench at the six crossings
    make crossings CROSS_BENCHES="loop startup_vref vref" CROSS_JOBS=1
    signoff sim benches/crossings.toml loop --corner xt_tt_27C_1v80_reslow     # one run
    make slowramps                                   # 10 us, 100 us, 1 ms ramps and a brown-out

`make crossings` gives every run its own configuration (`build/crossings/config/x-BENCH-CORNER.toml`, which
includes `benches/crossings.toml`) and so its own run folder, runs `CROSS_JOBS` of them at once (2 by
default), `unit_mc` with `CROSS_SAMPLES` seeds (5 by default), `model` with `CROSS_MODEL_SAMPLES` (2),
and writes `build/crossings/table.md` with `benches/crossings_table.py`. The table keeps the figures of a
run that missed a row, lists the rows it missed, and fails the target when a run printed no figures.

## The reference: three CI corners and six crossings

Made by: CI corners, `signoff sim signoff/idac8.toml BENCH --corner NAME` for BENCH in loop, vref,
startup_vref, at commit e230e3a; crossings, `make crossings CROSS_BENCHES="loop startup_vref vref"
CROSS_JOBS=2` at the commit named in the table's heading below (cells as in e230e3a). Schematic.

`loop`: phase and gain margin of the reference loop (gain margin at the worst -180 deg crossing, frequency in
brackets). `startup_vref`: VDDA ramps in 1 us with VREF at 0 V, VREF arrives 20 us later; t_bias_us is the
OTA bias's start after VDDA, t_vref_us the time from VREF's arrival to full scale within 1 LSB; the
injector's peak shows the start-up acting, its current 1 us before VREF arrives shows it off; the sense
branch is the start-up's one standing current. `vref`: I_FS/VREF within 1 % of its value at 0.5 V from
vref_min_v to vref_max_v (0.6 V is the sweep's end), full scale at VREF = 0 V, the follower's drain at
1.62 V, and the least V_DS - V_dsat of the reference's devices at VDDA = 1.52 V with the pins at 1.07 V.

| corner | pm_deg | gm_db (at MHz) | t_bias_us | t_vref_us | injector peak / after | sense branch | ifs_vref0_ua | vref_min_v | vref_max_v | fdrain_162_v | least margin at 1.52 V (device) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 80.799 | 14.954 (25) | 1.1725 | 4.3515 | 6.5924 uA / 0.033956 nA | 0.10557 uA | 73.289 | 0.20932 | 0.6 | 1.0727 | 83.6 mV (MN) |
| ss_n40C_1v62 | 83.361 | 21.243 (31) | 1.3605 | 4.822 | 7.9252 uA / 3.7959e-06 nA | 0.090514 uA | 25.748 | 0.12015 | 0.6 | 0.8747 | 105.6 mV (MN) |
| ff_125C_1v98 | 68.703 | 29.586 (75) | 1.0117 | 3.9672 | 4.5974 uA / 22.916 nA | 0.10684 uA | 195.35 | 0.32574 | 0.6 | 1.3158 | -14.5 mV (MRC) |
| xa_ss_n40C_1v62_reslow | 80.46 | 16.49 (35) | 1.2726 | 3.8614 | 6.708 uA / 3.6297e-06 nA | 0.090511 uA | 33.956 | 0.11817 | 0.6 | 0.85705 | 93.9 mV (MN) |
| xb_ff_125C_1v62_reslow | 69.156 | 29.694 (74) | 0.90481 | 3.991 | 3.6096 uA / 20.127 nA | 0.062101 uA | 187.14 | 0.3134 | 0.6 | 1.3158 | -14.5 mV (MRC) |
| xc_ss_125C_1v62_reshigh | 80.82 | 15.754 (21) | 1.2066 | 5.1286 | 5.2667 uA / 0.92582 nA | 0.042196 uA | 96.536 | 0.26286 | 0.6 | 1.1753 | 73.2 mV (MR) |
| xf_ss_125C_1v62_reslow | 76.437 | 12.808 (25) | 1.0215 | 4.1292 | 4.8989 uA / 0.906 nA | 0.042151 uA | 128.03 | 0.2732 | 0.6 | 1.1511 | 58.3 mV (MN) |
| xt_tt_27C_1v80_reshigh | 82.227 | 17.015 (23) | 1.2295 | 4.8267 | 7.0104 uA / 0.034646 nA | 0.10557 uA | 65.329 | 0.20773 | 0.6 | 1.0822 | 89.7 mV (MN) |
| xt_tt_27C_1v80_reslow | 78.78 | 12.572 (27) | 1.1063 | 3.8369 | 6.3067 uA / 0.033162 nA | 0.10557 uA | 84.829 | 0.21232 | 0.6 | 1.0607 | 75.7 mV (MN) |

Full scale at VREF = 0 V is not zero: the OTA holds the native follower's gate at its output floor (34 mV at
tt, 72 mV at ff, 125 C) and the native device still conducts (`doc/failures.md`). The figures of
`startup_vref` (transient, 19 to 20 us) and `vref` (DC, 0 V) agree within 4 uA.

V_DS - V_dsat in mV at VDDA = 1.52 V, pins at 1.07 V (`vref`; MR, MN, MC, MS are the mirror units, the C
suffix their cascodes, MF the native follower). The headroom copy sits at 1.52 V at every corner, so
ff_125C_1v98 and xb_ff_125C_1v62_reslow read the same. The diode MR and its cascode MRC miss 50 mV at ff,
125 C (`signoff/pending`, `doc/failures.md`); every output mirror and cascode and the follower keep 50 mV or
more.

| corner | MR | MRC | MN | MNC | MC | MCC | MS | MSC | MF (follower) | fdrain_152_v |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 84.5 | 262.6 | 83.6 | 165.6 | 83.6 | 165.6 | 83.6 | 165.6 | 354.4 | 0.97262 |
| ss_n40C_1v62 | 107.9 | 486.4 | 105.6 | 192.1 | 105.6 | 192.1 | 105.6 | 192.1 | 176.2 | 0.77461 |
| ff_125C_1v98 | 45.5 | -14.5 | 55.2 | 128.0 | 55.2 | 128.0 | 55.2 | 128.0 | 568.6 | 1.2156 |
| xa_ss_n40C_1v62_reslow | 96.2 | 498.6 | 93.9 | 186.5 | 93.9 | 186.5 | 93.9 | 186.5 | 145.1 | 0.75695 |
| xb_ff_125C_1v62_reslow | 45.5 | -14.5 | 55.2 | 128.0 | 55.2 | 128.0 | 55.2 | 128.0 | 568.6 | 1.2156 |
| xc_ss_125C_1v62_reshigh | 73.2 | 147.4 | 73.2 | 152.5 | 73.2 | 152.5 | 73.2 | 152.5 | 433.8 | 1.0752 |
| xf_ss_125C_1v62_reslow | 58.6 | 162.7 | 58.3 | 143.7 | 58.3 | 143.7 | 58.3 | 143.7 | 391.1 | 1.0509 |
| xt_tt_27C_1v80_reshigh | 90.6 | 256.3 | 89.7 | 168.8 | 89.7 | 168.8 | 89.7 | 168.8 | 370.3 | 0.98206 |
| xt_tt_27C_1v80_reslow | 76.7 | 270.3 | 75.7 | 161.3 | 75.7 | 161.3 | 75.7 | 161.3 | 333.8 | 0.96056 |

## Whole circuit at the CI corners

Made by `signoff sim signoff/idac8.toml BENCH --corner NAME`, commit e230e3a, schematic, logic co-simulated.

| corner | startup t_start_us (1 us ramp, row at most 10) | ifs_final_ua |
|---|---|---|
| tt_27C_1v80 | 6.3006 | 510.01 |
| ss_n40C_1v62 | 6.9008 | 463.94 |
| ff_125C_1v98 | 5.7006 | 565.95 |

fs_current_tt (function.i_fs_ua at tt_27C_1v80): 509.99 uA (row 504.9 to 515.1 uA); R_REF is set by a tt
operating point to 107.53 um of res_high_po_1p41. With this reference, ripple_1mhz reads 0.74926 LSB at
tt_27C_1v80 and 0.84232 LSB at ss_n40C_1v62, and supply_shift 0.29947 LSB at ss_n40C_1v62 (same runs).

## Slow supply ramps and a brown-out

Made by `make slowramps` at commit e230e3a (doc/failures.md had uncommitted edits), schematic. Reference,
bias and array with the clock held and VREF present from the start (`benches/slowramp.sp`,
`benches/brownout.sp`). t_settle_us counts from the ramp's start (brown-out: from the supply's return at
32 us) to full scale within 1 LSB; t_after_supply_us counts from the supply's last rise through 99 % of its
final value (negative: full scale was reached while the supply was still rising). The brown-out holds VDDA
at 0.6 V for 10 us from 21 us, with 1 us edges; the injector fires again on the supply's return.

| run | corner | t_settle_us | t_after_supply_us | ifs_final_ua | injector peak uA | injector at end nA |
|---|---|---|---|---|---|---|
| brownout (0.6 V for 10 us) | tt_27C_1v80 | 3.5572 | 3.5722 | 509.98 | 6.6185 | 0.033985 |
| brownout (0.6 V for 10 us) | xa_ss_n40C_1v62_reslow | 3.3659 | 3.3818 | 619.38 | 6.7087 | 3.6316e-06 |
| slowramp tramp=1e-05 | tt_27C_1v80 | 9.8234 | -0.076566 | 509.98 | 0.60943 | 0.033979 |
| slowramp tramp=0.0001 | tt_27C_1v80 | 61.406 | -37.594 | 509.98 | 0.048973 | 0.033985 |
| slowramp tramp=0.001 | tt_27C_1v80 | 631.75 | -358.25 | 509.98 | 0.0033271 | 0.033985 |
| slowramp tramp=1e-05 | xa_ss_n40C_1v62_reslow | 11.159 | 1.2594 | 619.38 | 0.68008 | 3.6312e-06 |
| slowramp tramp=0.0001 | xa_ss_n40C_1v62_reslow | 79.77 | -19.23 | 619.38 | 0.065737 | 3.6316e-06 |
| slowramp tramp=0.001 | xa_ss_n40C_1v62_reslow | 793.52 | -196.48 | 619.38 | 0.0067235 | 3.6316e-06 |

## The crossing table as written by make crossings

`startup_vref` now prints the full scale after power-up with VREF at 0 V as `ifs_before_vref_ua`, so that
it is not read as the `vref` bench's DC figure at VREF = 0 (`ifs_vref0_ua`); the two differ at ss, -40 C,
where the state at VREF = 0 depends on how it was reached (0.03 uA after power-up, 25.8 uA swept down). The
table below predates the rename and shows it under the old name.

Generated by `benches/crossings_table.py` from `make crossings CROSS_JOBS=7` and copied here unchanged
but for its title; `unit_mc` shows the range of its 5 seeds and their sigma. fs_current_tt is a row of the
typical corner alone, so its misses at the crossings (the full scale moves with res_high_po and
temperature, untrimmed) are expected and listed only because the table lists every row a run missed.
Every other row is met at every crossing. The least unit V_DS margin is 85.8 mV at (f) (83.1 mV in the
worst of 5 seeds), the least cascode margin 151 mV (seed) at (f), the least bias-device margin 106 mV at
(b), the off-switch V_GS at most -0.230 V at (b), and ripple_1mhz at most 0.497 LSB at (a).

Commit 99f6a344aa3f; cs_array extracted from its layout, the other blocks schematic (signoff sim). Each row is one `signoff sim benches/crossings.toml BENCH --corner NAME` run, its log beside this table in build/crossings.

| bench | corner | figures | rows missed or not measured |
|---|---|---|---|
| function | xa_ss_n40C_1v62_reslow | i_fs_ua = 620.15, i_zs_ua = 4.9901e-05, code_err_lsb = 0.0050612, i_total_spread_ua = 0.031222, vds_unit_margin_v = 0.1578, vds_casc_margin_v = 0.18347, vov_unit_v = 0.23673, gate_cross_on_v = 1.6087, gate_cross_off_v = 1.376, driver_delay_ns = 1.1929, hold_margin_ns = 0.56267, off_vgs_max_v = -0.2834, vswl_v = 0.51122, bias_vds_margin_v = 0.18393, switch_vov_v = 0.026389 | fs_current_tt: 620.147 uA (at least 504.9, |
| function | xb_ff_125C_1v62_reslow | i_fs_ua = 565.76, i_zs_ua = 0.0019747, code_err_lsb = 0.015112, i_total_spread_ua = 0.083152, vds_unit_margin_v = 0.11039, vds_casc_margin_v = 0.24919, vov_unit_v = 0.36768, gate_cross_on_v = 1.6145, gate_cross_off_v = 1.6004, driver_delay_ns = 0.84877, hold_margin_ns = 0.48228, off_vgs_max_v = -0.22991, vswl_v = 0.74601, bias_vds_margin_v = 0.1064, switch_vov_v = 0.12614 | fs_current_tt: 565.761 uA (at least 504.9, |
| function | xc_ss_125C_1v62_reshigh | i_fs_ua = 426.22, i_zs_ua = 0.0024951, code_err_lsb = 0.0039907, i_total_spread_ua = 0.01771, vds_unit_margin_v = 0.11582, vds_casc_margin_v = 0.23376, vov_unit_v = 0.32867, gate_cross_on_v = 1.616, gate_cross_off_v = 1.5935, driver_delay_ns = 1.1688, hold_margin_ns = 0.5255, off_vgs_max_v = -0.28947, vswl_v = 0.62535, bias_vds_margin_v = 0.13573, switch_vov_v = 0.069513 | fs_current_tt: 426.219 uA (at least 504.9, |
| function | xf_ss_125C_1v62_reslow | i_fs_ua = 569.12, i_zs_ua = 0.0016717, code_err_lsb = 0.0063916, i_total_spread_ua = 0.035006, vds_unit_margin_v = 0.085832, vds_casc_margin_v = 0.17212, vov_unit_v = 0.37634, gate_cross_on_v = 1.615, gate_cross_off_v = 1.5849, driver_delay_ns = 1.165, hold_margin_ns = 0.52551, off_vgs_max_v = -0.27948, vswl_v = 0.60968, bias_vds_margin_v = 0.15168, switch_vov_v = 0.093091 | fs_current_tt: 569.122 uA (at least 504.9, |
| function | xt_tt_27C_1v80_reshigh | i_fs_ua = 448.53, i_zs_ua = 0.00052668, code_err_lsb = 0.0043747, i_total_spread_ua = 0.019355, vds_unit_margin_v = 0.17607, vds_casc_margin_v = 0.43871, vov_unit_v = 0.25017, gate_cross_on_v = 1.7942, gate_cross_off_v = 1.781, driver_delay_ns = 0.8414, hold_margin_ns = 0.53123, off_vgs_max_v = -0.28883, vswl_v = 0.78599, bias_vds_margin_v = 0.18601, switch_vov_v = 0.035251 | fs_current_tt: 448.529 uA (at least 504.9, |
| function | xt_tt_27C_1v80_reslow | i_fs_ua = 598.89, i_zs_ua = 0.00010204, code_err_lsb = 0.0054135, i_total_spread_ua = 0.032943, vds_unit_margin_v = 0.15194, vds_casc_margin_v = 0.38304, vov_unit_v = 0.29001, gate_cross_on_v = 1.7933, gate_cross_off_v = 1.7758, driver_delay_ns = 0.83751, hold_margin_ns = 0.51792, off_vgs_max_v = -0.27508, vswl_v = 0.77492, bias_vds_margin_v = 0.20204, switch_vov_v = 0.053329 | fs_current_tt: 598.889 uA (at least 504.9, |
| loop | xa_ss_n40C_1v62_reslow | dc_phase_deg = -0.039971, pm_deg = 80.46, ugb_mhz = 5.4461, a0_db = 71.553, gm_db = 16.49, gm_mhz = 35.466 |  |
| loop | xb_ff_125C_1v62_reslow | dc_phase_deg = -0.021715, pm_deg = 69.156, ugb_mhz = 5.0414, a0_db = 65.927, gm_db = 29.694, gm_mhz = 74.463 |  |
| loop | xc_ss_125C_1v62_reshigh | dc_phase_deg = -0.05089, pm_deg = 80.82, ugb_mhz = 3.1968, a0_db = 69.005, gm_db = 15.754, gm_mhz = 21.069 |  |
| loop | xf_ss_125C_1v62_reslow | dc_phase_deg = -0.032436, pm_deg = 76.437, ugb_mhz = 5.5924, a0_db = 69.887, gm_db = 12.808, gm_mhz = 24.941 |  |
| loop | xt_tt_27C_1v80_reshigh | dc_phase_deg = -0.053024, pm_deg = 82.227, ugb_mhz = 3.0697, a0_db = 69.023, gm_db = 17.015, gm_mhz = 23.427 |  |
| loop | xt_tt_27C_1v80_reslow | dc_phase_deg = -0.037297, pm_deg = 78.78, ugb_mhz = 5.4154, a0_db = 70.832, gm_db = 12.572, gm_mhz = 27.023 |  |
| ripple | xa_ss_n40C_1v62_reslow | ifs_ripple_lsb = 0.49671, ifs_mean_ua = 620.12, pin_ripple_lsb = 0.74825, c18_pp_mv = 186.93, vbc_pp_mv = 10.988, unit_drain_pp_mv = 10.488, static_glitch_lsb = 0.019083 |  |
| ripple | xb_ff_125C_1v62_reslow | ifs_ripple_lsb = 0.37932, ifs_mean_ua = 565.75, pin_ripple_lsb = 0.74492, c18_pp_mv = 193.31, vbc_pp_mv = 8.6195, unit_drain_pp_mv = 8.5049, static_glitch_lsb = 0.0066177 |  |
| ripple | xc_ss_125C_1v62_reshigh | ifs_ripple_lsb = 0.40788, ifs_mean_ua = 426.19, pin_ripple_lsb = 0.74259, c18_pp_mv = 187.35, vbc_pp_mv = 4.4408, unit_drain_pp_mv = 4.9901, static_glitch_lsb = 0.015077 |  |
| ripple | xf_ss_125C_1v62_reslow | ifs_ripple_lsb = 0.41748, ifs_mean_ua = 569.09, pin_ripple_lsb = 0.67267, c18_pp_mv = 187.61, vbc_pp_mv = 9.8904, unit_drain_pp_mv = 9.6547, static_glitch_lsb = 0.012393 |  |
| ripple | xt_tt_27C_1v80_reshigh | ifs_ripple_lsb = 0.37682, ifs_mean_ua = 448.51, pin_ripple_lsb = 1.2119, c18_pp_mv = 190.17, vbc_pp_mv = 3.7818, unit_drain_pp_mv = 4.1048, static_glitch_lsb = 0.013988 |  |
| ripple | xt_tt_27C_1v80_reslow | ifs_ripple_lsb = 0.3604, ifs_mean_ua = 598.88, pin_ripple_lsb = 1.0325, c18_pp_mv = 190.22, vbc_pp_mv = 6.2001, unit_drain_pp_mv = 6.2461, static_glitch_lsb = 0.01383 |  |
| startup_vref | xa_ss_n40C_1v62_reslow | t_bias_us = 1.2723, i_inject_peak_ua = 6.708, i_inject_after_na = 3.6297e-06, i_sense_ua = 0.090511, i_ota_bias_ua = 2.5796, ifs_vref0_ua = 96.201, t_vref_us = 2.8873, ifs_final_ua = 620.15 |  |
| startup_vref | xb_ff_125C_1v62_reslow | t_bias_us = 0.90539, i_inject_peak_ua = 3.6133, i_inject_after_na = 20.127, i_sense_ua = 0.062098, i_ota_bias_ua = 3.7244, ifs_vref0_ua = 187.87, t_vref_us = 3.9575, ifs_final_ua = 565.74 |  |
| startup_vref | xc_ss_125C_1v62_reshigh | t_bias_us = 1.2068, i_inject_peak_ua = 5.2749, i_inject_after_na = 0.92581, i_sense_ua = 0.04219, i_ota_bias_ua = 2.5824, ifs_vref0_ua = 97.044, t_vref_us = 4.862, ifs_final_ua = 426.2 |  |
| startup_vref | xf_ss_125C_1v62_reslow | t_bias_us = 1.0213, i_inject_peak_ua = 4.8688, i_inject_after_na = 0.90601, i_sense_ua = 0.042165, i_ota_bias_ua = 3.8007, ifs_vref0_ua = 128.94, t_vref_us = 3.9346, ifs_final_ua = 569.11 |  |
| startup_vref | xt_tt_27C_1v80_reshigh | t_bias_us = 1.2295, i_inject_peak_ua = 7.1037, i_inject_after_na = 0.034646, i_sense_ua = 0.10557, i_ota_bias_ua = 2.1174, ifs_vref0_ua = 65.784, t_vref_us = 4.6222, ifs_final_ua = 448.51 |  |
| startup_vref | xt_tt_27C_1v80_reslow | t_bias_us = 1.1064, i_inject_peak_ua = 6.3119, i_inject_after_na = 0.033161, i_sense_ua = 0.10557, i_ota_bias_ua = 3.0966, ifs_vref0_ua = 85.289, t_vref_us = 3.7065, ifs_final_ua = 598.86 |  |
| unit_mc | xa_ss_n40C_1v62_reslow | unit_err_pct = -1.0337..0.64869(sigma 0.677), i_unit_ua = 2.3671..2.4561(sigma 0.035), i_fs_ua = 603.62..626.32(sigma 8.92), vds_unit_margin_v = 0.15241..0.16541(sigma 0.0052), vds_casc_margin_v = 0.16456..0.18537(sigma 0.00897), vov_unit_v = 0.23179..0.23803(sigma 0.00258), ibn_pin_margin_v = 0.21603..0.22065(sigma 0.00182), ibc_pin_margin_v = 0.25347..0.25682(sigma 0.0013), ibs_pin_margin_v = 0.25126..0.25685(sigma 0.00226), vbn_v = 0.84935..0.85397(sigma 0.00182), vbc_v = 1.3129..1.3362(sigma 0.00872), vswl_v = 0.49507..0.51724(sigma 0.00855) |  |
| unit_mc | xb_ff_125C_1v62_reslow | unit_err_pct = -0.74602..0.47694(sigma 0.492), i_unit_ua = 2.1752..2.2367(sigma 0.0241), i_fs_ua = 554.69..570.35(sigma 6.14), vds_unit_margin_v = 0.1075..0.11712(sigma 0.0038), vds_casc_margin_v = 0.24886..0.26643(sigma 0.00767), vov_unit_v = 0.36273..0.36912(sigma 0.00262), ibn_pin_margin_v = 0.28795..0.29273(sigma 0.00188), ibc_pin_margin_v = 0.3489..0.35219(sigma 0.00127), ibs_pin_margin_v = 0.34698..0.35252(sigma 0.00223), vbn_v = 0.77727..0.78205(sigma 0.00188), vbc_v = 1.2707..1.2903(sigma 0.00735), vswl_v = 0.72824..0.74808(sigma 0.00747) |  |
| unit_mc | xc_ss_125C_1v62_reshigh | unit_err_pct = -0.85621..0.53983(sigma 0.562), i_unit_ua = 1.6349..1.6858(sigma 0.02), i_fs_ua = 416.91..429.89(sigma 5.1), vds_unit_margin_v = 0.11173..0.1227(sigma 0.00437), vds_casc_margin_v = 0.20157..0.22432(sigma 0.00946), vov_unit_v = 0.3238..0.33002(sigma 0.00256), ibn_pin_margin_v = 0.29482..0.29943(sigma 0.00181), ibc_pin_margin_v = 0.34701..0.3503(sigma 0.00127), ibs_pin_margin_v = 0.34502..0.35053(sigma 0.00222), vbn_v = 0.77057..0.77518(sigma 0.00181), vbc_v = 1.2538..1.2749(sigma 0.00794), vswl_v = 0.60828..0.62977(sigma 0.00816) |  |
| unit_mc | xf_ss_125C_1v62_reslow | unit_err_pct = -0.73586..0.45677(sigma 0.48), i_unit_ua = 2.1864..2.2504(sigma 0.0251), i_fs_ua = 557.53..573.85(sigma 6.4), vds_unit_margin_v = 0.083125..0.092192(sigma 0.00357), vds_casc_margin_v = 0.15093..0.17181(sigma 0.0091), vov_unit_v = 0.37114..0.37787(sigma 0.00274), ibn_pin_margin_v = 0.24697..0.25207(sigma 0.00201), ibc_pin_margin_v = 0.3118..0.31527(sigma 0.00133), ibs_pin_margin_v = 0.30969..0.31552(sigma 0.00233), vbn_v = 0.81793..0.82303(sigma 0.00201), vbc_v = 1.2946..1.314(sigma 0.00722), vswl_v = 0.59476..0.61533(sigma 0.00773) |  |
| unit_mc | xt_tt_27C_1v80_reshigh | unit_err_pct = -1.0155..0.64455(sigma 0.668), i_unit_ua = 1.7165..1.7751(sigma 0.023), i_fs_ua = 437.7..452.65(sigma 5.88), vds_unit_margin_v = 0.17025..0.18393(sigma 0.00549), vds_casc_margin_v = 0.41211..0.43066(sigma 0.00836), vov_unit_v = 0.24553..0.25139(sigma 0.00242), ibn_pin_margin_v = 0.46807..0.47231(sigma 0.00167), ibc_pin_margin_v = 0.44056..0.44368(sigma 0.00122), ibs_pin_margin_v = 0.44036..0.44557(sigma 0.00214), vbn_v = 0.77769..0.78193(sigma 0.00167), vbc_v = 1.2679..1.2915(sigma 0.00895), vswl_v = 0.76913..0.79144(sigma 0.00858) |  |
| unit_mc | xt_tt_27C_1v80_reslow | unit_err_pct = -0.87728..0.55374(sigma 0.576), i_unit_ua = 2.2956..2.3694(sigma 0.0289), i_fs_ua = 585.38..604.19(sigma 7.38), vds_unit_margin_v = 0.14731..0.15935(sigma 0.00476), vds_casc_margin_v = 0.36944..0.38667(sigma 0.00809), vov_unit_v = 0.2851..0.29137(sigma 0.00258), ibn_pin_margin_v = 0.42808..0.43273(sigma 0.00183), ibc_pin_margin_v = 0.47023..0.47352(sigma 0.00127), ibs_pin_margin_v = 0.47002..0.47446(sigma 0.00193), vbn_v = 0.81727..0.82192(sigma 0.00183), vbc_v = 1.3029..1.325(sigma 0.00827), vswl_v = 0.7595..0.78079(sigma 0.00809) |  |

## 10 MHz ripple at the crossings

`ripple10` (stretch row, 2 LSB) at the six crossings, run as `signoff sim` of a configuration that includes
`benches/crossings.toml`, at commit 9141f7a (the first three) and f20cf70 (the last three, same circuits),
with the drawn array extracted. The CI corners read 1.47, 1.80 and 1.22 LSB (tt, ss, ff).

| crossing | ripple10 ifs_ripple_lsb | VBC p-p | static glitch |
|---|---|---|---|
| (a) ss/-40 C/1.62 V/res low | 1.357 | 4.6 mV | 0.014 LSB |
| (b) ff/125 C/1.62 V/res low | 1.327 | 5.6 mV | 0.005 LSB |
| (c) ss/125 C/1.62 V/res high | 1.986 | 4.7 mV | 0.018 LSB |
| (f) ss/125 C/1.62 V/res low | 1.534 | 5.7 mV | 0.011 LSB |
| tt, res high | 1.667 | 3.9 mV | 0.019 LSB |
| tt, res low | 1.250 | 4.4 mV | 0.013 LSB |

(c), the smallest LSB, is the thinnest at 0.014 LSB under the stretch limit. With the array's estimated
tracks (12 fF a cell node against 5.8 fF drawn) it had read 2.54 LSB there.

## The error model at the crossings

`make crossings CROSS_BENCHES=model` at commit 95cece0 (27 s a crossing on two jobs, 65 s in all): the
bench `model` with two mismatch samples at each crossing, its block runs on the extracted array and the
other blocks' schematics, 10,000 model DACs a sample. Figures from `build/crossings/table.md`; the 99th
percentile of the worst |INL| and |DNL| was read once from each sample's `model_mc.txt` with numpy, not
by a committed script (the larger of the two samples). VBN and VBC in the block runs' logs sit at 0.77 to
0.85 V and 1.27 to 1.33 V over the crossings, the cascode gate at least 0.29 V below the 1.62 V supply. Model figures, not transistor ones, except the transistor full scale.

| crossing | INL / DNL / INL 0.25 yield | 99th pct worst INL, DNL | fs_error_pct | transistor full scale | sigma_u | Z_u | supply shift | noise (estimate) |
|---|---|---|---|---|---|---|---|---|
| (a) ss/-40 C/1.62 V/res low | 100 / 100 / 100 % | 0.152, 0.108 LSB | 0.13 % | 620.2 uA | 0.51 to 0.58 % | 27.9 GOhm | 0.27 LSB | 0.038 LSB rms |
| (b) ff/125 C/1.62 V/res low | 100 / 100 / 100 % | 0.111, 0.078 LSB | 1.28 % | 565.8 uA | 0.37 to 0.42 % | 7.1 GOhm | 0.37 LSB | 0.040 LSB rms |
| (c) ss/125 C/1.62 V/res high | 100 / 100 / 100 % | 0.127, 0.089 LSB | 0.32 % | 426.2 uA | 0.43 to 0.48 % | 29.4 GOhm | 0.25 LSB | 0.043 LSB rms |
| (f) ss/125 C/1.62 V/res low | 100 / 100 / 100 % | 0.108, 0.076 LSB | 0.32 % | 569.1 uA | 0.36 to 0.41 % | 18.9 GOhm | 0.29 LSB | 0.039 LSB rms |
| tt, res high | 100 / 100 / 100 % | 0.150, 0.106 LSB | 0.29 % | 448.5 uA | 0.51 to 0.58 % | 39.7 GOhm | 0.25 LSB | 0.042 LSB rms |
| tt, res low | 100 / 100 / 100 % | 0.130, 0.092 LSB | 0.28 % | 598.9 uA | 0.44 to 0.50 % | 29.9 GOhm | 0.27 LSB | 0.038 LSB rms |

Every model row holds at the crossings, the 0.25 LSB stretch row too; the largest worst |INL| of the
120,000 model DACs is 0.208 LSB, at (a). `model_fs_agreement` is thinnest at (b), 1.28 % against 2 %, as at
ff_125C_1v98 in CI (1.42 %). Z_u is lowest at (b), 7.1 GOhm, where the load's own INL is 0.0023 LSB. The
supply shift is the model's chord over 1.62 to 1.98 V whatever the crossing's supply, so (b) reads the same
as ff_125C_1v98. One mismatch draw moves the transistor full scale by up to 3.8 % against the model at (a)
(`fs_error_sample_pct`), the IBN mirror's share, as at the CI corners.

## Revision 3 at the crossings

The reference without follower, the bias block's start-up hold and the core with its switch pairs drawn,
run together by `make crossings` (CROSS_JOBS=4, nine benches at the six crossings), schematic reference and
bias, extracted core. The first run had the circuits of commit 2eb1263; in it `reference_late_start` missed
at (c) (8.46 us) and at tt/res high (8.05 us), so the VBN filter was halved (`doc/failures.md`) and the five
benches it can move (`startup_vref`, `powercycle`, `bias_order`, `loop`, `ripple`) were run again on commit
4d87475 with `make crossings CROSS_BENCHES="startup_vref powercycle bias_order loop ripple" CROSS_JOBS=4`.
The table gives those five from the second run and the others (`vref`, `compliance`, `function`,
`unit_mc`, whose operating points the filter does not change) from the first. Crossings: (a)
ss/-40 C/1.62 V/res low, (b) ff/125 C/1.62 V/res low, (c) ss/125 C/1.62 V/res high, (f) ss/125 C/1.62
V/res low.

| figure | bench | (a) | (b) | (c) | (f) | tt/res high | tt/res low |
|---|---|---|---|---|---|---|---|
| reference least margin (V) | `vref` | 0.06404 | 0.06941 | 0.06775 | 0.05954 | 0.07015 | 0.06951 |
| OTA output margin (V) | `vref` | 0.06404 | 0.06941 | 0.09456 | 0.1032 | 0.07015 | 0.07505 |
| full scale at VREF = 0 (LSB) | `vref` | 0.00018 | 0.02613 | 0.007382 | 0.005726 | 7e-05 | 2.6e-05 |
| phase margin (deg) | `loop` | 73.97 | 67.31 | 72.87 | 63.82 | 78.44 | 70.48 |
| gain margin (dB) | `loop` | 16.74 | 15.78 | 14.05 | 12.76 | 16.34 | 15.01 |
| IBN share of 1 MHz ripple (LSB) | `loop` | 0.4562 | 0.6692 | 1.001 | 0.5328 | 0.7828 | 0.4348 |
| late VREF to full scale (us) | `startup_vref` | 4.678 | 4.306 | 6.582 | 5.212 | 6.229 | 4.762 |
| OTA bias start (us) | `startup_vref` | 1.388 | 1.497 | 1.358 | 1.172 | 1.441 | 1.126 |
| 10 us ramp peak / final | `powercycle` | 1 | 1.023 | 1.015 | 1.019 | 1.007 | 1.013 |
| brown-out peak / final | `powercycle` | 1.001 | 1 | 1 | 1 | 1 | 1 |
| IBC late: peak / final | `bias_order` | 1 | 1 | 1 | 1 | 1 | 1 |
| IBC slow: peak / final | `bias_order` | 1.01 | 1.01 | 1.017 | 1.011 | 1.016 | 1.01 |
| ripple_1mhz (LSB) | `ripple` | 0.355 | 0.3536 | 0.476 | 0.3502 | 0.4138 | 0.3095 |
| output compliance (V) | `compliance` | 0.4589 | 0.5995 | 0.5194 | 0.5493 | 0.4924 | 0.5062 |
| full scale (uA) | `function` | 616.6 | 561.5 | 422.8 | 564.4 | 448 | 598.3 |
| unit V_DS margin (V) | `function` | 0.1568 | 0.109 | 0.114 | 0.08429 | 0.1762 | 0.1522 |
| cascode V_DS margin (V) | `function` | 0.1779 | 0.2571 | 0.2293 | 0.1683 | 0.4391 | 0.3834 |
| off-switch V_GS (V) | `function` | -0.2744 | -0.2323 | -0.2784 | -0.2694 | -0.2888 | -0.2755 |
| unit error, 5 seeds (%) | `unit_mc` | sigma 0.248 | sigma 0.18 | sigma 0.206 | sigma 0.175 | sigma 0.245 | sigma 0.211 |
| least unit margin, 5 seeds (V) | `unit_mc` | 0.1536 | 0.1055 | 0.1115 | 0.0821 | 0.1722 | 0.1489 |

Every project row is met at every crossing in these runs. The table's `function` rows miss only
`fs_current_tt`, the typical corner's full-scale window, which the crossings' configuration also prints.
`unit_mc` with its 5 seeds read the sigma over mean of full scale at 0.515 % at (a) and 0.504 % at tt/res
high, against the 0.5 % of `reference_fs_mismatch`; with 50 seeds, as the row runs in CI (`signoff sim
benches/crossings.toml unit_mc --corner NAME --samples 50`, commit 4d87475), it is 0.408 % at (a) and 0.398 %
at tt/res high, and unit_sigma 0.548 % and 0.540 %. Five seeds are too few for a sigma within 0.1 %.

The 10 us ramp peaks at most 2.3 % above final, at (b), while VDDA is still below its range. Read on VBN,
VBC, VSWL, IBN and the replica's drain in `powercycle` at ss_n40C_1v62: VBN stays at VSSA until VBC passes
the hold's release level and then rises without passing its final value. During the brown-out VSWL, which
is decoupled to VDDA, is pulled to about -0.45 V while VDDA falls and recovers when VDDA returns; the
replica's drain shows 0.1 us spikes to about 1.6 V when IBN first arrives while the node floats.

## Power-down, the drawn driver and the drawn bias at the crossings

The power-down input, the reference's supply header, the drawn switch driver and the drawn bias block, with the
core, driver and bias extracted and the reference schematic: `make crossings CROSS_JOBS=6` on commit
b0d1010, ten benches at the six crossings (`powerdown` added). In that run `unit_mc` failed one of its five
seeds at (b) and at (f): its second DC point fell through to ngspice's transient operating point
(`doc/failures.md`). The bench was changed to a transient from code 1's operating point, and those two runs
were made again on commit 280d31d (`make build/crossings/unit_mc__xb_ff_125C_1v62_reslow.log
build/crossings/unit_mc__xf_ss_125C_1v62_reslow.log`); the table's other `unit_mc` columns are from the
sweep deck, whose figures agree with the transient's within 12 ppm where both converge (three seeds at tt).

| figure | bench | (a) | (b) | (c) | (f) | tt/res high | tt/res low |
|---|---|---|---|---|---|---|---|
| reference least margin (V) | `vref` | 0.06407 | 0.07085 | 0.06764 | 0.0594 | 0.07017 | 0.06937 |
| OTA output margin (V) | `vref` | 0.06407 | 0.07085 | 0.09459 | 0.1032 | 0.07017 | 0.07508 |
| full scale at VREF = 0 (LSB) | `vref` | 0.0001959 | 0.02791 | 0.00752 | 0.005819 | 6.915e-05 | 2.531e-05 |
| phase margin (deg) | `loop` | 74.16 | 67.47 | 73.02 | 64.03 | 78.54 | 70.63 |
| gain margin (dB) | `loop` | 16.8 | 15.82 | 14.09 | 12.81 | 16.37 | 15.05 |
| IBN share of 1 MHz ripple (LSB) | `loop` | 0.5295 | 0.6602 | 1.004 | 0.5534 | 0.7858 | 0.4514 |
| late VREF to full scale (us) | `startup_vref` | 4.787 | 4.302 | 6.646 | 5.27 | 6.281 | 4.802 |
| OTA bias start (us) | `startup_vref` | 1.54 | 1.064 | 1.56 | 0.9815 | 1.621 | 1.387 |
| 10 us ramp peak / final | `powercycle` | 1 | 1.001 | 1 | 1 | 1 | 1 |
| brown-out peak / final | `powercycle` | 1 | 1 | 1 | 1 | 1 | 1 |
| IBC late: peak / final | `bias_order` | 1.001 | 1 | 1 | 1 | 1 | 1 |
| IBC slow: peak / final | `bias_order` | 1.01 | 1.01 | 1.018 | 1.011 | 1.016 | 1.01 |
| ripple_1mhz (LSB) | `ripple` | 0.5716 | 0.4848 | 0.5965 | 0.5069 | 0.5496 | 0.4704 |
| VBC p-p under 1 MHz ripple (mV) | `ripple` | 12.57 | 11.18 | 7.56 | 11.72 | 7.248 | 9.971 |
| output compliance (V) | `compliance` | 0.4595 | 0.6007 | 0.52 | 0.5501 | 0.4924 | 0.5062 |
| standby current (uA) | `powerdown` | 0.09251 | 0.3096 | 0.1723 | 0.1731 | 0.1117 | 0.1126 |
| off after PD rises (us) | `powerdown` | 0.1206 | 0.2271 | 0.1951 | 0.2009 | 0.1163 | 0.1119 |
| wake-up after PD falls (us) | `powerdown` | 4.31 | 5.287 | 6.664 | 5.347 | 5.982 | 4.674 |
| wake-up peak / final | `powerdown` | 1 | 1 | 1 | 1 | 1 | 1 |
| code after wake-up (LSB) | `powerdown` | 0.001282 | 0.006198 | 0.1758 | 0.01163 | 0.05159 | 0.001814 |
| full scale (uA) | `function` | 616.2 | 561.3 | 422.6 | 564.1 | 447.8 | 597.9 |
| unit V_DS margin (V) | `function` | 0.1575 | 0.108 | 0.1149 | 0.08584 | 0.1761 | 0.1521 |
| cascode V_DS margin (V) | `function` | 0.1773 | 0.2584 | 0.2285 | 0.1669 | 0.4393 | 0.3836 |
| off-switch V_GS (V) | `function` | -0.2766 | -0.2331 | -0.2795 | -0.2715 | -0.288 | -0.2751 |
| driver delay from the CLK pin (ns) | `function` | 2.236 | 1.496 | 2.223 | 2.211 | 1.461 | 1.456 |
| bias least V_DS - V_dsat (V) | `function` | 0.1884 | 0.1088 | 0.1371 | 0.1553 | 0.186 | 0.2018 |
| unit error, 5 seeds (%) | `unit_mc` | sigma 0.491 | sigma 0.358 | sigma 0.409 | sigma 0.35 | sigma 0.483 | sigma 0.417 |
| least unit margin, 5 seeds (V) | `unit_mc` | 0.1526 | 0.1041 | 0.1105 | 0.08213 | 0.1709 | 0.1477 |
| full scale sigma / mean, 5 seeds (%) | `unit_mc` | 0.282 | 0.253 | 0.251 | 0.218 | 0.288 | 0.25 |

Every project row is met at every crossing; `function` misses only `fs_current_tt`, the typical corner's
full-scale window. Standby current is at most 0.31 uA (at (b), hot and fast), the output is off within
0.23 us of PD rising and full scale is back within 1 LSB 4.3 to 6.7 us after PD falls, without overshoot; the
code it comes back with is within 0.18 LSB of the one before power-down (at (c)). The 10 us ramp now peaks
at most 0.07 % above final (2.3 % before the reference's header and the drawn bias). VBC moves 7.2 to
12.6 mV p-p under the 1 MHz ripple with the bias extracted (up to 8.6 mV before), against its 1 mV budget
(`signoff/pending`); ripple_1mhz stays at most 0.60 LSB. The driver delay from the CLK pin, with the clock
buffers and the extracted driver, is at most 2.24 ns (at (a)).

## Every leaf drawn: the reference, the OTA and its bias extracted

`make crossings CROSS_JOBS=4` on commit 10f45d655e0d, all ten benches at the six crossings, with all six
leaves extracted (the reference core with its seven gate-line MIMs, the OTA and its bias, and the bias block
with its 10.5 kohm VBN filter), the other blocks schematic (`build/crossings/table.md`). Crossings: (a)
ss/-40 C/1.62 V/res low, (b) ff/125 C/1.62 V/res low, (c) ss/125 C/1.62 V/res high, (f) ss/125 C/1.62
V/res low. Every `function` run misses only `fs_current_tt`, a row of the typical corner, whose band the
crossings' resistors move full scale out of.

| figure | bench | (a) | (b) | (c) | (f) | tt/res high | tt/res low |
|---|---|---|---|---|---|---|---|
| reference least margin at 1.52 V (V) | `vref` | 0.06919 | 0.05986 | 0.0675 | 0.05928 | 0.07709 | 0.0694 |
| OTA output margin (V) | `vref` | 0.07943 | 0.05986 | 0.1078 | 0.09194 | 0.0784 | 0.0858 |
| bias feeds' least margin at 1.52 V (V) | `vref` | 0.1007 | 0.0808 | 0.1251 | 0.0717 | 0.1379 | 0.09146 |
| phase margin (deg) | `loop` | 75.81 | 73.05 | 76.94 | 66.8 | 82.9 | 73.82 |
| gain margin (dB) | `loop` | 13.49 | 14.72 | 12.19 | 11.07 | 13.96 | 12.74 |
| IBN share of 1 MHz ripple (LSB) | `loop` | 0.7362 | 1.058 | 1.355 | 0.7763 | 1.097 | 0.6595 |
| late VREF to full scale (us) | `startup_vref` | 5.576 | 5.102 | 7.746 | 6.114 | 7.515 | 5.721 |
| OTA bias start (us) | `startup_vref` | 1.476 | 1.357 | 1.686 | 1.033 | 1.736 | 1.532 |
| 10 us ramp peak / final | `powercycle` | 1 | 1 | 1 | 1 | 1 | 1 |
| brown-out peak / final | `powercycle` | 1 | 1 | 1 | 1 | 1 | 1 |
| IBC late: peak / final | `bias_order` | 1 | 1 | 1 | 1 | 1 | 1 |
| IBC slow: peak / final | `bias_order` | 1.014 | 1.013 | 1.024 | 1.014 | 1.022 | 1.013 |
| ripple_1mhz (LSB) | `ripple` | 0.4615 | 0.4692 | 0.5364 | 0.4306 | 0.4756 | 0.3902 |
| VBC under 200 mV p-p (mV p-p) | `ripple` | 8.178 | 7.933 | 5.412 | 8.073 | 4.909 | 6.436 |
| standby, CLK stopped (uA) | `powerdown` | 0.0952 | 0.3307 | 0.1799 | 0.1793 | 0.1138 | 0.1161 |
| standby, CLK running (uA) | `powerdown` | 13.77 | 14.36 | 13.99 | 14 | 15.37 | 15.37 |
| wake-up (us) | `powerdown` | 4.31 | 5.122 | 6.496 | 5.181 | 5.928 | 4.605 |
| code written in PD at wake (LSB) | `powerdown` | 0.004459 | 0.01093 | 0.1469 | 0.01684 | 0.0729 | 0.005211 |
| output compliance (V) | `compliance` | 0.4592 | 0.6008 | 0.5198 | 0.55 | 0.4923 | 0.506 |
| full-scale drift (ppm/K) | `compliance` | -526.9 | -537.2 | -526.2 | -526.9 | -528.1 | -528.5 |
| code error (LSB) | `function` | 0.003197 | 0.01239 | 0.00365 | 0.004206 | 0.003275 | 0.003363 |
| driver delay from CLK (ns) | `function` | 2.24 | 1.496 | 2.223 | 2.211 | 1.461 | 1.457 |


Every project row holds at the crossings but `ripple_1mhz_margin` at (c), 0.536 LSB against 0.5 (it misses at
ss_n40C_1v62 in CI too, and stands in `signoff/pending`); the specification's ripple row, 1 LSB, is met with
0.46 LSB to spare. The closest to their limits are the gain margin at (f), 11.07 dB against 10, which the
seven MIMs raised from 10.60 dB (and the phase margin there from 57.1 to 66.8 deg, `doc/failures.md`), and the
late-VREF start at (c), 7.75 us against 8. The bias feeds keep at least 71.7 mV above V_dsat at 1.52 V at
(a), (b) and (f). `unit_mc` (five seeds a crossing) gives sigma/mean of full scale from 0.36 % to 0.43 %.
