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
startup_vref, with the cells of commit 7b64d59 (unchanged since); crossings, `make crossings
CROSS_BENCHES="loop startup_vref vref" CROSS_JOBS=1` at commit 00c96ad. Schematic.

`loop`: phase and gain margin of the reference loop (gain margin at the worst -180 deg crossing, frequency in
brackets). `startup_vref`: VDDA ramps in 1 us with VREF at 0 V, VREF arrives 20 us later; t_bias_us is the
OTA bias's start after VDDA, t_vref_us the time from VREF's arrival to full scale within 1 LSB; the
injector's peak shows the start-up acting, its current 1 us before VREF arrives shows it off; the sense
branch is the start-up's one standing current. `vref`: I_FS/VREF within 1 % of its value at 0.5 V from
vref_min_v to vref_max_v (0.6 V is the sweep's end), full scale at VREF = 0 V, the follower's drain at
1.62 V, and the least V_DS - V_dsat of the reference's devices at VDDA = 1.52 V with the pins at 1.07 V.

| corner | pm_deg | gm_db (at MHz) | t_bias_us | t_vref_us | injector peak / after | sense branch | ifs_vref0_ua | vref_min_v | vref_max_v | fdrain_162_v | least margin at 1.52 V (device) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 80.805 | 14.946 (25) | 1.1717 | 4.3406 | 6.6356 uA / 0.033956 nA | 0.10557 uA | 75.314 | 0.2753 | 0.6 | 1.0726 | 76.0 mV (MN) |
| ss_n40C_1v62 | 83.362 | 21.235 (31) | 1.3604 | 4.8098 | 7.9252 uA / 3.7959e-06 nA | 0.090514 uA | 26.246 | 0.16665 | 0.6 | 0.87465 | 96.3 mV (MN) |
| ff_125C_1v98 | 68.695 | 29.586 (75) | 1.0118 | 3.9569 | 4.611 uA / 22.916 nA | 0.10684 uA | 200.12 | 0.3638 | 0.6 | 1.3156 | 17.8 mV (MRC) |
| xa_ss_n40C_1v62_reslow | 80.466 | 16.481 (35) | 1.2725 | 3.7654 | 6.708 uA / 3.6297e-06 nA | 0.090512 uA | 34.604 | 0.15895 | 0.6 | 0.85698 | 84.6 mV (MN) |
| xb_ff_125C_1v62_reslow | 69.148 | 29.694 (74) | 0.90631 | 3.9826 | 3.5863 uA / 20.127 nA | 0.062104 uA | 191.13 | 0.34925 | 0.6 | 1.3156 | 17.8 mV (MRC) |
| xc_ss_125C_1v62_reshigh | 80.828 | 15.744 (21) | 1.208 | 5.1208 | 5.261 uA / 0.92583 nA | 0.042204 uA | 98.582 | 0.29763 | 0.6 | 1.1751 | 66.6 mV (MR) |
| xf_ss_125C_1v62_reslow | 76.447 | 12.797 (25) | 1.0228 | 4.1178 | 4.9215 uA / 0.90601 nA | 0.042164 uA | 130.74 | 0.30496 | 0.6 | 1.1508 | 51.7 mV (MN) |
| xt_tt_27C_1v80_reshigh | 82.231 | 17.007 (23) | 1.2275 | 4.8193 | 7.0104 uA / 0.034646 nA | 0.10557 uA | 67.084 | 0.27326 | 0.6 | 1.0821 | 82.2 mV (MN) |
| xt_tt_27C_1v80_reslow | 78.788 | 12.563 (27) | 1.105 | 3.8446 | 6.3067 uA / 0.033162 nA | 0.10557 uA | 87.244 | 0.27741 | 0.6 | 1.0605 | 68.1 mV (MN) |

Full scale at VREF = 0 V is not zero: the OTA holds the native follower's gate at its output floor (34 mV at
tt, 72 mV at ff, 125 C) and the native device still conducts (`docs/failures.md`). It is 15 % of full scale
at tt, 5 % at ss_n40C_1v62 and 35 % at ff_125C_1v98. The figures of `startup_vref` (transient, 19 to 20 us)
and `vref` (DC, 0 V) agree within 4 uA.

