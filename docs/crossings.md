# Crossings and slow ramps

Runs outside CI. `benches/crossings.toml` includes the project's configuration and adds six corners where
two or more of the specification's ranges meet at their hard ends; CI never runs them. Every figure below
is from the schematic netlists (`signoff sim`, no layout, no extraction, no mismatch).

    make crossings                                   # each block's shortest bench at the six crossings
    make crossings CROSS_BENCHES="loop startup_vref vref" CROSS_JOBS=1
    signoff sim benches/crossings.toml loop --corner xt_tt_27C_1v80_reslow     # one run
    make slowramps                                   # 10 us, 100 us, 1 ms ramps and a brown-out

`make crossings` gives every run its own configuration (`build/crossings/config/x-BENCH-CORNER.toml`, which
includes `benches/crossings.toml`) and so its own run folder, runs `CROSS_JOBS` of them at once (2 by
default), `unit_mc` with `CROSS_SAMPLES` seeds (5 by default), and writes `build/crossings/table.md` with
`benches/crossings_table.py`. The table keeps the figures of a run that missed a row, lists the rows it
missed, and fails the target when a run printed no figures.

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
tt, 72 mV at ff, 125 C) and the native device still conducts (`docs/failures.md`). The figures of
`startup_vref` (transient, 19 to 20 us) and `vref` (DC, 0 V) agree within 4 uA.

V_DS - V_dsat in mV at VDDA = 1.52 V, pins at 1.07 V (`vref`; MR, MN, MC, MS are the mirror units, the C
suffix their cascodes, MF the native follower). The headroom copy sits at 1.52 V at every corner, so
ff_125C_1v98 and xb_ff_125C_1v62_reslow read the same. The diode MR and its cascode MRC miss 50 mV at ff,
125 C (`signoff/pending`, `docs/failures.md`); every output mirror and cascode and the follower keep 50 mV or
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

Made by `make slowramps` at commit e230e3a (docs/failures.md had uncommitted edits), schematic. Reference,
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

Generated by `benches/crossings_table.py` and copied here unchanged; its heading: "Commit 0dd250587399; schematic netlists (signoff sim, no extraction). Each row is one `signoff sim benches/crossings.toml BENCH --corner NAME` run, its log beside this table in build/crossings.".
unit_mc, function and ripple have not been run at the crossings with this commit: the bias and switch
blocks they judge are being revised in parallel; the whole table is to be rerun once those are merged.

