# Runs at the crossings of the corner ranges

The signoff corners pair the slow process with the low supply and cold, and the fast process with the high supply and hot. These runs take the supply to the other end (fast_low: ff, 1.62 V, 70 C; slow_high: ss, 1.98 V, 0 C) and the resistors and capacitors to the other corner from the transistors (fast_rc_high: ff, 1.98 V, 70 C, res and cap high; slow_rc_low: ss, 1.62 V, 0 C, res and cap low), with the corners of records/crossings.toml. Rows are judged as in CI.

Written by `tools/record.py` from the runs below (schematic blocks, network from its extraction).

## channel at fast_low

`signoff sim records/crossings.toml channel --corner fast_low -j 1 --out build/records/crossings/channel-fast_low` exited with status 0.

| Figure | fast_low |
|---|---|
| cal_cycles | 69 |
| code_shift | 0 |
| early_valids | 0 |
| idd_ua | 12.59 |
| lobe_min_mv | 13.46 |
| nonedge_max_mv | 4.024 |
| right | 1 |
| scan_start_dim_us | 7094 |
| scan_start_us | 7094 |
| trim_code | 31 |
| trim_code_dim | 31 |
| vref_first_mv | 0.13 |
| vref_v | 0.8849 |
| vsrc_v | 0.1791 |
| window_mv | 9.438 |
| wrong_decisions | 0 |
| wrong_decisions_dim | 0 |

| Row | Verdict |
|---|---|
| cal_settle | met on the schematic: 69.004 cycles (at most 100) at fast_low |
| edge_decisions_tt | met on the schematic: 0 pixels (at most 0) at fast_low |
| edge_decisions | met on the schematic: 0 pixels (at most 0) at fast_low |
| supply_current | met on the schematic: 12.5869 uA (at most 18) at fast_low |
| vref_first_compare | met on the schematic: 0.13 mV (at most 1) at fast_low |
| cal_code_dim | met on the schematic: 0 codes (at most 0) at fast_low |
| edge_decisions_dim | met on the schematic: 0 pixels (at most 0) at fast_low |
| early_valids | met on the schematic: 0 pulses (at most 0) at fast_low |

## channel at slow_high

`signoff sim records/crossings.toml channel --corner slow_high -j 1 --out build/records/crossings/channel-slow_high` exited with status 0.

| Figure | slow_high |
|---|---|
| cal_cycles | 69 |
| code_shift | 0 |
| early_valids | 0 |
| idd_ua | 12.3 |
| lobe_min_mv | 10.86 |
| nonedge_max_mv | 3.173 |
| right | 1 |
| scan_start_dim_us | 7094 |
| scan_start_us | 7094 |
| trim_code | 31 |
| trim_code_dim | 31 |
| vref_first_mv | 0.13 |
| vref_v | 1.407 |
| vsrc_v | 0.1488 |
| window_mv | 7.682 |
| wrong_decisions | 0 |
| wrong_decisions_dim | 0 |

| Row | Verdict |
|---|---|
| cal_settle | met on the schematic: 69.004 cycles (at most 100) at slow_high |
| edge_decisions_tt | met on the schematic: 0 pixels (at most 0) at slow_high |
| edge_decisions | met on the schematic: 0 pixels (at most 0) at slow_high |
| supply_current | met on the schematic: 12.3037 uA (at most 18) at slow_high |
| vref_first_compare | met on the schematic: 0.13 mV (at most 1) at slow_high |
| cal_code_dim | met on the schematic: 0 codes (at most 0) at slow_high |
| edge_decisions_dim | met on the schematic: 0 pixels (at most 0) at slow_high |
| early_valids | met on the schematic: 0 pulses (at most 0) at slow_high |

## cal_offset at fast_low

`signoff sim records/crossings.toml cal_offset --corner fast_low --out build/records/crossings/cal_offset-fast_low --samples 30 -j 2` exited with status 0.

