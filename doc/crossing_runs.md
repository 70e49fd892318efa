# Runs at the crossings of the corner ranges

The signoff corners pair the slow process with the low supply and cold, and the fast process with the high supply and hot. These runs take the supply to the other end (fast_low: ff, 1.62 V, 70 C; slow_high: ss, 1.98 V, 0 C) and the resistors and capacitors to the other corner from the transistors (fast_rc_high: ff, 1.98 V, 70 C, res and cap high; slow_rc_low: ss, 1.62 V, 0 C, res and cap low), with the corners of records/crossings.toml. Rows are judged as in CI.

Written by `tools/record.py` from the runs below (schematic blocks, network from its extraction).

## channel at fast_low

`signoff sim records/crossings.toml channel --corner fast_low -j 1 --out build/records/crossings/channel-fast_low` exited with status 0.

| Figure | fast_low |
|---|---|
| cal_cycles | 53 |
| trim_code | 31 |
| trim_code_dim | 31 |
| code_shift | 0 |
| wrong_decisions | 0 |
| wrong_decisions_dim | 0 |
| right | 1 |
| lobe_min_mv | 12.84 |
| nonedge_max_mv | 3.806 |
| window_mv | 9.035 |
| early_valids | 0 |
| fires_off_decisions | 0 |
| vref_first_mv | 0.001 |
| vref_v | 0.9014 |
| vsrc_v | 0.1792 |
| idd_ua | 13.86 |
| scan_start_us | 1178 |
| scan_start_dim_us | 1178 |

| Row | Verdict |
|---|---|
| cal_settle | met on the schematic: 53.0044 cycles (at most 100) at fast_low |
| edge_decisions_tt | met on the schematic: 0 pixels (at most 0) at fast_low |
| edge_decisions | met on the schematic: 0 pixels (at most 0) at fast_low |
| supply_current | met on the schematic: 13.8594 uA (at most 18) at fast_low |
| vref_first_compare | met on the schematic: 0.001 mV (at most 1) at fast_low |
| edge_map | met on the schematic: 0 bits (at most 0) at fast_low |
| cal_code_dim | met on the schematic: 0 codes (at most 0) at fast_low |
| edge_decisions_dim | met on the schematic: 0 pixels (at most 0) at fast_low |
| early_valids | met on the schematic: 0 pulses (at most 0) at fast_low |
| comparator_fires | met on the schematic: 0 fires (at most 0) at fast_low |

## channel at slow_high

`signoff sim records/crossings.toml channel --corner slow_high -j 1 --out build/records/crossings/channel-slow_high` exited with status 0.

| Figure | slow_high |
|---|---|
| cal_cycles | 53 |
| trim_code | 31 |
| trim_code_dim | 31 |
| code_shift | 0 |
| wrong_decisions | 0 |
| wrong_decisions_dim | 0 |
| right | 1 |
| lobe_min_mv | 10.37 |
| nonedge_max_mv | 3.008 |
| window_mv | 7.365 |
| early_valids | 0 |
| fires_off_decisions | 0 |
| vref_first_mv | 0 |
| vref_v | 1.411 |
| vsrc_v | 0.1489 |
| idd_ua | 13.85 |
| scan_start_us | 1178 |
| scan_start_dim_us | 1178 |

| Row | Verdict |
|---|---|
| cal_settle | met on the schematic: 53.0044 cycles (at most 100) at slow_high |
| edge_decisions_tt | met on the schematic: 0 pixels (at most 0) at slow_high |
| edge_decisions | met on the schematic: 0 pixels (at most 0) at slow_high |
| supply_current | met on the schematic: 13.8536 uA (at most 18) at slow_high |
| vref_first_compare | met on the schematic: 0 mV (at most 1) at slow_high |
| edge_map | met on the schematic: 0 bits (at most 0) at slow_high |
| cal_code_dim | met on the schematic: 0 codes (at most 0) at slow_high |
| edge_decisions_dim | met on the schematic: 0 pixels (at most 0) at slow_high |
| early_valids | met on the schematic: 0 pulses (at most 0) at slow_high |
| comparator_fires | met on the schematic: 0 fires (at most 0) at slow_high |