V_DS - V_dsat in mV at VDDA = 1.52 V, pins at 1.07 V (`vref`; MR, MN, MC, MS are the mirror units, the C
suffix their cascodes, MF the native follower). The headroom copy sits at 1.52 V at every corner, so
ff_125C_1v98 and xb_ff_125C_1v62_reslow read the same. The diode-side cascode MRC and the diode MR miss
50 mV at ff, 125 C (`signoff/pending`, `docs/failures.md`); every output mirror and cascode and the follower
keep 50 mV or more.

| corner | MR | MRC | MN | MNC | MC | MCC | MS | MSC | MF (follower) | fdrain_152_v |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 78.0 | 289.2 | 76.0 | 192.9 | 76.0 | 192.9 | 76.0 | 192.9 | 354.4 | 0.9725 |
| ss_n40C_1v62 | 101.5 | 508.3 | 96.3 | 216.3 | 96.3 | 216.3 | 96.3 | 216.3 | 176.3 | 0.77456 |
| ff_125C_1v98 | 41.3 | 17.8 | 50.0 | 158.6 | 50.0 | 158.6 | 50.0 | 158.6 | 568.6 | 1.2155 |
| xa_ss_n40C_1v62_reslow | 89.9 | 523.1 | 84.6 | 213.2 | 84.6 | 213.2 | 84.6 | 213.2 | 145.1 | 0.75688 |
| xb_ff_125C_1v62_reslow | 41.3 | 17.8 | 50.0 | 158.6 | 50.0 | 158.6 | 50.0 | 158.6 | 568.6 | 1.2155 |
| xc_ss_125C_1v62_reshigh | 66.6 | 173.2 | 66.7 | 178.2 | 66.7 | 178.2 | 66.7 | 178.2 | 433.7 | 1.075 |
| xf_ss_125C_1v62_reslow | 52.1 | 191.9 | 51.7 | 172.9 | 51.7 | 172.9 | 51.7 | 172.9 | 391.0 | 1.0507 |
| xt_tt_27C_1v80_reshigh | 83.9 | 281.5 | 82.2 | 194.6 | 82.2 | 194.6 | 82.2 | 194.6 | 370.3 | 0.98196 |
| xt_tt_27C_1v80_reslow | 70.2 | 298.7 | 68.1 | 190.3 | 68.1 | 190.3 | 68.1 | 190.3 | 333.7 | 0.96041 |

## Whole circuit at the CI corners

Made by `signoff sim signoff/idac8.toml startup --corner NAME` and `signoff sim signoff/idac8.toml function
--corner tt_27C_1v80`, cells of commit 7b64d59, schematic, logic co-simulated.

| corner | startup t_start_us (1 us ramp, row at most 10) | ifs_final_ua |
|---|---|---|
| tt_27C_1v80 | 6.3006 | 510.04 |
| ss_n40C_1v62 | 6.9008 | 463.08 |
| ff_125C_1v98 | 5.7006 | 566.64 |

fs_current_tt (function.i_fs_ua at tt_27C_1v80): 510.03 uA (row 504.9 to 515.1 uA); R_REF is set by a tt
operating point to 107.76 um of res_high_po_1p41.

## Slow supply ramps and a brown-out

Made by `make slowramps` while commits a3b8928 to 00c96ad were checked out; their cells, slow-ramp decks and
post script are those of 7b64d59. Schematic.
Reference, bias and array with the clock held and VREF present from the start (`benches/slowramp.sp`,
`benches/brownout.sp`). t_settle_us counts from the ramp's start (brown-out: from the supply's return at
32 us) to full scale within 1 LSB; t_after_supply_us counts from the supply's last rise through 99 % of its
final value (negative: full scale was reached while the supply was still rising). The brown-out holds VDDA
at 0.6 V for 10 us from 21 us, with 1 us edges.