| Figure | fast_low mismatch |
|---|---|
| above_after_v | -0.0005..0.00025(sigma 0.000284) |
| above_before_v | -0.003..0.009(sigma 0.00291) |
| below_after_v | -0.00075..3.3881e-18(sigma 0.000284) |
| below_before_v | -0.006..0.006(sigma 0.00291) |
| bit0_v | 1.9362e-05..1.62(sigma 0.807) |
| bit1_v | 1.8816e-05..1.62(sigma 0.816) |
| bit2_v | 1.7772e-05..1.62(sigma 0.824) |
| bit3_v | 2.0273e-05..1.62(sigma 0.822) |
| bit4_v | 2.0549e-05..1.62(sigma 0.816) |
| bit5_v | 1.7494e-05..1.62(sigma 0.816) |
| cal_cycles | 70 |
| code | 23..38(sigma 3.54) |
| done_s | 8.9003e-05..8.9003e-05(sigma 1.98e-11) |
| offset_after_mv | -0.625..0.125(sigma 0.284) |
| offset_before_mv | -4.5..7.5(sigma 2.91) |
| release_s | 1.92e-05 |
| trip_after_s | 0.00010207..0.00010507(sigma 1.14e-06) |
| trip_before_s | 9.0715e-06..1.3071e-05(sigma 9.71e-07) |
| vref_v | 0.87111..0.89625(sigma 0.00699) |

| Row | Verdict |
|---|---|
| trim_offset | met on the schematic: -1.034676 mV (at least -6, at most 6) at fast_low, 3sigma of 30 samples; 2 values from -1.0347 to 0.66801 |
| trim_offset_stretch | met on the schematic: -1.034676 mV (at least -2, at most 2) at fast_low, 3sigma of 30 samples; 2 values from -1.0347 to 0.66801 |
| offset_before_trim | measured on the schematic: -7.942879 mV (no limit) at fast_low, 3sigma of 30 samples; 2 values from -7.9429 to 9.5429 |

## cal_offset at slow_high

`signoff sim records/crossings.toml cal_offset --corner slow_high --out build/records/crossings/cal_offset-slow_high --samples 30 -j 2` exited with status 0.

| Figure | slow_high mismatch |
|---|---|
| above_after_v | -0.0005..0.0005(sigma 0.000313) |
| above_before_v | -0.003..0.009(sigma 0.00322) |
| below_after_v | -0.00075..0.00025(sigma 0.000313) |
| below_before_v | -0.006..0.006(sigma 0.00322) |
| bit0_v | -5.0015e-07..1.98(sigma 0.987) |
| bit1_v | -5.5559e-07..1.98(sigma 0.97) |
| bit2_v | -8.6607e-07..1.98(sigma 1.01) |
| bit3_v | -1.1024e-06..1.98(sigma 1) |
| bit4_v | -1.2728e-06..1.98(sigma 1.01) |
| bit5_v | -1.2257e-06..1.98(sigma 1.01) |
| cal_cycles | 70 |
| code | 22..38(sigma 3.63) |
| done_s | 8.9003e-05..8.9003e-05(sigma 1.48e-11) |
| offset_after_mv | -0.625..0.375(sigma 0.313) |
| offset_before_mv | -4.5..7.5(sigma 3.22) |
| release_s | 1.92e-05 |
| trip_after_s | 0.00010207..0.00010607(sigma 1.25e-06) |
| trip_before_s | 9.0712e-06..1.3071e-05(sigma 1.07e-06) |
| vref_v | 1.3927..1.4181(sigma 0.0072) |

| Row | Verdict |
|---|---|
| trim_offset | met on the schematic: -1.097427 mV (at least -6, at most 6) at slow_high, 3sigma of 30 samples; 2 values from -1.0974 to 0.78076 |
| trim_offset_stretch | met on the schematic: -1.097427 mV (at least -2, at most 2) at slow_high, 3sigma of 30 samples; 2 values from -1.0974 to 0.78076 |
| offset_before_trim | measured on the schematic: -8.853836 mV (no limit) at slow_high, 3sigma of 30 samples; 2 values from -8.8538 to 10.454 |