## reset_release at fast_low

`signoff sim records/crossings.toml reset_release --corner fast_low -j 1 --out build/records/crossings/reset_release-fast_low` exited with status 0.

| Figure | fast_low |
|---|---|
| cal_cycles | 55 |
| trim_code | 31 |
| run_us | 18 |
| first_compare_us | 42.98 |
| vref_first_mv | 0.0008284 |
| vref_release_mv | 501.3 |
| bias_first_mv | 0.1262 |
| bias_settle_us | 21.68 |

| Row | Verdict |
|---|---|
| reset_vref_first | met on the schematic: 0.000828427 mV (at most 1) at fast_low |
| bias_settle | met on the schematic: 21.6777 us (at most 42) at fast_low |
| reset_run_time | met on the schematic: 18.0044 us (at least 17.5, at most 18.5) at fast_low |
| replica_release_step | met on the schematic: 501.306 mV (at least 300) at fast_low |

## reset_release at slow_high

`signoff sim records/crossings.toml reset_release --corner slow_high -j 1 --out build/records/crossings/reset_release-slow_high` exited with status 0.

| Figure | slow_high |
|---|---|
| cal_cycles | 55 |
| trim_code | 31 |
| run_us | 18 |
| first_compare_us | 42.98 |
| vref_first_mv | 0.0005131 |
| vref_release_mv | 736.1 |
| bias_first_mv | 0.1709 |
| bias_settle_us | 21.38 |

| Row | Verdict |
|---|---|
| reset_vref_first | met on the schematic: 0.000513053 mV (at most 1) at slow_high |
| bias_settle | met on the schematic: 21.384 us (at most 42) at slow_high |
| reset_run_time | met on the schematic: 18.0044 us (at least 17.5, at most 18.5) at slow_high |
| replica_release_step | met on the schematic: 736.108 mV (at least 300) at slow_high |

## cal_offset at fast_low

`signoff sim records/crossings.toml cal_offset --corner fast_low --out build/records/crossings/cal_offset-fast_low --samples 30 -j 2` exited with status 0.

| Figure | fast_low mismatch |
|---|---|
| code | 24..36(sigma 2.88) |
| cal_cycles | 16 |
| offset_before_mv | -4.5..7.5(sigma 2.69) |
| offset_after_mv | -0.625..0.125(sigma 0.245) |
| vref_v | 0.88251..0.91311(sigma 0.00649) |

| Row | Verdict |
|---|---|
| trim_offset | met on the schematic: -1.043532 mV (at least -6, at most 6) at fast_low, 3sigma of 30 samples; 2 values from -1.0435 to 0.42687 |
| trim_offset_stretch | met on the schematic: -1.043532 mV (at least -2, at most 2) at fast_low, 3sigma of 30 samples; 2 values from -1.0435 to 0.42687 |
| offset_before_trim | measured on the schematic: -7.278708 mV (no limit) at fast_low, 3sigma of 30 samples; 2 values from -7.2787 to 8.8787 |

## cal_offset at slow_high

`signoff sim records/crossings.toml cal_offset --corner slow_high --out build/records/crossings/cal_offset-slow_high --samples 30 -j 2` exited with status 0.

| Figure | slow_high mismatch |
|---|---|
| code | 24..36(sigma 2.86) |
| cal_cycles | 16 |
| offset_before_mv | -4.5..7.5(sigma 2.78) |
| offset_after_mv | -0.625..0.125(sigma 0.281) |
| vref_v | 1.3918..1.423(sigma 0.00656) |

| Row | Verdict |
|---|---|
| trim_offset | met on the schematic: -1.051664 mV (at least -6, at most 6) at slow_high, 3sigma of 30 samples; 2 values from -1.0517 to 0.635 |
| trim_offset_stretch | met on the schematic: -1.051664 mV (at least -2, at most 2) at slow_high, 3sigma of 30 samples; 2 values from -1.0517 to 0.635 |
| offset_before_trim | measured on the schematic: -7.950717 mV (no limit) at slow_high, 3sigma of 30 samples; 2 values from -7.9507 to 8.7507 |

