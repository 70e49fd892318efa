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
| idd_ua | 12.58 |
| lobe_min_mv | 13.46 |
| nonedge_max_mv | 4.024 |
| right | 1 |
| scan_start_dim_us | 7094 |
| scan_start_us | 7094 |
| trim_code | 31 |
| trim_code_dim | 31 |
| vref_first_mv | 0.112 |
| vref_v | 0.7986 |
| vsrc_v | 0.1791 |
| window_mv | 9.437 |
| wrong_decisions | 0 |
| wrong_decisions_dim | 0 |

| Row | Verdict |
|---|---|
| cal_settle | met on the schematic: 69.004 cycles (at most 100) at fast_low |
| edge_decisions_tt | met on the schematic: 0 pixels (at most 0) at fast_low |
| edge_decisions | met on the schematic: 0 pixels (at most 0) at fast_low |
| supply_current | met on the schematic: 12.5794 uA (at most 18) at fast_low |
| vref_first_compare | met on the schematic: 0.112 mV (at most 1) at fast_low |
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
| lobe_min_mv | 10.85 |
| nonedge_max_mv | 3.173 |
| right | 1 |
| scan_start_dim_us | 7094 |
| scan_start_us | 7094 |
| trim_code | 31 |
| trim_code_dim | 31 |
| vref_first_mv | 0.32 |
| vref_v | 1.337 |
| vsrc_v | 0.1488 |
| window_mv | 7.68 |
| wrong_decisions | 0 |
| wrong_decisions_dim | 0 |

| Row | Verdict |
|---|---|
| cal_settle | met on the schematic: 69.004 cycles (at most 100) at slow_high |
| edge_decisions_tt | met on the schematic: 0 pixels (at most 0) at slow_high |
| edge_decisions | met on the schematic: 0 pixels (at most 0) at slow_high |
| supply_current | met on the schematic: 12.2957 uA (at most 18) at slow_high |
| vref_first_compare | met on the schematic: 0.32 mV (at most 1) at slow_high |
| cal_code_dim | met on the schematic: 0 codes (at most 0) at slow_high |
| edge_decisions_dim | met on the schematic: 0 pixels (at most 0) at slow_high |
| early_valids | met on the schematic: 0 pulses (at most 0) at slow_high |

## cal_offset at fast_low

`signoff sim records/crossings.toml cal_offset --corner fast_low --out build/records/crossings/cal_offset-fast_low --samples 30 -j 2` exited with status 0.

| Figure | fast_low mismatch |
|---|---|
| above_after_v | -0.0005..0.00025(sigma 0.000273) |
| above_before_v | -0.003..0.009(sigma 0.00291) |
| below_after_v | -0.00075..3.3881e-18(sigma 0.000273) |
| below_before_v | -0.006..0.006(sigma 0.00291) |
| bit0_v | 1.9377e-05..1.62(sigma 0.824) |
| bit1_v | 1.8832e-05..1.62(sigma 0.824) |
| bit2_v | 1.7766e-05..1.62(sigma 0.824) |
| bit3_v | 2.0328e-05..1.62(sigma 0.816) |
| bit4_v | 2.0892e-05..1.62(sigma 0.816) |
| bit5_v | 1.7369e-05..1.62(sigma 0.816) |
| cal_cycles | 70 |
| code | 24..38(sigma 3.48) |
| done_s | 8.9003e-05..8.9003e-05(sigma 1.98e-11) |
| offset_after_mv | -0.625..0.125(sigma 0.273) |
| offset_before_mv | -4.5..7.5(sigma 2.91) |
| release_s | 1.92e-05 |
| trip_after_s | 0.00010207..0.00010507(sigma 1.09e-06) |
| trip_before_s | 9.0715e-06..1.3071e-05(sigma 9.71e-07) |
| vref_v | 0.78311..0.81223(sigma 0.00784) |

| Row | Verdict |
|---|---|
| trim_offset | met on the schematic: -0.9704026 mV (at least -6, at most 6) at fast_low, 3sigma of 30 samples; 2 values from -0.9704 to 0.6704 |
| trim_offset_stretch | met on the schematic: -0.9704026 mV (at least -2, at most 2) at fast_low, 3sigma of 30 samples; 2 values from -0.9704 to 0.6704 |
| offset_before_trim | measured on the schematic: -7.942879 mV (no limit) at fast_low, 3sigma of 30 samples; 2 values from -7.9429 to 9.5429 |