## placement at fast_low

`signoff sim records/crossings.toml placement --corner fast_low --out build/records/crossings/placement-fast_low --samples 30 -j 2` exited with status 1.

| Figure | fast_low mismatch |
|---|---|
| compare_gain | 3.753..3.8899(sigma 0.0281) |
| lobe_min_mv | 11.761..15.537(sigma 1.02) |
| margin_mv | 0.90319..5.1074(sigma 1.07) |
| margin_negative_compare | 0..1(sigma 0.407) |
| margin_pixel | 6..9(sigma 1.11) |
| minushigh | 1.1458..1.2334(sigma 0.0128) |
| minuslow | 1.1158..1.2033(sigma 0.0129) |
| nonedge_max_mv | 2.4556..6.7372(sigma 1.13) |
| plushigh | 1.1237..1.2089(sigma 0.0123) |
| pluslow | 1.1538..1.238(sigma 0.0123) |
| rawhigh | 0.75027..0.85904(sigma 0.0412) |
| rawlow | 0.75024..0.85903(sigma 0.0412) |
| right | 1 |
| smoothhigh | 0.75248..0.85753(sigma 0.039) |
| smoothlow | 0.75247..0.85753(sigma 0.039) |
| trim_code | 27..38(sigma 2.82) |
| window_mv | 5.5209..11.719(sigma 1.52) |
| wrong_decisions | 0 |

| Row | Verdict |
|---|---|
| placement | met on the schematic: 1 (at least 0.9333) at fast_low, mean of 30 samples |
| placement_margin | missed on the schematic: 0.903185 mV (at least 1) at fast_low sample 14; 30 values from 0.90319 to 5.1074, 1 outside |

## placement at slow_high

`signoff sim records/crossings.toml placement --corner slow_high --out build/records/crossings/placement-slow_high --samples 30 -j 2` exited with status 1.

| Figure | slow_high mismatch |
|---|---|
| compare_gain | 4.4122..4.5625(sigma 0.0298) |
| lobe_min_mv | 9.151..12.705(sigma 0.977) |
| margin_mv | 0.36999..4.413(sigma 1.02) |
| margin_negative_compare | 0..1(sigma 0.346) |
| margin_pixel | 7..9(sigma 0.691) |
| minushigh | 1.4069..1.5004(sigma 0.014) |
| minuslow | 1.3699..1.4631(sigma 0.0141) |
| nonedge_max_mv | 2.2..5.903(sigma 1.04) |
| plushigh | 1.3752..1.4681(sigma 0.0136) |
| pluslow | 1.4129..1.5038(sigma 0.0136) |
| rawhigh | 1.2953..1.3876(sigma 0.033) |
| rawlow | 1.2953..1.3876(sigma 0.033) |
| right | 1 |
| smoothhigh | 1.2974..1.3861(sigma 0.0313) |
| smoothlow | 1.2975..1.3861(sigma 0.0313) |
| trim_code | 27..38(sigma 2.8) |
| window_mv | 3.675..9.882(sigma 1.49) |
| wrong_decisions | 0 |

| Row | Verdict |
|---|---|
| placement | met on the schematic: 1 (at least 0.9333) at slow_high, mean of 30 samples |
| placement_margin | missed on the schematic: 0.369994 mV (at least 1) at slow_high sample 10; 30 values from 0.36999 to 4.413, 4 outside |

## edge_light at fast_rc_high

`signoff sim records/crossings.toml edge_light --corner fast_rc_high -j 1 --out build/records/crossings/edge_light-fast_rc_high` exited with status 0.

| Figure | fast_rc_high |
|---|---|
| dark_100p_mv | -13.13 |
| dark_10p_mv | -12.53 |
| dark_1n_mv | -13.39 |
| decade_10n_mv | 83.36 |
| decade_10p_mv | 78.35 |
| flat_offset_mv | 0.0002927 |
| follower_headroom_v | 1.055 |
| gate_min_v | 0.2754 |
| peak_100p_mv | 15.88 |
| peak_100to1_mv | 27.47 |
| peak_10p_mv | 15.02 |
| peak_10to1_mv | 15.88 |
| peak_1n_mv | 16.26 |
| peak_3to1_mv | 7.585 |
| peak_spread_pct | 4.447 |
| tail_pct | 1.371 |
| vref_v | 0.8817 |
| vsrc_v | 0.179 |