## placement at fast_low

`signoff sim records/crossings.toml placement --corner fast_low --out build/records/crossings/placement-fast_low --samples 30 -j 2` exited with status 0.

| Figure | fast_low mismatch |
|---|---|
| trim_code | 25..37(sigma 2.94) |
| right | 1 |
| wrong_decisions | 0 |
| margin_mv | 1.2721..4.015(sigma 0.813) |
| margin_pixel | 6..11(sigma 1.25) |
| margin_negative_compare | 0..1(sigma 0.407) |
| compare_gain | 3.7851..3.925(sigma 0.0322) |
| lobe_min_mv | 10.601..13.922(sigma 0.929) |
| nonedge_max_mv | 2.5469..5.3014(sigma 0.8) |
| window_mv | 6.1425..10.684(sigma 1.1) |

| Row | Verdict |
|---|---|
| placement | met on the schematic: 1 (at least 0.9333) at fast_low, mean of 30 samples |
| placement_margin | met on the schematic: 1.27208 mV (at least 1) at fast_low sample 28; 30 values from 1.2721 to 4.015 |

## placement at slow_high

`signoff sim records/crossings.toml placement --corner slow_high --out build/records/crossings/placement-slow_high --samples 30 -j 2` exited with status 1.

| Figure | slow_high mismatch |
|---|---|
| trim_code | 25..38(sigma 3.05) |
| right | 1 |
| wrong_decisions | 0 |
| margin_mv | 0.01471..4.3261(sigma 0.926) |
| margin_pixel | 6..9(sigma 0.935) |
| margin_negative_compare | 0..1(sigma 0.45) |
| compare_gain | 4.4439..4.5959(sigma 0.0348) |
| lobe_min_mv | 8.075..11.473(sigma 0.892) |
| nonedge_max_mv | 1.896..4.485(sigma 0.74) |
| window_mv | 4.381..8.996(sigma 1.07) |

| Row | Verdict |
|---|---|
| placement | met on the schematic: 1 (at least 0.9333) at slow_high, mean of 30 samples |
| placement_margin | missed on the schematic: 0.0147102 mV (at least 1) at slow_high sample 15; 30 values from 0.01471 to 4.3261, 1 outside |

## edge_light at fast_rc_high

`signoff sim records/crossings.toml edge_light --corner fast_rc_high -j 1 --out build/records/crossings/edge_light-fast_rc_high` exited with status 0.

| Figure | fast_rc_high |
|---|---|
| peak_10p_mv | 14.12 |
| peak_100p_mv | 14.99 |
| peak_1n_mv | 15.56 |
| peak_spread_pct | 5.167 |
| tail_pct | 1.379 |
| peak_3to1_mv | 7.115 |
| peak_10to1_mv | 14.99 |
| peak_100to1_mv | 26.71 |
| dark_10p_mv | -11.9 |
| dark_100p_mv | -12.52 |
| dark_1n_mv | -12.92 |
| decade_10p_mv | 73.18 |
| decade_10n_mv | 79.38 |
| flat_offset_mv | 0.0002935 |
| gate_min_v | 0.3104 |
| follower_headroom_v | 1.039 |
| vsrc_v | 0.1791 |
| vref_v | 0.8997 |

| Row | Verdict |
|---|---|
| edge_spread | met on the schematic: 5.16696 % (at most 25) at fast_rc_high |
| edge_falloff | met on the schematic: 1.37878 % (at most 10) at fast_rc_high |
| gate_min | met on the schematic: 0.31035 V (at least 0.15) at fast_rc_high |
| flat_offset | met on the schematic: 0.000293529 mV (at most 0.3) at fast_rc_high |
| vsrc_headroom | met on the schematic: 0.179112 V (at least 0.1) at fast_rc_high |
| follower_headroom | met on the schematic: 1.03895 V (at least 0.15) at fast_rc_high |

## edge_light at slow_rc_low