## cal_offset at slow_high

`signoff sim records/crossings.toml cal_offset --corner slow_high --out build/records/crossings/cal_offset-slow_high --samples 30 -j 2` exited with status 0.

| Figure | slow_high mismatch |
|---|---|
| above_after_v | -0.0005..0.00025(sigma 0.000282) |
| above_before_v | -0.003..0.009(sigma 0.00322) |
| below_after_v | -0.00075..3.3881e-18(sigma 0.000282) |
| below_before_v | -0.006..0.006(sigma 0.00322) |
| bit0_v | -4.5771e-07..1.98(sigma 0.998) |
| bit1_v | -6.7152e-07..1.98(sigma 0.97) |
| bit2_v | -4.6501e-07..1.98(sigma 1.01) |
| bit3_v | -8.7341e-07..1.98(sigma 1) |
| bit4_v | -8.4039e-07..1.98(sigma 1.01) |
| bit5_v | -1.9573e-06..1.98(sigma 1.01) |
| cal_cycles | 70 |
| code | 23..38(sigma 3.55) |
| done_s | 8.9003e-05..8.9003e-05(sigma 1.51e-11) |
| offset_after_mv | -0.625..0.125(sigma 0.282) |
| offset_before_mv | -4.5..7.5(sigma 3.22) |
| release_s | 1.92e-05 |
| trip_after_s | 0.00010207..0.00010507(sigma 1.13e-06) |
| trip_before_s | 9.0712e-06..1.3071e-05(sigma 1.07e-06) |
| vref_v | 1.3213..1.3514(sigma 0.00809) |

| Row | Verdict |
|---|---|
| trim_offset | met on the schematic: -0.9801071 mV (at least -6, at most 6) at slow_high, 3sigma of 30 samples; 2 values from -0.98011 to 0.71344 |
| trim_offset_stretch | met on the schematic: -0.9801071 mV (at least -2, at most 2) at slow_high, 3sigma of 30 samples; 2 values from -0.98011 to 0.71344 |
| offset_before_trim | measured on the schematic: -8.853836 mV (no limit) at slow_high, 3sigma of 30 samples; 2 values from -8.8538 to 10.454 |

## placement at fast_low

`signoff sim records/crossings.toml placement --corner fast_low --out build/records/crossings/placement-fast_low --samples 30 -j 2` exited with status 1.

| Figure | fast_low mismatch |
|---|---|
| compare_gain | 3.7532..3.8902(sigma 0.0281) |
| lobe_min_mv | 11.723..15.565(sigma 1.04) |
| margin_mv | 0.61187..5.3227(sigma 1.16) |
| margin_negative_compare | 0..1(sigma 0.407) |
| margin_pixel | 6..9(sigma 1.11) |
| minushigh | 1.146..1.2336(sigma 0.0129) |
| minuslow | 1.1159..1.2035(sigma 0.0129) |
| nonedge_max_mv | 2.575..7.0465(sigma 1.24) |
| plushigh | 1.1247..1.2092(sigma 0.0123) |
| pluslow | 1.1546..1.2384(sigma 0.0122) |
| rawhigh | 0.75026..0.85992(sigma 0.0412) |
| rawlow | 0.75023..0.85991(sigma 0.0412) |
| right | 1 |
| smoothhigh | 0.75217..0.85837(sigma 0.039) |
| smoothlow | 0.75218..0.85838(sigma 0.039) |
| trim_code | 27..38(sigma 2.76) |
| window_mv | 5.4994..11.83(sigma 1.61) |
| wrong_decisions | 0 |

| Row | Verdict |
|---|---|
| placement | met on the schematic: 1 (at least 0.9333) at fast_low, mean of 30 samples |
| placement_margin | missed on the schematic: 0.611866 mV (at least 1) at fast_low sample 26; 30 values from 0.61187 to 5.3227, 2 outside |

## placement at slow_high

`signoff sim records/crossings.toml placement --corner slow_high --out build/records/crossings/placement-slow_high --samples 30 -j 2` exited with status 1.