| Row | Verdict |
|---|---|
| edge_spread | met on the schematic: 4.44655 % (at most 25) at fast_rc_high |
| edge_falloff | met on the schematic: 1.37048 % (at most 10) at fast_rc_high |
| gate_min | met on the schematic: 0.275364 V (at least 0.15) at fast_rc_high |
| flat_offset | met on the schematic: 0.000292726 mV (at most 0.3) at fast_rc_high |
| vsrc_headroom | met on the schematic: 0.178985 V (at least 0.1) at fast_rc_high |
| follower_headroom | met on the schematic: 1.055 V (at least 0.15) at fast_rc_high |

## edge_light at slow_rc_low

`signoff sim records/crossings.toml edge_light --corner slow_rc_low -j 1 --out build/records/crossings/edge_light-slow_rc_low` exited with status 0.

| Figure | slow_rc_low |
|---|---|
| dark_100p_mv | -11.21 |
| dark_10p_mv | -11.07 |
| dark_1n_mv | -11.42 |
| decade_10n_mv | 66.36 |
| decade_10p_mv | 65.27 |
| flat_offset_mv | 4.901e-05 |
| follower_headroom_v | 0.1799 |
| gate_min_v | 0.7013 |
| peak_100p_mv | 13.43 |
| peak_100to1_mv | 24.54 |
| peak_10p_mv | 13.23 |
| peak_10to1_mv | 13.43 |
| peak_1n_mv | 13.71 |
| peak_3to1_mv | 6.396 |
| peak_spread_pct | 1.915 |
| tail_pct | 1.744 |
| vref_v | 1.409 |
| vsrc_v | 0.1495 |

| Row | Verdict |
|---|---|
| edge_spread | met on the schematic: 1.91544 % (at most 25) at slow_rc_low |
| edge_falloff | met on the schematic: 1.74352 % (at most 10) at slow_rc_low |
| gate_min | met on the schematic: 0.701338 V (at least 0.15) at slow_rc_low |
| flat_offset | met on the schematic: 4.90154e-05 mV (at most 0.3) at slow_rc_low |
| vsrc_headroom | met on the schematic: 0.149514 V (at least 0.1) at slow_rc_low |
| follower_headroom | met on the schematic: 0.179861 V (at least 0.15) at slow_rc_low |

## edge_light at fast_low

`signoff sim records/crossings.toml edge_light --corner fast_low -j 1 --out build/records/crossings/edge_light-fast_low` exited with status 0.

| Figure | fast_low |
|---|---|
| dark_100p_mv | -13.46 |
| dark_10p_mv | -12.84 |
| dark_1n_mv | -13.74 |
| decade_10n_mv | 83.41 |
| decade_10p_mv | 78.35 |
| flat_offset_mv | 0.0003054 |
| follower_headroom_v | 0.6933 |
| gate_min_v | 0.3394 |
| peak_100p_mv | 16.34 |
| peak_100to1_mv | 28.48 |
| peak_10p_mv | 15.45 |
| peak_10to1_mv | 16.34 |
| peak_1n_mv | 16.75 |
| peak_3to1_mv | 7.792 |
| peak_spread_pct | 4.517 |
| tail_pct | 1.524 |
| vref_v | 0.8849 |
| vsrc_v | 0.1791 |

| Row | Verdict |
|---|---|
| edge_spread | met on the schematic: 4.5171 % (at most 25) at fast_low |
| edge_falloff | met on the schematic: 1.52352 % (at most 10) at fast_low |
| gate_min | met on the schematic: 0.339394 V (at least 0.15) at fast_low |
| flat_offset | met on the schematic: 0.000305412 mV (at most 0.3) at fast_low |
| vsrc_headroom | met on the schematic: 0.179115 V (at least 0.1) at fast_low |
| follower_headroom | met on the schematic: 0.693312 V (at least 0.15) at fast_low |