`signoff sim records/crossings.toml edge_light --corner slow_rc_low -j 1 --out build/records/crossings/edge_light-slow_rc_low` exited with status 0.

| Figure | slow_rc_low |
|---|---|
| peak_10p_mv | 12.45 |
| peak_100p_mv | 12.72 |
| peak_1n_mv | 13.27 |
| peak_spread_pct | 3.538 |
| tail_pct | 1.745 |
| peak_3to1_mv | 6.025 |
| peak_10to1_mv | 12.72 |
| peak_100to1_mv | 23.79 |
| dark_10p_mv | -10.52 |
| dark_100p_mv | -10.72 |
| dark_1n_mv | -11.11 |
| decade_10p_mv | 61.21 |
| decade_10n_mv | 64.09 |
| flat_offset_mv | 2.721e-05 |
| gate_min_v | 0.7154 |
| follower_headroom_v | 0.1782 |
| vsrc_v | 0.1497 |
| vref_v | 1.412 |

| Row | Verdict |
|---|---|
| edge_spread | met on the schematic: 3.53814 % (at most 25) at slow_rc_low |
| edge_falloff | met on the schematic: 1.74479 % (at most 10) at slow_rc_low |
| gate_min | met on the schematic: 0.715366 V (at least 0.15) at slow_rc_low |
| flat_offset | met on the schematic: 2.72126e-05 mV (at most 0.3) at slow_rc_low |
| vsrc_headroom | met on the schematic: 0.149659 V (at least 0.1) at slow_rc_low |
| follower_headroom | met on the schematic: 0.178204 V (at least 0.15) at slow_rc_low |

## edge_light at fast_low

`signoff sim records/crossings.toml edge_light --corner fast_low -j 1 --out build/records/crossings/edge_light-fast_low` exited with status 0.

| Figure | fast_low |
|---|---|
| peak_10p_mv | 14.52 |
| peak_100p_mv | 15.43 |
| peak_1n_mv | 16.02 |
| peak_spread_pct | 5.249 |
| tail_pct | 1.533 |
| peak_3to1_mv | 7.309 |
| peak_10to1_mv | 15.43 |
| peak_100to1_mv | 27.67 |
| dark_10p_mv | -12.2 |
| dark_100p_mv | -12.84 |
| dark_1n_mv | -13.26 |
| decade_10p_mv | 73.18 |
| decade_10n_mv | 79.43 |
| flat_offset_mv | 0.0003061 |
| gate_min_v | 0.3731 |
| follower_headroom_v | 0.6788 |
| vsrc_v | 0.1792 |
| vref_v | 0.9014 |

| Row | Verdict |
|---|---|
| edge_spread | met on the schematic: 5.24921 % (at most 25) at fast_low |
| edge_falloff | met on the schematic: 1.53258 % (at most 10) at fast_low |
| gate_min | met on the schematic: 0.373145 V (at least 0.15) at fast_low |
| flat_offset | met on the schematic: 0.000306119 mV (at most 0.3) at fast_low |
| vsrc_headroom | met on the schematic: 0.179243 V (at least 0.1) at fast_low |
| follower_headroom | met on the schematic: 0.678792 V (at least 0.15) at fast_low |

## edge_light at slow_high

`signoff sim records/crossings.toml edge_light --corner slow_high -j 1 --out build/records/crossings/edge_light-slow_high` exited with status 0.

| Figure | slow_high |
|---|---|
| peak_10p_mv | 12.01 |
| peak_100p_mv | 12.26 |
| peak_1n_mv | 12.79 |
| peak_spread_pct | 3.518 |
| tail_pct | 1.519 |
| peak_3to1_mv | 5.818 |
| peak_10to1_mv | 12.26 |
| peak_100to1_mv | 22.79 |
| dark_10p_mv | -10.19 |
| dark_100p_mv | -10.37 |
| dark_1n_mv | -10.75 |
| decade_10p_mv | 61.2 |
| decade_10n_mv | 64.02 |
| flat_offset_mv | 1.419e-05 |
| gate_min_v | 0.6411 |
| follower_headroom_v | 0.5387 |
| vsrc_v | 0.1489 |
| vref_v | 1.411 |