| Figure | slow_high mismatch |
|---|---|
| compare_gain | 4.4123..4.5626(sigma 0.0298) |
| lobe_min_mv | 9.222..12.736(sigma 1.01) |
| margin_mv | 0.2776..4.3336(sigma 1.04) |
| margin_negative_compare | 0..1(sigma 0.43) |
| margin_pixel | 7..9(sigma 0.817) |
| minushigh | 1.4072..1.5006(sigma 0.014) |
| minuslow | 1.3701..1.4633(sigma 0.0141) |
| nonedge_max_mv | 2.151..6.169(sigma 1.14) |
| plushigh | 1.3747..1.4685(sigma 0.0136) |
| pluslow | 1.4132..1.5042(sigma 0.0136) |
| rawhigh | 1.2953..1.3885(sigma 0.033) |
| rawlow | 1.2953..1.3885(sigma 0.033) |
| right | 1 |
| smoothhigh | 1.2973..1.3871(sigma 0.0313) |
| smoothlow | 1.2973..1.3871(sigma 0.0313) |
| trim_code | 27..38(sigma 2.8) |
| window_mv | 3.656..9.906(sigma 1.58) |
| wrong_decisions | 0 |

| Row | Verdict |
|---|---|
| placement | met on the schematic: 1 (at least 0.9333) at slow_high, mean of 30 samples |
| placement_margin | missed on the schematic: 0.277599 mV (at least 1) at slow_high sample 10; 30 values from 0.2776 to 4.3336, 4 outside |

## edge_light at fast_rc_high

`signoff sim records/crossings.toml edge_light --corner fast_rc_high -j 1 --out build/records/crossings/edge_light-fast_rc_high` exited with status 0.

| Figure | fast_rc_high |
|---|---|
| dark_100p_mv | -13.13 |
| dark_10p_mv | -12.53 |
| dark_1n_mv | -13.39 |
| decade_10n_mv | 83.34 |
| decade_10p_mv | 78.33 |
| flat_offset_mv | 0.0002928 |
| follower_headroom_v | 1.055 |
| gate_min_v | 0.2756 |
| peak_100p_mv | 15.87 |
| peak_100to1_mv | 27.47 |
| peak_10p_mv | 15.02 |
| peak_10to1_mv | 15.87 |
| peak_1n_mv | 16.25 |
| peak_3to1_mv | 7.584 |
| peak_spread_pct | 4.446 |
| tail_pct | 1.371 |
| vref_v | 0.7955 |
| vsrc_v | 0.179 |

| Row | Verdict |
|---|---|
| edge_spread | met on the schematic: 4.44601 % (at most 25) at fast_rc_high |
| edge_falloff | met on the schematic: 1.37054 % (at most 10) at fast_rc_high |
| gate_min | met on the schematic: 0.27555 V (at least 0.15) at fast_rc_high |
| flat_offset | met on the schematic: 0.000292814 mV (at most 0.3) at fast_rc_high |
| vsrc_headroom | met on the schematic: 0.179011 V (at least 0.1) at fast_rc_high |
| follower_headroom | met on the schematic: 1.05489 V (at least 0.15) at fast_rc_high |

## edge_light at slow_rc_low

`signoff sim records/crossings.toml edge_light --corner slow_rc_low -j 1 --out build/records/crossings/edge_light-slow_rc_low` exited with status 0.

| Figure | slow_rc_low |
|---|---|
| dark_100p_mv | -11.21 |
| dark_10p_mv | -11.07 |
| dark_1n_mv | -11.42 |
| decade_10n_mv | 66.35 |
| decade_10p_mv | 65.25 |
| flat_offset_mv | 2.407e-05 |
| follower_headroom_v | 0.1799 |
| gate_min_v | 0.7013 |
| peak_100p_mv | 13.42 |
| peak_100to1_mv | 24.53 |
| peak_10p_mv | 13.23 |
| peak_10to1_mv | 13.42 |
| peak_1n_mv | 13.71 |
| peak_3to1_mv | 6.394 |
| peak_spread_pct | 1.914 |
| tail_pct | 1.744 |
| vref_v | 1.341 |
| vsrc_v | 0.1495 |