| run | corner | t_settle_us | t_after_supply_us | ifs_final_ua | injector peak uA | injector at end nA |
|---|---|---|---|---|---|---|
| brownout (0.6 V for 10 us) | tt_27C_1v80 | 3.5583 | 3.5733 | 510.01 | 6.6355 | 0.033985 |
| brownout (0.6 V for 10 us) | xa_ss_n40C_1v62_reslow | 3.3597 | 3.3755 | 618.09 | 6.7087 | 3.6316e-06 |
| slowramp tramp=1e-05 | tt_27C_1v80 | 9.8331 | -0.066914 | 510.01 | 0.60944 | 0.033979 |
| slowramp tramp=0.0001 | tt_27C_1v80 | 62.472 | -36.528 | 510.01 | 0.048973 | 0.033985 |
| slowramp tramp=0.001 | tt_27C_1v80 | 739.17 | -250.83 | 510.01 | 0.0033271 | 0.033985 |
| slowramp tramp=1e-05 | xa_ss_n40C_1v62_reslow | 11.121 | 1.2213 | 618.09 | 0.68008 | 3.6312e-06 |
| slowramp tramp=0.0001 | xa_ss_n40C_1v62_reslow | 79.908 | -19.092 | 618.09 | 0.065737 | 3.6316e-06 |
| slowramp tramp=0.001 | xa_ss_n40C_1v62_reslow | 797.15 | -192.85 | 618.09 | 0.0067235 | 3.6316e-06 |

## The crossing table as written by make crossings

Generated by `benches/crossings_table.py` (`make crossings CROSS_BENCHES="loop startup_vref vref"
CROSS_JOBS=1`, commit 00c96ad), copied here unchanged. unit_mc, function and ripple have not been run at
the crossings with this commit: the bias and switch blocks they judge are being revised in parallel; the
whole table is to be rerun once those are merged.