| Row | Verdict |
|---|---|
| edge_spread | met on the schematic: 3.51809 % (at most 25) at slow_high |
| edge_falloff | met on the schematic: 1.51927 % (at most 10) at slow_high |
| gate_min | met on the schematic: 0.641111 V (at least 0.15) at slow_high |
| flat_offset | met on the schematic: 1.41885e-05 mV (at most 0.3) at slow_high |
| vsrc_headroom | met on the schematic: 0.148919 V (at least 0.1) at slow_high |
| follower_headroom | met on the schematic: 0.538674 V (at least 0.15) at slow_high |

## readout_dc at fast_rc_high

`signoff sim records/crossings.toml readout_dc --corner fast_rc_high -j 1 --out build/records/crossings/readout_dc-fast_rc_high` exited with status 0.

| Figure | fast_rc_high |
|---|---|
| gain | 4.359 |
| lsb_mv | 1.053 |
| trim_range_mv | 33.18 |
| offset_mid_mv | 0.465 |
| cm_v | 0.898 |
| out_cm_v | 1.379 |
| pair_vds_v | 0.9288 |

| Row | Verdict |
|---|---|
| readout_gain | met on the schematic: 4.359 (at least 3.7, at most 4.9) at fast_rc_high |

## readout_dc at slow_rc_low

`signoff sim records/crossings.toml readout_dc --corner slow_rc_low -j 1 --out build/records/crossings/readout_dc-slow_rc_low` exited with status 0.

| Figure | slow_rc_low |
|---|---|
| gain | 4.016 |
| lsb_mv | 0.6923 |
| trim_range_mv | 21.81 |
| offset_mid_mv | 0.2944 |
| cm_v | 1.41 |
| out_cm_v | 1.213 |
| pair_vds_v | 0.4034 |

| Row | Verdict |
|---|---|
| readout_gain | met on the schematic: 4.01562 (at least 3.7, at most 4.9) at slow_rc_low |

## readout_dc at fast_low

`signoff sim records/crossings.toml readout_dc --corner fast_low -j 1 --out build/records/crossings/readout_dc-fast_low` exited with status 0.

| Figure | fast_low |
|---|---|
| gain | 3.866 |
| lsb_mv | 0.8405 |
| trim_range_mv | 26.48 |
| offset_mid_mv | 0.3654 |
| cm_v | 0.8997 |
| out_cm_v | 1.173 |
| pair_vds_v | 0.7241 |

| Row | Verdict |
|---|---|
| readout_gain | met on the schematic: 3.86565 (at least 3.7, at most 4.9) at fast_low |

## receptor_loop at fast_rc_high

`signoff sim records/crossings.toml receptor_loop --corner fast_rc_high -j 1 --out build/records/crossings/receptor_loop-fast_rc_high --at iph=1e-11,1e-10,1e-9,1e-8` exited with status 0.

| Run | out_v | pd_v | sm_v | vsrc_v | pd_dark_pa | decade_10p_mv | decade_10n_mv | phase_margin_deg | crossover_hz | step_mv | step_overshoot_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fast_rc_high iph=1e-11 | 0.5155 | 0.4764 | 0.7449 | 0.1927 | 1.327 | 73.13 | 79.32 | 114.2 | 828.2 | 6.643 | 3.153e-05 |
| fast_rc_high iph=1e-10 | 0.5886 | 0.4755 | 0.8176 | 0.1927 | 1.327 | 73.13 | 79.32 | 127.1 | 8657 | 7.382 | 1.097e-05 |
| fast_rc_high iph=1e-09 | 0.6657 | 0.4747 | 0.8942 | 0.1927 | 1.327 | 73.13 | 79.32 | 130.5 | 1.364e+05 | 7.567 | 3.542e-06 |
| fast_rc_high iph=1e-08 | 0.745 | 0.4739 | 0.9731 | 0.1927 | 1.327 | 73.13 | 79.32 | 72.96 | 4.574e+05 | 7.889 | 2.907 |