| Row | Verdict |
|---|---|
| edge_spread | met on the schematic: 1.91412 % (at most 25) at slow_rc_low |
| edge_falloff | met on the schematic: 1.74346 % (at most 10) at slow_rc_low |
| gate_min | met on the schematic: 0.701301 V (at least 0.15) at slow_rc_low |
| flat_offset | met on the schematic: 2.40656e-05 mV (at most 0.3) at slow_rc_low |
| vsrc_headroom | met on the schematic: 0.149513 V (at least 0.1) at slow_rc_low |
| follower_headroom | met on the schematic: 0.179935 V (at least 0.15) at slow_rc_low |

## edge_light at fast_low

`signoff sim records/crossings.toml edge_light --corner fast_low -j 1 --out build/records/crossings/edge_light-fast_low` exited with status 0.

| Figure | fast_low |
|---|---|
| dark_100p_mv | -13.46 |
| dark_10p_mv | -12.84 |
| dark_1n_mv | -13.74 |
| decade_10n_mv | 83.39 |
| decade_10p_mv | 78.34 |
| flat_offset_mv | 0.0003054 |
| follower_headroom_v | 0.6933 |
| gate_min_v | 0.3395 |
| peak_100p_mv | 16.34 |
| peak_100to1_mv | 28.48 |
| peak_10p_mv | 15.44 |
| peak_10to1_mv | 16.34 |
| peak_1n_mv | 16.74 |
| peak_3to1_mv | 7.791 |
| peak_spread_pct | 4.516 |
| tail_pct | 1.524 |
| vref_v | 0.7986 |
| vsrc_v | 0.1791 |

| Row | Verdict |
|---|---|
| edge_spread | met on the schematic: 4.51622 % (at most 25) at fast_low |
| edge_falloff | met on the schematic: 1.52352 % (at most 10) at fast_low |
| gate_min | met on the schematic: 0.339472 V (at least 0.15) at fast_low |
| flat_offset | met on the schematic: 0.000305424 mV (at most 0.3) at fast_low |
| vsrc_headroom | met on the schematic: 0.179125 V (at least 0.1) at fast_low |
| follower_headroom | met on the schematic: 0.693302 V (at least 0.15) at fast_low |

## edge_light at slow_high

`signoff sim records/crossings.toml edge_light --corner slow_high -j 1 --out build/records/crossings/edge_light-slow_high` exited with status 0.

| Figure | slow_high |
|---|---|
| dark_100p_mv | -10.85 |
| dark_10p_mv | -10.72 |
| dark_1n_mv | -11.05 |
| decade_10n_mv | 66.3 |
| decade_10p_mv | 65.25 |
| flat_offset_mv | 2.402e-05 |
| follower_headroom_v | 0.5416 |
| gate_min_v | 0.6259 |
| peak_100p_mv | 12.94 |
| peak_100to1_mv | 23.48 |
| peak_10p_mv | 12.76 |
| peak_10to1_mv | 12.94 |
| peak_1n_mv | 13.22 |
| peak_3to1_mv | 6.175 |
| peak_spread_pct | 1.913 |
| tail_pct | 1.517 |
| vref_v | 1.337 |
| vsrc_v | 0.1488 |

| Row | Verdict |
|---|---|
| edge_spread | met on the schematic: 1.91321 % (at most 25) at slow_high |
| edge_falloff | met on the schematic: 1.51721 % (at most 10) at slow_high |
| gate_min | met on the schematic: 0.625898 V (at least 0.15) at slow_high |
| flat_offset | met on the schematic: 2.40216e-05 mV (at most 0.3) at slow_high |
| vsrc_headroom | met on the schematic: 0.148792 V (at least 0.1) at slow_high |
| follower_headroom | met on the schematic: 0.541647 V (at least 0.15) at slow_high |

## readout_dc at fast_rc_high

`signoff sim records/crossings.toml readout_dc --corner fast_rc_high -j 1 --out build/records/crossings/readout_dc-fast_rc_high` exited with status 0.

| Figure | fast_rc_high |
|---|---|
| cm_v | 0.7939 |
| gain | 4.333 |
| lsb_mv | 1.072 |
| offset_mid_mv | 0.473 |
| out_cm_v | 1.381 |
| pair_vds_v | 1.02 |
| trim_range_mv | 33.77 |

| Row | Verdict |
|---|---|
| readout_gain | met on the schematic: 4.33266 (at least 3.7, at most 4.9) at fast_rc_high |

## readout_dc at slow_rc_low

`signoff sim records/crossings.toml readout_dc --corner slow_rc_low -j 1 --out build/records/crossings/readout_dc-slow_rc_low` exited with status 0.