| bench | corner | figures | rows missed or not measured |
|---|---|---|---|
| loop | xa_ss_n40C_1v62_reslow | pm_deg = 80.46, ugb_mhz = 5.4461, a0_db = 71.553, gm_db = 16.49, gm_mhz = 35.466 |  |
| loop | xb_ff_125C_1v62_reslow | pm_deg = 69.156, ugb_mhz = 5.0414, a0_db = 65.927, gm_db = 29.694, gm_mhz = 74.463 |  |
| loop | xc_ss_125C_1v62_reshigh | pm_deg = 80.82, ugb_mhz = 3.1968, a0_db = 69.005, gm_db = 15.754, gm_mhz = 21.069 |  |
| loop | xf_ss_125C_1v62_reslow | pm_deg = 76.437, ugb_mhz = 5.5924, a0_db = 69.887, gm_db = 12.808, gm_mhz = 24.941 |  |
| loop | xt_tt_27C_1v80_reshigh | pm_deg = 82.227, ugb_mhz = 3.0697, a0_db = 69.023, gm_db = 17.015, gm_mhz = 23.427 |  |
| loop | xt_tt_27C_1v80_reslow | pm_deg = 78.78, ugb_mhz = 5.4154, a0_db = 70.832, gm_db = 12.572, gm_mhz = 27.023 |  |
| startup_vref | xa_ss_n40C_1v62_reslow | t_bias_us = 1.2726, i_inject_peak_ua = 6.708, i_inject_after_na = 3.6297e-06, i_sense_ua = 0.090511, i_ota_bias_ua = 2.5796, ifs_vref0_ua = 32.4, t_vref_us = 3.8614, ifs_final_ua = 619.38 |  |
| startup_vref | xb_ff_125C_1v62_reslow | t_bias_us = 0.90481, i_inject_peak_ua = 3.6096, i_inject_after_na = 20.127, i_sense_ua = 0.062101, i_ota_bias_ua = 3.7244, ifs_vref0_ua = 187.14, t_vref_us = 3.991, ifs_final_ua = 565.06 |  |
| startup_vref | xc_ss_125C_1v62_reshigh | t_bias_us = 1.2066, i_inject_peak_ua = 5.2667, i_inject_after_na = 0.92582, i_sense_ua = 0.042196, i_ota_bias_ua = 2.5824, ifs_vref0_ua = 96.523, t_vref_us = 5.1286, ifs_final_ua = 425.74 |  |
| startup_vref | xf_ss_125C_1v62_reslow | t_bias_us = 1.0215, i_inject_peak_ua = 4.8989, i_inject_after_na = 0.906, i_sense_ua = 0.042151, i_ota_bias_ua = 3.8007, ifs_vref0_ua = 128.02, t_vref_us = 4.1292, ifs_final_ua = 568.41 |  |
| startup_vref | xt_tt_27C_1v80_reshigh | t_bias_us = 1.2295, i_inject_peak_ua = 7.0104, i_inject_after_na = 0.034646, i_sense_ua = 0.10557, i_ota_bias_ua = 2.1174, ifs_vref0_ua = 65.274, t_vref_us = 4.8267, ifs_final_ua = 448.02 |  |
| startup_vref | xt_tt_27C_1v80_reslow | t_bias_us = 1.1063, i_inject_peak_ua = 6.3067, i_inject_after_na = 0.033162, i_sense_ua = 0.10557, i_ota_bias_ua = 3.0966, ifs_vref0_ua = 84.82, t_vref_us = 3.8369, ifs_final_ua = 598.17 |  |
| vref | xa_ss_n40C_1v62_reslow | fdrain_162_v = 0.85705, fdrain_152_v = 0.75695, margin_mr_v = 0.096173, margin_mrc_v = 0.49858, margin_mn_v = 0.093855, margin_mnc_v = 0.18646, margin_mc_v = 0.093855, margin_mcc_v = 0.18646, margin_ms_v = 0.093855, margin_msc_v = 0.18646, margin_mf_v = 0.14506, margin_min_v = 0.093855, vref_min_v = 0.11817, vref_max_v = 0.6, ifs_vref0_ua = 33.956, ifs_per_vref_ua_per_v = 1238.8 |  |
| vref | xb_ff_125C_1v62_reslow | fdrain_162_v = 1.3158, fdrain_152_v = 1.2156, margin_mr_v = 0.045481, margin_mrc_v = -0.014491, margin_mn_v = 0.05518, margin_mnc_v = 0.128, margin_mc_v = 0.05518, margin_mcc_v = 0.128, margin_ms_v = 0.05518, margin_msc_v = 0.128, margin_mf_v = 0.56858, margin_min_v = -0.014491, vref_min_v = 0.3134, vref_max_v = 0.6, ifs_vref0_ua = 187.14, ifs_per_vref_ua_per_v = 1130.1 | reference_headroom: -0.0144915 V (at least 0.05) |
| vref | xc_ss_125C_1v62_reshigh | fdrain_162_v = 1.1753, fdrain_152_v = 1.0752, margin_mr_v = 0.073155, margin_mrc_v = 0.14738, margin_mn_v = 0.073229, margin_mnc_v = 0.1525, margin_mc_v = 0.073229, margin_mcc_v = 0.1525, margin_ms_v = 0.073229, margin_msc_v = 0.1525, margin_mf_v = 0.4338, margin_min_v = 0.073155, vref_min_v = 0.26286, vref_max_v = 0.6, ifs_vref0_ua = 96.536, ifs_per_vref_ua_per_v = 851.48 |  |
| vref | xf_ss_125C_1v62_reslow | fdrain_162_v = 1.1511, fdrain_152_v = 1.0509, margin_mr_v = 0.058571, margin_mrc_v = 0.16267, margin_mn_v = 0.058307, margin_mnc_v = 0.1437, margin_mc_v = 0.058307, margin_mcc_v = 0.1437, margin_ms_v = 0.058307, margin_msc_v = 0.1437, margin_mf_v = 0.3911, margin_min_v = 0.058307, vref_min_v = 0.2732, vref_max_v = 0.6, ifs_vref0_ua = 128.03, ifs_per_vref_ua_per_v = 1136.8 |  |
| vref | xt_tt_27C_1v80_reshigh | fdrain_162_v = 1.0822, fdrain_152_v = 0.98206, margin_mr_v = 0.090558, margin_mrc_v = 0.25633, margin_mn_v = 0.089689, margin_mnc_v = 0.16878, margin_mc_v = 0.089689, margin_mcc_v = 0.16878, margin_ms_v = 0.089689, margin_msc_v = 0.16878, margin_mf_v = 0.37032, margin_min_v = 0.089689, vref_min_v = 0.20773, vref_max_v = 0.6, ifs_vref0_ua = 65.329, ifs_per_vref_ua_per_v = 896.05 |  |
| vref | xt_tt_27C_1v80_reslow | fdrain_162_v = 1.0607, fdrain_152_v = 0.96056, margin_mr_v = 0.076724, margin_mrc_v = 0.27032, margin_mn_v = 0.07567, margin_mnc_v = 0.16127, margin_mc_v = 0.07567, margin_mcc_v = 0.16127, margin_ms_v = 0.07567, margin_msc_v = 0.16127, margin_mf_v = 0.33375, margin_min_v = 0.07567, vref_min_v = 0.21232, vref_max_v = 0.6, ifs_vref0_ua = 84.829, ifs_per_vref_ua_per_v = 1196.3 |  |