| Row | Verdict |
|---|---|
| receptor_stability | met on the schematic: 72.96 deg (at least 45) at fast_rc_high iph=1e-08; 4 values from 72.96 to 130.49 |

## receptor_loop at slow_rc_low

`signoff sim records/crossings.toml receptor_loop --corner slow_rc_low -j 1 --out build/records/crossings/receptor_loop-slow_rc_low --at iph=1e-11,1e-10,1e-9,1e-8` exited with status 0.

| Run | out_v | pd_v | sm_v | vsrc_v | pd_dark_pa | decade_10p_mv | decade_10n_mv | phase_margin_deg | crossover_hz | step_mv | step_overshoot_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_rc_low iph=1e-11 | 0.7508 | 0.5425 | 1.28 | 0.1575 | 0.001277 | 61.18 | 64.07 | 122.9 | 1264 | 5.914 | 2.513e-05 |
| slow_rc_low iph=1e-10 | 0.812 | 0.5419 | 1.341 | 0.1575 | 0.001277 | 61.18 | 64.07 | 144.2 | 1.923e+04 | 5.955 | 1.689e-05 |
| slow_rc_low iph=1e-09 | 0.8739 | 0.5413 | 1.402 | 0.1575 | 0.001277 | 61.18 | 64.07 | 116.5 | 3.002e+05 | 6.076 | 4.037e-06 |
| slow_rc_low iph=1e-08 | 0.938 | 0.5407 | 1.466 | 0.1575 | 0.001277 | 61.18 | 64.07 | 65.84 | 5.312e+05 | 6.442 | 6.949 |

| Row | Verdict |
|---|---|
| receptor_stability | met on the schematic: 65.84 deg (at least 45) at slow_rc_low iph=1e-08; 4 values from 65.84 to 144.17 |

## level_loop at fast_rc_high

`signoff sim records/crossings.toml level_loop --corner fast_rc_high -j 1 --out build/records/crossings/level_loop-fast_rc_high` exited with status 0.

| Figure | fast_rc_high |
|---|---|
| vref_v | 0.8997 |
| vsrc_v | 0.1791 |
| level_10p_v | 0.8997 |
| level_10n_v | 0.8997 |
| vsrc_10p_v | 0.1791 |
| vsrc_10n_v | 0.1791 |
| sm8_10p_v | 0.7132 |
| sm8_10n_v | 0.9411 |
| phase_margin_deg | 69.78 |
| crossover_hz | 1.161e+05 |

| Row | Verdict |
|---|---|
| level_stability | met on the schematic: 69.78 deg (at least 45) at fast_rc_high |

## level_loop at slow_rc_low

`signoff sim records/crossings.toml level_loop --corner slow_rc_low -j 1 --out build/records/crossings/level_loop-slow_rc_low` exited with status 0.

| Figure | slow_rc_low |
|---|---|
| vref_v | 1.412 |
| vsrc_v | 0.1497 |
| level_10p_v | 1.412 |
| level_10n_v | 1.412 |
| vsrc_10p_v | 0.1497 |
| vsrc_10n_v | 0.1497 |
| sm8_10p_v | 1.257 |
| sm8_10n_v | 1.442 |
| phase_margin_deg | 65.89 |
| crossover_hz | 1.526e+05 |

| Row | Verdict |
|---|---|
| level_stability | met on the schematic: 65.89 deg (at least 45) at slow_rc_low |

## trimdac_settle at fast_rc_high

`signoff sim records/crossings.toml trimdac_settle --corner fast_rc_high -j 1 --out build/records/crossings/trimdac_settle-fast_rc_high` exited with status 0.

| Figure | fast_rc_high |
|---|---|
| settle_us | 26.32 |
| unit_na | 4.55 |

## trimdac_settle at slow_rc_low

`signoff sim records/crossings.toml trimdac_settle --corner slow_rc_low -j 1 --out build/records/crossings/trimdac_settle-slow_rc_low` exited with status 0.