## edge_light at slow_high

`signoff sim records/crossings.toml edge_light --corner slow_high -j 1 --out build/records/crossings/edge_light-slow_high` exited with status 0.

| Figure | slow_high |
|---|---|
| dark_100p_mv | -10.85 |
| dark_10p_mv | -10.72 |
| dark_1n_mv | -11.05 |
| decade_10n_mv | 66.31 |
| decade_10p_mv | 65.27 |
| flat_offset_mv | 5.626e-06 |
| follower_headroom_v | 0.5417 |
| gate_min_v | 0.6258 |
| peak_100p_mv | 12.94 |
| peak_100to1_mv | 23.48 |
| peak_10p_mv | 12.76 |
| peak_10to1_mv | 12.94 |
| peak_1n_mv | 13.22 |
| peak_3to1_mv | 6.176 |
| peak_spread_pct | 1.914 |
| tail_pct | 1.517 |
| vref_v | 1.407 |
| vsrc_v | 0.1488 |

| Row | Verdict |
|---|---|
| edge_spread | met on the schematic: 1.91367 % (at most 25) at slow_high |
| edge_falloff | met on the schematic: 1.5172 % (at most 10) at slow_high |
| gate_min | met on the schematic: 0.625825 V (at least 0.15) at slow_high |
| flat_offset | met on the schematic: 5.62613e-06 mV (at most 0.3) at slow_high |
| vsrc_headroom | met on the schematic: 0.148775 V (at least 0.1) at slow_high |
| follower_headroom | met on the schematic: 0.541674 V (at least 0.15) at slow_high |

## readout_dc at fast_rc_high

`signoff sim records/crossings.toml readout_dc --corner fast_rc_high -j 1 --out build/records/crossings/readout_dc-fast_rc_high` exited with status 0.

| Figure | fast_rc_high |
|---|---|
| cm_v | 0.88 |
| gain | 4.354 |
| lsb_mv | 1.065 |
| offset_mid_mv | 0.4704 |
| out_cm_v | 1.379 |
| pair_vds_v | 0.944 |
| trim_range_mv | 33.56 |

| Row | Verdict |
|---|---|
| readout_gain | met on the schematic: 4.35454 (at least 3.7, at most 4.9) at fast_rc_high |

## readout_dc at slow_rc_low

`signoff sim records/crossings.toml readout_dc --corner slow_rc_low -j 1 --out build/records/crossings/readout_dc-slow_rc_low` exited with status 0.

| Figure | slow_rc_low |
|---|---|
| cm_v | 1.408 |
| gain | 4.015 |
| lsb_mv | 0.7005 |
| offset_mid_mv | 0.2979 |
| out_cm_v | 1.212 |
| pair_vds_v | 0.4051 |
| trim_range_mv | 22.06 |

| Row | Verdict |
|---|---|
| readout_gain | met on the schematic: 4.0153 (at least 3.7, at most 4.9) at slow_rc_low |

## readout_dc at fast_low

`signoff sim records/crossings.toml readout_dc --corner fast_low -j 1 --out build/records/crossings/readout_dc-fast_low` exited with status 0.

| Figure | fast_low |
|---|---|
| cm_v | 0.8833 |
| gain | 3.862 |
| lsb_mv | 0.8511 |
| offset_mid_mv | 0.37 |
| out_cm_v | 1.173 |
| pair_vds_v | 0.738 |
| trim_range_mv | 26.81 |

| Row | Verdict |
|---|---|
| readout_gain | met on the schematic: 3.86176 (at least 3.7, at most 4.9) at fast_low |

## receptor_loop at fast_rc_high

`signoff sim records/crossings.toml receptor_loop --corner fast_rc_high -j 1 --out build/records/crossings/receptor_loop-fast_rc_high --at iph=1e-11,1e-10,1e-9,1e-8` exited with status 0.