| bench | corner | figures | rows missed or not measured |
|---|---|---|---|
| loop | xa_ss_n40C_1v62_reslow | pm_deg = 80.466, ugb_mhz = 5.4472, a0_db = 71.554, gm_db = 16.481, gm_mhz = 35.462 |  |
| loop | xb_ff_125C_1v62_reslow | pm_deg = 69.148, ugb_mhz = 5.0424, a0_db = 65.923, gm_db = 29.694, gm_mhz = 74.434 |  |
| loop | xc_ss_125C_1v62_reshigh | pm_deg = 80.828, ugb_mhz = 3.1977, a0_db = 69.003, gm_db = 15.744, gm_mhz = 21.063 |  |
| loop | xf_ss_125C_1v62_reslow | pm_deg = 76.447, ugb_mhz = 5.5952, a0_db = 69.884, gm_db = 12.797, gm_mhz = 24.934 |  |
| loop | xt_tt_27C_1v80_reshigh | pm_deg = 82.231, ugb_mhz = 3.0703, a0_db = 69.023, gm_db = 17.007, gm_mhz = 23.424 |  |
| loop | xt_tt_27C_1v80_reslow | pm_deg = 78.788, ugb_mhz = 5.417, a0_db = 70.832, gm_db = 12.563, gm_mhz = 27.019 |  |
| startup_vref | xa_ss_n40C_1v62_reslow | t_bias_us = 1.2725, i_inject_peak_ua = 6.708, i_inject_after_na = 3.6297e-06, i_sense_ua = 0.090512, i_ota_bias_ua = 2.5796, ifs_vref0_ua = 33.224, t_vref_us = 3.7654, ifs_final_ua = 618.09 |  |
| startup_vref | xb_ff_125C_1v62_reslow | t_bias_us = 0.90631, i_inject_peak_ua = 3.5863, i_inject_after_na = 20.127, i_sense_ua = 0.062104, i_ota_bias_ua = 3.7244, ifs_vref0_ua = 191.12, t_vref_us = 3.9826, ifs_final_ua = 565.14 |  |
| startup_vref | xc_ss_125C_1v62_reshigh | t_bias_us = 1.208, i_inject_peak_ua = 5.261, i_inject_after_na = 0.92583, i_sense_ua = 0.042204, i_ota_bias_ua = 2.5824, ifs_vref0_ua = 98.57, t_vref_us = 5.1208, ifs_final_ua = 425.84 |  |
| startup_vref | xf_ss_125C_1v62_reslow | t_bias_us = 1.0228, i_inject_peak_ua = 4.9215, i_inject_after_na = 0.90601, i_sense_ua = 0.042164, i_ota_bias_ua = 3.8007, ifs_vref0_ua = 130.74, t_vref_us = 4.1178, ifs_final_ua = 568.48 |  |
| startup_vref | xt_tt_27C_1v80_reshigh | t_bias_us = 1.2275, i_inject_peak_ua = 7.0104, i_inject_after_na = 0.034646, i_sense_ua = 0.10557, i_ota_bias_ua = 2.1174, ifs_vref0_ua = 67.038, t_vref_us = 4.8193, ifs_final_ua = 448.06 |  |
| startup_vref | xt_tt_27C_1v80_reslow | t_bias_us = 1.105, i_inject_peak_ua = 6.3067, i_inject_after_na = 0.033162, i_sense_ua = 0.10557, i_ota_bias_ua = 3.0966, ifs_vref0_ua = 87.237, t_vref_us = 3.8446, ifs_final_ua = 598.2 |  |
| vref | xa_ss_n40C_1v62_reslow | fdrain_162_v = 0.85698, fdrain_152_v = 0.75688, margin_mr_v = 0.089871, margin_mrc_v = 0.52311, margin_mn_v = 0.084602, margin_mnc_v = 0.21317, margin_mc_v = 0.084602, margin_mcc_v = 0.21317, margin_ms_v = 0.084602, margin_msc_v = 0.21317, margin_mf_v = 0.14508, margin_min_v = 0.084602, vref_min_v = 0.15895, vref_max_v = 0.6, ifs_vref0_ua = 34.604, ifs_per_vref_ua_per_v = 1236.2 |  |
| vref | xb_ff_125C_1v62_reslow | fdrain_162_v = 1.3156, fdrain_152_v = 1.2155, margin_mr_v = 0.041293, margin_mrc_v = 0.017754, margin_mn_v = 0.050024, margin_mnc_v = 0.15863, margin_mc_v = 0.050024, margin_mcc_v = 0.15863, margin_ms_v = 0.050024, margin_msc_v = 0.15863, margin_mf_v = 0.56856, margin_min_v = 0.017754, vref_min_v = 0.34925, vref_max_v = 0.6, ifs_vref0_ua = 191.13, ifs_per_vref_ua_per_v = 1130.3 | reference_headroom: 0.0177545 V (at least 0.05) |
| vref | xc_ss_125C_1v62_reshigh | fdrain_162_v = 1.1751, fdrain_152_v = 1.075, margin_mr_v = 0.066571, margin_mrc_v = 0.17325, margin_mn_v = 0.066689, margin_mnc_v = 0.17816, margin_mc_v = 0.066689, margin_mcc_v = 0.17816, margin_ms_v = 0.066689, margin_msc_v = 0.17816, margin_mf_v = 0.43374, margin_min_v = 0.066571, vref_min_v = 0.29763, vref_max_v = 0.6, ifs_vref0_ua = 98.582, ifs_per_vref_ua_per_v = 851.69 |  |
| vref | xf_ss_125C_1v62_reslow | fdrain_162_v = 1.1508, fdrain_152_v = 1.0507, margin_mr_v = 0.052126, margin_mrc_v = 0.19193, margin_mn_v = 0.051689, margin_mnc_v = 0.17287, margin_mc_v = 0.051689, margin_mcc_v = 0.17287, margin_ms_v = 0.051689, margin_msc_v = 0.17287, margin_mf_v = 0.391, margin_min_v = 0.051689, vref_min_v = 0.30496, vref_max_v = 0.6, ifs_vref0_ua = 130.74, ifs_per_vref_ua_per_v = 1137 |  |
| vref | xt_tt_27C_1v80_reshigh | fdrain_162_v = 1.0821, fdrain_152_v = 0.98196, margin_mr_v = 0.083938, margin_mrc_v = 0.28152, margin_mn_v = 0.082153, margin_mnc_v = 0.19462, margin_mc_v = 0.082153, margin_mcc_v = 0.19462, margin_ms_v = 0.082153, margin_msc_v = 0.19462, margin_mf_v = 0.37031, margin_min_v = 0.082153, vref_min_v = 0.27326, vref_max_v = 0.6, ifs_vref0_ua = 67.084, ifs_per_vref_ua_per_v = 896.12 |  |
| vref | xt_tt_27C_1v80_reslow | fdrain_162_v = 1.0605, fdrain_152_v = 0.96041, margin_mr_v = 0.070213, margin_mrc_v = 0.29865, margin_mn_v = 0.068097, margin_mnc_v = 0.19028, margin_mc_v = 0.068097, margin_mcc_v = 0.19028, margin_ms_v = 0.068097, margin_msc_v = 0.19028, margin_mf_v = 0.33371, margin_min_v = 0.068097, vref_min_v = 0.27741, vref_max_v = 0.6, ifs_vref0_ua = 87.244, ifs_per_vref_ua_per_v = 1196.4 |  |