| Figure | slow_rc_low |
|---|---|
| cm_v | 1.34 |
| gain | 4.007 |
| lsb_mv | 0.7032 |
| offset_mid_mv | 0.299 |
| out_cm_v | 1.214 |
| pair_vds_v | 0.466 |
| trim_range_mv | 22.15 |

| Row | Verdict |
|---|---|
| readout_gain | met on the schematic: 4.00739 (at least 3.7, at most 4.9) at slow_rc_low |

## readout_dc at fast_low

`signoff sim records/crossings.toml readout_dc --corner fast_low -j 1 --out build/records/crossings/readout_dc-fast_low` exited with status 0.

| Figure | fast_low |
|---|---|
| cm_v | 0.797 |
| gain | 3.841 |
| lsb_mv | 0.8568 |
| offset_mid_mv | 0.3725 |
| out_cm_v | 1.175 |
| pair_vds_v | 0.8139 |
| trim_range_mv | 26.99 |

| Row | Verdict |
|---|---|
| readout_gain | met on the schematic: 3.84047 (at least 3.7, at most 4.9) at fast_low |

## receptor_loop at fast_rc_high

`signoff sim records/crossings.toml receptor_loop --corner fast_rc_high -j 1 --out build/records/crossings/receptor_loop-fast_rc_high --at iph=1e-11,1e-10,1e-9,1e-8` exited with status 0.

| Run | crossover_hz | crossover_receptor_hz | decade_10n_mv | decade_10p_mv | out_v | pd_dark_pa | pd_v | phase_margin_deg | phase_margin_receptor_deg | sm_v | step_mv | step_overshoot_pct | voltage_only_margin_receptor_deg | vsrc_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fast_rc_high iph=1e-11 | 897.8 | 897.8 | 83.26 | 78.25 | 0.4843 | 1.327 | 0.4912 | 99.84 | 99.84 | 0.7139 | 7.115 | 1.881e-05 | 99.86 | 0.192 |
| fast_rc_high iph=1e-10 | 8199 | 8199 | 83.26 | 78.25 | 0.5626 | 1.327 | 0.4903 | 102.1 | 102.1 | 0.7917 | 7.887 | 1.29e-05 | 102.2 | 0.192 |
| fast_rc_high iph=1e-09 | 8.235e+04 | 8.235e+04 | 83.26 | 78.25 | 0.6447 | 1.327 | 0.4894 | 101.8 | 101.8 | 0.8733 | 8.016 | 2.32e-06 | 103.8 | 0.192 |
| fast_rc_high iph=1e-08 | 6.101e+05 | 6.101e+05 | 83.26 | 78.25 | 0.7279 | 1.327 | 0.4884 | 60.61 | 60.61 | 0.9561 | 8.154 | 11.8 | 73.96 | 0.192 |

| Row | Verdict |
|---|---|
| receptor_stability | met on the schematic: 60.61 deg (at least 45) at fast_rc_high iph=1e-08; 4 values from 60.61 to 102.06 |

## receptor_loop at slow_rc_low

`signoff sim records/crossings.toml receptor_loop --corner slow_rc_low -j 1 --out build/records/crossings/receptor_loop-slow_rc_low --at iph=1e-11,1e-10,1e-9,1e-8` exited with status 0.

| Run | crossover_hz | crossover_receptor_hz | decade_10n_mv | decade_10p_mv | out_v | pd_dark_pa | pd_v | phase_margin_deg | phase_margin_receptor_deg | sm_v | step_mv | step_overshoot_pct | voltage_only_margin_receptor_deg | vsrc_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_rc_low iph=1e-11 | 1326 | 1326 | 66.31 | 65.22 | 0.738 | 0.001277 | 0.5515 | 102.6 | 102.6 | 1.267 | 6.314 | 0.000267 | 102.6 | 0.1566 |
| slow_rc_low iph=1e-10 | 1.348e+04 | 1.348e+04 | 66.31 | 65.22 | 0.8033 | 0.001277 | 0.5509 | 105.7 | 105.7 | 1.332 | 6.331 | 4.386e-05 | 106 | 0.1566 |
| slow_rc_low iph=1e-09 | 1.409e+05 | 1.409e+05 | 66.31 | 65.22 | 0.8688 | 0.001277 | 0.5502 | 102.3 | 102.3 | 1.397 | 6.376 | 6.523e-06 | 106.4 | 0.1566 |
| slow_rc_low iph=1e-08 | 6.837e+05 | 6.837e+05 | 66.31 | 65.22 | 0.9351 | 0.001277 | 0.5495 | 46.43 | 46.43 | 1.463 | 6.515 | 23.64 | 55.38 | 0.1566 |