| Run | crossover_hz | crossover_receptor_hz | decade_10n_mv | decade_10p_mv | out_v | pd_dark_pa | pd_v | phase_margin_deg | phase_margin_receptor_deg | sm_v | step_mv | step_overshoot_pct | voltage_only_margin_receptor_deg | vsrc_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fast_rc_high iph=1e-11 | 898.8 | 898.8 | 83.28 | 78.27 | 0.4842 | 1.327 | 0.491 | 99.84 | 99.84 | 0.7138 | 7.117 | 2.206e-05 | 99.86 | 0.192 |
| fast_rc_high iph=1e-10 | 8208 | 8208 | 83.28 | 78.27 | 0.5624 | 1.327 | 0.4901 | 102.1 | 102.1 | 0.7916 | 7.889 | 9.642e-06 | 102.2 | 0.192 |
| fast_rc_high iph=1e-09 | 8.245e+04 | 8.245e+04 | 83.28 | 78.27 | 0.6445 | 1.327 | 0.4892 | 101.8 | 101.8 | 0.8732 | 8.018 | 4.093e-06 | 103.8 | 0.192 |
| fast_rc_high iph=1e-08 | 6.109e+05 | 6.109e+05 | 83.28 | 78.27 | 0.7278 | 1.327 | 0.4884 | 60.58 | 60.58 | 0.956 | 8.155 | 11.81 | 73.97 | 0.192 |

| Row | Verdict |
|---|---|
| receptor_stability | met on the schematic: 60.58 deg (at least 45) at fast_rc_high iph=1e-08; 4 values from 60.58 to 102.07 |

## receptor_loop at slow_rc_low

`signoff sim records/crossings.toml receptor_loop --corner slow_rc_low -j 1 --out build/records/crossings/receptor_loop-slow_rc_low --at iph=1e-11,1e-10,1e-9,1e-8` exited with status 0.

| Run | crossover_hz | crossover_receptor_hz | decade_10n_mv | decade_10p_mv | out_v | pd_dark_pa | pd_v | phase_margin_deg | phase_margin_receptor_deg | sm_v | step_mv | step_overshoot_pct | voltage_only_margin_receptor_deg | vsrc_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_rc_low iph=1e-11 | 1329 | 1329 | 66.33 | 65.23 | 0.7381 | 0.001277 | 0.5515 | 102.6 | 102.6 | 1.267 | 6.315 | 0.0001612 | 102.6 | 0.1566 |
| slow_rc_low iph=1e-10 | 1.35e+04 | 1.35e+04 | 66.33 | 65.23 | 0.8033 | 0.001277 | 0.5509 | 105.7 | 105.7 | 1.332 | 6.332 | 6.546e-05 | 106 | 0.1566 |
| slow_rc_low iph=1e-09 | 1.412e+05 | 1.412e+05 | 66.33 | 65.23 | 0.8688 | 0.001277 | 0.5503 | 102.3 | 102.3 | 1.397 | 6.378 | 3.008e-06 | 106.4 | 0.1566 |
| slow_rc_low iph=1e-08 | 6.851e+05 | 6.851e+05 | 66.33 | 65.23 | 0.9352 | 0.001277 | 0.5496 | 46.45 | 46.45 | 1.463 | 6.517 | 23.61 | 55.42 | 0.1566 |

| Row | Verdict |
|---|---|
| receptor_stability | met on the schematic: 46.45 deg (at least 45) at slow_rc_low iph=1e-08; 4 values from 46.45 to 105.72 |

## level_loop at fast_rc_high

`signoff sim records/crossings.toml level_loop --corner fast_rc_high -j 1 --out build/records/crossings/level_loop-fast_rc_high` exited with status 0.