| Figure | slow_rc_low |
|---|---|
| settle_us | 34.88 |
| unit_na | 4.107 |

## startup at fast_rc_high

`signoff sim records/crossings.toml startup --corner fast_rc_high -j 1 --out build/records/crossings/startup-fast_rc_high` exited with status 0.

| Figure | fast_rc_high |
|---|---|
| settle_us | 740 |
| settle_pixel | 8 |
| final_drift_mv | 0.00621 |
| step_lobe_mv | 11.9 |
| start_mv | 0.00643 |
| pd_parked_v | 0.1686 |
| vsrc_parked_v | 0.1791 |

| Row | Verdict |
|---|---|
| startup_settle | met on the schematic: 740.053 us (at most 1100) at fast_rc_high |
| startup_start_line | met on the schematic: 0.00643044 mV (at most 50) at fast_rc_high |
| startup_lobes | met on the schematic: 11.8991 mV (at least 5) at fast_rc_high |

## startup at slow_rc_low

`signoff sim records/crossings.toml startup --corner slow_rc_low -j 1 --out build/records/crossings/startup-slow_rc_low` exited with status 0.

| Figure | slow_rc_low |
|---|---|
| settle_us | 135 |
| settle_pixel | 8 |
| final_drift_mv | 0.00017 |
| step_lobe_mv | 10.52 |
| start_mv | 0.0006341 |
| pd_parked_v | 0.1662 |
| vsrc_parked_v | 0.1497 |

| Row | Verdict |
|---|---|
| startup_settle | met on the schematic: 134.976 us (at most 1100) at slow_rc_low |
| startup_start_line | met on the schematic: 0.000634105 mV (at most 50) at slow_rc_low |
| startup_lobes | met on the schematic: 10.5219 mV (at least 5) at slow_rc_low |

## startup at fast_low

`signoff sim records/crossings.toml startup --corner fast_low -j 1 --out build/records/crossings/startup-fast_low` exited with status 0.

| Figure | fast_low |
|---|---|
| settle_us | 598.4 |
| settle_pixel | 8 |
| final_drift_mv | 0.00243 |
| step_lobe_mv | 12.2 |
| start_mv | 0.002767 |
| pd_parked_v | 0.181 |
| vsrc_parked_v | 0.1792 |

| Row | Verdict |
|---|---|
| startup_settle | met on the schematic: 598.388 us (at most 1100) at fast_low |
| startup_start_line | met on the schematic: 0.00276656 mV (at most 50) at fast_low |
| startup_lobes | met on the schematic: 12.1958 mV (at least 5) at fast_low |

## start_line at fast_low

`signoff sim records/crossings.toml start_line --corner fast_low --out build/records/crossings/start_line-fast_low --samples 30 -j 2` exited with status 0.

| Figure | fast_low mismatch |
|---|---|
| start_mv | 0.0010098..0.0012864(sigma 6.5e-05) |
| out_min_v | 0.48213..0.50437(sigma 0.00552) |
| isat_v | 0.44801..0.45178(sigma 0.000947) |
| vsrc_v | 0.1692..0.18425(sigma 0.00398) |

| Row | Verdict |
|---|---|
| start_line | met on the schematic: 0.00128637 mV (at most 50) at fast_low sample 9; 30 values from 0.0010098 to 0.0012864 |

## start_line at fast_rc_high

`signoff sim records/crossings.toml start_line --corner fast_rc_high --out build/records/crossings/start_line-fast_rc_high --samples 30 -j 2` exited with status 0.

| Figure | fast_rc_high mismatch |
|---|---|
| start_mv | 0.0066701..0.0085171(sigma 0.000423) |
| out_min_v | 0.48038..0.50257(sigma 0.00551) |
| isat_v | 0.44801..0.45178(sigma 0.000947) |
| vsrc_v | 0.16908..0.18409(sigma 0.00397) |

| Row | Verdict |
|---|---|
| start_line | met on the schematic: 0.00851712 mV (at most 50) at fast_rc_high sample 9; 30 values from 0.0066701 to 0.0085171 |