| Row | Verdict |
|---|---|
| receptor_stability | met on the schematic: 46.43 deg (at least 45) at slow_rc_low iph=1e-08; 4 values from 46.43 to 105.71 |

## level_loop at fast_rc_high

`signoff sim records/crossings.toml level_loop --corner fast_rc_high -j 1 --out build/records/crossings/level_loop-fast_rc_high` exited with status 0.

| Figure | fast_rc_high |
|---|---|
| crossover_hz | 1.206e+05 |
| crossover_row10n_hz | 1.218e+05 |
| crossover_row10p_hz | 1.206e+05 |
| level_10n_v | 0.7955 |
| level_10p_v | 0.7955 |
| phase_margin_deg | 72.34 |
| phase_margin_row10n_deg | 76.59 |
| phase_margin_row10p_deg | 72.34 |
| sm8_10n_v | 0.9251 |
| sm8_10p_v | 0.6832 |
| vref_v | 0.7955 |
| vsrc_10n_v | 0.179 |
| vsrc_10p_v | 0.179 |
| vsrc_v | 0.179 |

| Row | Verdict |
|---|---|
| level_stability | met on the schematic: 72.34 deg (at least 45) at fast_rc_high |

## level_loop at slow_rc_low

`signoff sim records/crossings.toml level_loop --corner slow_rc_low -j 1 --out build/records/crossings/level_loop-slow_rc_low` exited with status 0.

| Figure | slow_rc_low |
|---|---|
| crossover_hz | 1.608e+05 |
| crossover_row10n_hz | 1.652e+05 |
| crossover_row10p_hz | 1.608e+05 |
| level_10n_v | 1.341 |
| level_10p_v | 1.341 |
| phase_margin_deg | 66.68 |
| phase_margin_row10n_deg | 72.65 |
| phase_margin_row10p_deg | 66.68 |
| sm8_10n_v | 1.44 |
| sm8_10p_v | 1.245 |
| vref_v | 1.341 |
| vsrc_10n_v | 0.1495 |
| vsrc_10p_v | 0.1495 |
| vsrc_v | 0.1495 |

| Row | Verdict |
|---|---|
| level_stability | met on the schematic: 66.68 deg (at least 45) at slow_rc_low |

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
| final_a | 1.33e-07 |
| settle_s | 2.605e-05 |
| settle_us | 26.05 |
| unit_na | 4.155 |

## startup at fast_rc_high

`signoff sim records/crossings.toml startup --corner fast_rc_high -j 1 --out build/records/crossings/startup-fast_rc_high` exited with status 0.

| Figure | fast_rc_high |
|---|---|
| final | -0.012527..0.015016 |
| final_drift_mv | 2.01e-06 |
| last | 0.00021278..0.00056107 |
| late | -0.012527..0.015016 |
| pd_parked_v | 0.1995 |
| pdpark | 0.1995 |
| settle_pixel | 8 |
| settle_us | 491.1 |
| vsrc_parked_v | 0.179 |
| vsrcpark | 0.179 |

| Row | Verdict |
|---|---|
| startup_settle | met on the schematic: 491.074 us (at most 7000) at fast_rc_high |

## startup at slow_rc_low

`signoff sim records/crossings.toml startup --corner slow_rc_low -j 1 --out build/records/crossings/startup-slow_rc_low` exited with status 0.

| Figure | slow_rc_low |
|---|---|
| final | -0.011067..0.013229 |
| final_drift_mv | 3e-05 |
| last | 0.00027445..0.00062521 |
| late | -0.011067..0.013229 |
| pd_parked_v | 0.1584 |
| pdpark | 0.1584 |
| settle_pixel | 4 |
| settle_us | 555.2 |
| vsrc_parked_v | 0.1495 |
| vsrcpark | 0.1495 |

| Row | Verdict |
|---|---|
| startup_settle | met on the schematic: 555.213 us (at most 7000) at slow_rc_low |