| Figure | fast_rc_high |
|---|---|
| crossover_hz | 1.208e+05 |
| crossover_row10n_hz | 1.219e+05 |
| crossover_row10p_hz | 1.208e+05 |
| level_10n_v | 0.8817 |
| level_10p_v | 0.8817 |
| phase_margin_deg | 72.4 |
| phase_margin_row10n_deg | 76.7 |
| phase_margin_row10p_deg | 72.4 |
| sm8_10n_v | 0.925 |
| sm8_10p_v | 0.6831 |
| vref_v | 0.8817 |
| vsrc_10n_v | 0.179 |
| vsrc_10p_v | 0.179 |
| vsrc_v | 0.179 |

| Row | Verdict |
|---|---|
| level_stability | met on the schematic: 72.4 deg (at least 45) at fast_rc_high |

## level_loop at slow_rc_low

`signoff sim records/crossings.toml level_loop --corner slow_rc_low -j 1 --out build/records/crossings/level_loop-slow_rc_low` exited with status 0.

| Figure | slow_rc_low |
|---|---|
| crossover_hz | 1.613e+05 |
| crossover_row10n_hz | 1.657e+05 |
| crossover_row10p_hz | 1.613e+05 |
| level_10n_v | 1.409 |
| level_10p_v | 1.409 |
| phase_margin_deg | 66.6 |
| phase_margin_row10n_deg | 72.59 |
| phase_margin_row10p_deg | 66.6 |
| sm8_10n_v | 1.44 |
| sm8_10p_v | 1.245 |
| vref_v | 1.409 |
| vsrc_10n_v | 0.1495 |
| vsrc_10p_v | 0.1495 |
| vsrc_v | 0.1495 |

| Row | Verdict |
|---|---|
| level_stability | met on the schematic: 66.6 deg (at least 45) at slow_rc_low |

## trimdac_settle at fast_rc_high

`signoff sim records/crossings.toml trimdac_settle --corner fast_rc_high -j 1 --out build/records/crossings/trimdac_settle-fast_rc_high` exited with status 0.

| Figure | fast_rc_high |
|---|---|
| final_a | 1.471e-07 |
| settle_s | 1.869e-05 |
| settle_us | 18.69 |
| unit_na | 4.598 |

## trimdac_settle at slow_rc_low

`signoff sim records/crossings.toml trimdac_settle --corner slow_rc_low -j 1 --out build/records/crossings/trimdac_settle-slow_rc_low` exited with status 0.

| Figure | slow_rc_low |
|---|---|
| final_a | 1.329e-07 |
| settle_s | 2.605e-05 |
| settle_us | 26.05 |
| unit_na | 4.153 |

## startup at fast_rc_high

`signoff sim records/crossings.toml startup --corner fast_rc_high -j 1 --out build/records/crossings/startup-fast_rc_high` exited with status 0.

| Figure | fast_rc_high |
|---|---|
| final | -0.012529..0.015018 |
| final_drift_mv | 1e-06 |
| last | 0.0002127..0.00056025 |
| late | -0.012529..0.015018 |
| pd_parked_v | 0.1996 |
| pdpark | 0.1996 |
| settle_pixel | 8 |
| settle_us | 490.2 |
| vsrc_parked_v | 0.179 |
| vsrcpark | 0.179 |

| Row | Verdict |
|---|---|
| startup_settle | met on the schematic: 490.252 us (at most 7000) at fast_rc_high |

## startup at slow_rc_low

`signoff sim records/crossings.toml startup --corner slow_rc_low -j 1 --out build/records/crossings/startup-slow_rc_low` exited with status 0.

| Figure | slow_rc_low |
|---|---|
| final | -0.011069..0.013231 |
| final_drift_mv | 4e-05 |
| last | 0.00027455..0.00060141 |
| late | -0.011069..0.013231 |
| pd_parked_v | 0.1611 |
| pdpark | 0.1611 |
| settle_pixel | 4 |
| settle_us | 531.4 |
| vsrc_parked_v | 0.1495 |
| vsrcpark | 0.1495 |

| Row | Verdict |
|---|---|
| startup_settle | met on the schematic: 531.409 us (at most 7000) at slow_rc_low |
