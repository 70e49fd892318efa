# Runs at the crossings of the corner ranges

The signoff corners pair the slow process with the low supply and cold, and the fast process with the high supply and hot. These runs take the supply to the other end (fast_low: ff, 1.62 V, 70 C; slow_high: ss, 1.98 V, 0 C) and the resistors and capacitors to the other corner from the transistors (fast_rc_high: ff, 1.98 V, 70 C, res and cap high; slow_rc_low: ss, 1.62 V, 0 C, res and cap low), with the corners of records/crossings.toml. Rows are judged as in CI.

Written by `tools/record.py` from the runs below (schematic blocks, network from its extraction).

## channel at fast_low

`signoff sim records/crossings.toml channel --corner fast_low -j 1 --out build/records/crossings/channel-fast_low` exited with status 0.

| Figure | fast_low |
|---|---|
| cal_cycles | 53 |
| code_shift | 0 |
| early_valids | 0 |
| idd_ua | 12.59 |
| lobe_min_mv | 13.46 |
| nonedge_max_mv | 4.021 |
| right | 1 |
| scan_start_dim_us | 1478 |
| scan_start_us | 1478 |
| trim_code | 31 |
| trim_code_dim | 31 |
| vref_first_mv | 0.092 |
| vref_v | 0.8849 |
| vsrc_v | 0.1791 |
| window_mv | 9.441 |
| wrong_decisions | 0 |
| wrong_decisions_dim | 0 |

| Row | Verdict |
|---|---|
| cal_settle | met on the schematic: 53.0041 cycles (at most 100) at fast_low |
| edge_decisions_tt | met on the schematic: 0 pixels (at most 0) at fast_low |
| edge_decisions | met on the schematic: 0 pixels (at most 0) at fast_low |
| supply_current | met on the schematic: 12.5923 uA (at most 18) at fast_low |
| vref_first_compare | met on the schematic: 0.092 mV (at most 1) at fast_low |
| cal_code_dim | met on the schematic: 0 codes (at most 0) at fast_low |
| edge_decisions_dim | met on the schematic: 0 pixels (at most 0) at fast_low |
| early_valids | met on the schematic: 0 pulses (at most 0) at fast_low |

## channel at slow_high

`signoff sim records/crossings.toml channel --corner slow_high -j 1 --out build/records/crossings/channel-slow_high` exited with status 0.

| Figure | slow_high |
|---|---|
| cal_cycles | 53 |
| code_shift | 0 |
| early_valids | 0 |
| idd_ua | 12.31 |
| lobe_min_mv | 10.85 |
| nonedge_max_mv | 3.171 |
| right | 1 |
| scan_start_dim_us | 1478 |
| scan_start_us | 1478 |
| trim_code | 31 |
| trim_code_dim | 31 |
| vref_first_mv | 0.1 |
| vref_v | 1.407 |
| vsrc_v | 0.1488 |
| window_mv | 7.683 |
| wrong_decisions | 0 |
| wrong_decisions_dim | 0 |

| Row | Verdict |
|---|---|
| cal_settle | met on the schematic: 53.004 cycles (at most 100) at slow_high |
| edge_decisions_tt | met on the schematic: 0 pixels (at most 0) at slow_high |
| edge_decisions | met on the schematic: 0 pixels (at most 0) at slow_high |
| supply_current | met on the schematic: 12.3072 uA (at most 18) at slow_high |
| vref_first_compare | met on the schematic: 0.1 mV (at most 1) at slow_high |
| cal_code_dim | met on the schematic: 0 codes (at most 0) at slow_high |
| edge_decisions_dim | met on the schematic: 0 pixels (at most 0) at slow_high |
| early_valids | met on the schematic: 0 pulses (at most 0) at slow_high |

## reset_release at fast_low

`signoff sim records/crossings.toml reset_release --corner fast_low -j 1 --out build/records/crossings/reset_release-fast_low` exited with status 0.

| Figure | fast_low |
|---|---|
| bias_first_mv | 0.07782 |
| bias_settle_us | 20.87 |
| cal_cycles | 55 |
| dbit | -5.4458e-12..1.62 |
| doneerror | 9.2752e-10..4.9091e-05 |
| first_compare_us | 42.98 |
| lineerror | 8.5556e-12..7.7818e-05 |
| run_us | 18 |
| tband | 1.0477e-05..3.0867e-05 |
| tcal | 1.3e-05 |
| tdone | 6.4e-05 |
| tmove | 5.4e-05 |
| trim_code | 31 |
| trun | 2.8e-05 |
| vref_first_mv | 0.09119 |
| vreffirst | 0.8848 |

| Row | Verdict |
|---|---|
| reset_vref_first | met on the schematic: 0.0911942 mV (at most 1) at fast_low |
| bias_settle | met on the schematic: 20.8668 us (at most 42) at fast_low |

## reset_release at slow_high

`signoff sim records/crossings.toml reset_release --corner slow_high -j 1 --out build/records/crossings/reset_release-slow_high` exited with status 0.

| Figure | slow_high |
|---|---|
| bias_first_mv | 0.2155 |
| bias_settle_us | 20.62 |
| cal_cycles | 55 |
| dbit | 1.4788e-11..1.98 |
| doneerror | 2.4568e-10..0.0001282 |
| first_compare_us | 42.98 |
| lineerror | 1.5714e-11..0.00021555 |
| run_us | 18 |
| tband | 1.0211e-05..3.0624e-05 |
| tcal | 1.3e-05 |
| tdone | 6.4e-05 |
| tmove | 5.4e-05 |
| trim_code | 31 |
| trun | 2.8e-05 |
| vref_first_mv | 0.09724 |
| vreffirst | 1.407 |

| Row | Verdict |
|---|---|
| reset_vref_first | met on the schematic: 0.0972449 mV (at most 1) at slow_high |
| bias_settle | met on the schematic: 20.6238 us (at most 42) at slow_high |

## cal_offset at fast_low

`signoff sim records/crossings.toml cal_offset --corner fast_low --out build/records/crossings/cal_offset-fast_low --samples 30 -j 2` exited with status 0.

| Figure | fast_low mismatch |
|---|---|
| above_after_v | -0.0005..0.00025(sigma 0.000258) |
| above_before_v | -0.003..0.009(sigma 0.00304) |
| below_after_v | -0.00075..3.3881e-18(sigma 0.000258) |
| below_before_v | -0.006..0.006(sigma 0.00304) |
| bit0_v | 1.9421e-05..1.62(sigma 0.822) |
| bit1_v | 1.9063e-05..1.62(sigma 0.824) |
| bit2_v | 1.8491e-05..1.62(sigma 0.824) |
| bit3_v | 2.0087e-05..1.62(sigma 0.816) |
| bit4_v | 2.1671e-05..1.62(sigma 0.816) |
| bit5_v | 1.9126e-05..1.62(sigma 0.816) |
| cal_cycles | 16 |
| code | 24..38(sigma 3.51) |
| done_s | 3.4003e-05..3.4003e-05(sigma 2.81e-11) |
| offset_after_mv | -0.625..0.125(sigma 0.258) |
| offset_before_mv | -4.5..7.5(sigma 3.04) |
| release_s | 1.82e-05 |
| trip_after_s | 4.7072e-05..5.0072e-05(sigma 1.03e-06) |
| trip_before_s | 8.0718e-06..1.2072e-05(sigma 1.01e-06) |
| vref_v | 0.87086..0.89611(sigma 0.00705) |

| Row | Verdict |
|---|---|
| trim_offset | met on the schematic: -0.9083472 mV (at least -6, at most 6) at fast_low, 3sigma of 30 samples; 2 values from -0.90835 to 0.64168 |
| trim_offset_stretch | met on the schematic: -0.9083472 mV (at least -2, at most 2) at fast_low, 3sigma of 30 samples; 2 values from -0.90835 to 0.64168 |
| offset_before_trim | measured on the schematic: -8.433493 mV (no limit) at fast_low, 3sigma of 30 samples; 2 values from -8.4335 to 9.8335 |

## cal_offset at slow_high

`signoff sim records/crossings.toml cal_offset --corner slow_high --out build/records/crossings/cal_offset-slow_high --samples 30 -j 2` exited with status 0.

| Figure | slow_high mismatch |
|---|---|
| above_after_v | -0.0005..0.00025(sigma 0.000267) |
| above_before_v | -0.003..0.009(sigma 0.00322) |
| below_after_v | -0.00075..3.3881e-18(sigma 0.000267) |
| below_before_v | -0.006..0.006(sigma 0.00322) |
| bit0_v | -3.665e-07..1.98(sigma 0.987) |
| bit1_v | -4.8618e-07..1.98(sigma 0.987) |
| bit2_v | -8.0435e-07..1.98(sigma 1.01) |
| bit3_v | -1.2698e-06..1.98(sigma 1) |
| bit4_v | -1.2166e-06..1.98(sigma 1.01) |
| bit5_v | -7.7034e-07..1.98(sigma 1.01) |
| cal_cycles | 16 |
| code | 23..38(sigma 3.57) |
| done_s | 3.4003e-05..3.4003e-05(sigma 2.36e-11) |
| offset_after_mv | -0.625..0.125(sigma 0.267) |
| offset_before_mv | -4.5..7.5(sigma 3.22) |
| release_s | 1.82e-05 |
| trip_after_s | 4.7071e-05..5.0072e-05(sigma 1.07e-06) |
| trip_before_s | 8.0716e-06..1.2071e-05(sigma 1.07e-06) |
| vref_v | 1.3927..1.4181(sigma 0.00719) |

| Row | Verdict |
|---|---|
| trim_offset | met on the schematic: -0.9163164 mV (at least -6, at most 6) at slow_high, 3sigma of 30 samples; 2 values from -0.91632 to 0.68298 |
| trim_offset_stretch | met on the schematic: -0.9163164 mV (at least -2, at most 2) at slow_high, 3sigma of 30 samples; 2 values from -0.91632 to 0.68298 |
| offset_before_trim | measured on the schematic: -8.853836 mV (no limit) at slow_high, 3sigma of 30 samples; 2 values from -8.8538 to 10.454 |

## placement at fast_low

`signoff sim records/crossings.toml placement --corner fast_low --out build/records/crossings/placement-fast_low --samples 30 -j 2` exited with status 0.

| Figure | fast_low mismatch |
|---|---|
| compare_gain | 3.7586..3.8775(sigma 0.0269) |
| lobe_min_mv | 11.448..15.061(sigma 0.831) |
| margin_mv | 1.7072..4.8863(sigma 0.923) |
| margin_negative_compare | 0..1(sigma 0.45) |
| margin_pixel | 2..15(sigma 2.06) |
| minushigh | 1.1513..1.2353(sigma 0.0127) |
| minuslow | 1.1223..1.2067(sigma 0.0127) |
| nonedge_max_mv | 2.7843..6.0893(sigma 0.843) |
| plushigh | 1.1294..1.2119(sigma 0.012) |
| pluslow | 1.1586..1.2408(sigma 0.012) |
| rawhigh | 0.74616..0.85744(sigma 0.0412) |
| rawlow | 0.74614..0.85745(sigma 0.0412) |
| right | 1 |
| smoothhigh | 0.74636..0.85785(sigma 0.0391) |
| smoothlow | 0.74637..0.85787(sigma 0.0391) |
| trim_code | 27..40(sigma 3.66) |
| window_mv | 6.8683..11.075(sigma 1.25) |
| wrong_decisions | 0 |

| Row | Verdict |
|---|---|
| placement | met on the schematic: 1 (at least 0.9333) at fast_low, mean of 30 samples |
| placement_margin | met on the schematic: 1.70719 mV (at least 1) at fast_low sample 11; 30 values from 1.7072 to 4.8863 |

## placement at slow_high

`signoff sim records/crossings.toml placement --corner slow_high --out build/records/crossings/placement-slow_high --samples 30 -j 2` exited with status 1.

| Figure | slow_high mismatch |
|---|---|
| compare_gain | 4.422..4.5521(sigma 0.0291) |
| lobe_min_mv | 8.997..12.219(sigma 0.821) |
| margin_mv | 0.59771..3.851(sigma 0.79) |
| margin_negative_compare | 0..1(sigma 0.346) |
| margin_pixel | 7..9(sigma 0.551) |
| minushigh | 1.4127..1.5048(sigma 0.0137) |
| minuslow | 1.377..1.4698(sigma 0.0137) |
| nonedge_max_mv | 2.437..5.331(sigma 0.78) |
| plushigh | 1.3824..1.4736(sigma 0.0134) |
| pluslow | 1.4182..1.509(sigma 0.0134) |
| rawhigh | 1.2786..1.3863(sigma 0.0344) |
| rawlow | 1.2802..1.3863(sigma 0.0343) |
| right | 1 |
| smoothhigh | 1.2774..1.3868(sigma 0.0328) |
| smoothlow | 1.2791..1.3868(sigma 0.0327) |
| trim_code | 26..40(sigma 3.84) |
| window_mv | 5.182..9.19(sigma 1.18) |
| wrong_decisions | 0 |

| Row | Verdict |
|---|---|
| placement | met on the schematic: 1 (at least 0.9333) at slow_high, mean of 30 samples |
| placement_margin | missed on the schematic: 0.597714 mV (at least 1) at slow_high sample 6; 30 values from 0.59771 to 3.851, 2 outside |

## edge_light at fast_rc_high

`signoff sim records/crossings.toml edge_light --corner fast_rc_high -j 1 --out build/records/crossings/edge_light-fast_rc_high` exited with status 0.

| Figure | fast_rc_high |
|---|---|
| dark_100p_mv | -13.13 |
| dark_10p_mv | -12.53 |
| dark_1n_mv | -13.4 |
| decade_10n_mv | 83.36 |
| decade_10p_mv | 78.35 |
| flat_offset_mv | 0.0002928 |
| follower_headroom_v | 1.055 |
| gate_min_v | 0.2754 |
| peak_100p_mv | 15.88 |
| peak_100to1_mv | 27.48 |
| peak_10p_mv | 15.02 |
| peak_10to1_mv | 15.88 |
| peak_1n_mv | 16.26 |
| peak_3to1_mv | 7.586 |
| peak_spread_pct | 4.447 |
| tail_pct | 1.371 |
| vref_v | 0.8817 |
| vsrc_v | 0.179 |

| Row | Verdict |
|---|---|
| edge_spread | met on the schematic: 4.44707 % (at most 25) at fast_rc_high |
| edge_falloff | met on the schematic: 1.37078 % (at most 10) at fast_rc_high |
| gate_min | met on the schematic: 0.275355 V (at least 0.15) at fast_rc_high |
| flat_offset | met on the schematic: 0.000292761 mV (at most 0.3) at fast_rc_high |
| vsrc_headroom | met on the schematic: 0.178985 V (at least 0.1) at fast_rc_high |
| follower_headroom | met on the schematic: 1.05501 V (at least 0.15) at fast_rc_high |

## edge_light at slow_rc_low

`signoff sim records/crossings.toml edge_light --corner slow_rc_low -j 1 --out build/records/crossings/edge_light-slow_rc_low` exited with status 0.

| Figure | slow_rc_low |
|---|---|
| dark_100p_mv | -11.21 |
| dark_10p_mv | -11.07 |
| dark_1n_mv | -11.42 |
| decade_10n_mv | 66.36 |
| decade_10p_mv | 65.27 |
| flat_offset_mv | 5.676e-05 |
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
| flat_offset | met on the schematic: 5.67588e-05 mV (at most 0.3) at slow_rc_low |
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
| flat_offset_mv | 0.0003055 |
| follower_headroom_v | 0.6933 |
| gate_min_v | 0.3394 |
| peak_100p_mv | 16.34 |
| peak_100to1_mv | 28.49 |
| peak_10p_mv | 15.45 |
| peak_10to1_mv | 16.34 |
| peak_1n_mv | 16.75 |
| peak_3to1_mv | 7.793 |
| peak_spread_pct | 4.517 |
| tail_pct | 1.524 |
| vref_v | 0.8849 |
| vsrc_v | 0.1791 |

| Row | Verdict |
|---|---|
| edge_spread | met on the schematic: 4.51719 % (at most 25) at fast_low |
| edge_falloff | met on the schematic: 1.52386 % (at most 10) at fast_low |
| gate_min | met on the schematic: 0.339384 V (at least 0.15) at fast_low |
| flat_offset | met on the schematic: 0.000305494 mV (at most 0.3) at fast_low |
| vsrc_headroom | met on the schematic: 0.179115 V (at least 0.1) at fast_low |
| follower_headroom | met on the schematic: 0.693324 V (at least 0.15) at fast_low |

## edge_light at slow_high

`signoff sim records/crossings.toml edge_light --corner slow_high -j 1 --out build/records/crossings/edge_light-slow_high` exited with status 1.

| Figure | slow_high |
|---|---|
| dark_100p_mv | -6.443 |
| dark_10p_mv | -7.071 |
| dark_1n_mv | -10.36 |
| decade_10n_mv | 66.18 |
| decade_10p_mv | 41.72 |
| flat_offset_mv | 0.1813 |
| follower_headroom_v | 0.5294 |
| gate_min_v | 0.671 |
| peak_100p_mv | 7.537 |
| peak_100to1_mv | 17.14 |
| peak_10p_mv | 7.788 |
| peak_10to1_mv | 7.537 |
| peak_1n_mv | 12.41 |
| peak_3to1_mv | 2.026 |
| peak_spread_pct | 34.27 |
| tail_pct | 3.276 |
| vref_v | 1.407 |
| vsrc_v | 0.1488 |

| Row | Verdict |
|---|---|
| edge_spread | missed on the schematic: 34.267 % (at most 25) at slow_high |
| edge_falloff | met on the schematic: 3.27599 % (at most 10) at slow_high |
| gate_min | met on the schematic: 0.671029 V (at least 0.15) at slow_high |
| flat_offset | met on the schematic: 0.181308 mV (at most 0.3) at slow_high |
| vsrc_headroom | met on the schematic: 0.148764 V (at least 0.1) at slow_high |
| follower_headroom | met on the schematic: 0.529405 V (at least 0.15) at slow_high |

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
| fast_rc_high iph=1e-11 | 646.6 | 646.6 | 83.28 | 78.27 | 0.4842 | 1.327 | 0.491 | 97.33 | 97.33 | 0.7138 | 7.117 | 8.514e-06 | 97.35 | 0.192 |
| fast_rc_high iph=1e-10 | 5855 | 5855 | 83.28 | 78.27 | 0.5624 | 1.327 | 0.4901 | 98.82 | 98.82 | 0.7916 | 7.889 | 2.416e-06 | 98.92 | 0.192 |
| fast_rc_high iph=1e-09 | 5.771e+04 | 5.771e+04 | 83.28 | 78.27 | 0.6445 | 1.327 | 0.4892 | 98.09 | 98.09 | 0.8732 | 8.018 | 1.862e-06 | 99.18 | 0.192 |
| fast_rc_high iph=1e-08 | 4.586e+05 | 4.586e+05 | 83.28 | 78.27 | 0.7278 | 1.327 | 0.4884 | 67.21 | 67.21 | 0.956 | 8.155 | 6.892 | 75.32 | 0.192 |

| Row | Verdict |
|---|---|
| receptor_stability | met on the schematic: 67.21 deg (at least 45) at fast_rc_high iph=1e-08; 4 values from 67.21 to 98.82 |

## receptor_loop at slow_rc_low

`signoff sim records/crossings.toml receptor_loop --corner slow_rc_low -j 1 --out build/records/crossings/receptor_loop-slow_rc_low --at iph=1e-11,1e-10,1e-9,1e-8` exited with status 0.

| Run | crossover_hz | crossover_receptor_hz | decade_10n_mv | decade_10p_mv | out_v | pd_dark_pa | pd_v | phase_margin_deg | phase_margin_receptor_deg | sm_v | step_mv | step_overshoot_pct | voltage_only_margin_receptor_deg | vsrc_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_rc_low iph=1e-11 | 950.3 | 950.3 | 66.33 | 65.23 | 0.7381 | 0.001277 | 0.5515 | 99.25 | 99.25 | 1.267 | 6.315 | 0 | 99.26 | 0.1566 |
| slow_rc_low iph=1e-10 | 9567 | 9567 | 66.33 | 65.23 | 0.8033 | 0.001277 | 0.5509 | 101.4 | 101.4 | 1.332 | 6.332 | 3.485e-05 | 101.5 | 0.1566 |
| slow_rc_low iph=1e-09 | 9.61e+04 | 9.61e+04 | 66.33 | 65.23 | 0.8688 | 0.001277 | 0.5503 | 98.83 | 98.83 | 1.397 | 6.378 | 2.078e-06 | 100.8 | 0.1566 |
| slow_rc_low iph=1e-08 | 5.67e+05 | 5.67e+05 | 66.33 | 65.23 | 0.9352 | 0.001277 | 0.5496 | 53.24 | 53.24 | 1.463 | 6.517 | 17.75 | 60.14 | 0.1566 |

| Row | Verdict |
|---|---|
| receptor_stability | met on the schematic: 53.24 deg (at least 45) at slow_rc_low iph=1e-08; 4 values from 53.24 to 101.38 |

## level_loop at fast_rc_high

`signoff sim records/crossings.toml level_loop --corner fast_rc_high -j 1 --out build/records/crossings/level_loop-fast_rc_high` exited with status 0.

| Figure | fast_rc_high |
|---|---|
| crossover_hz | 1.195e+05 |
| crossover_row10n_hz | 1.222e+05 |
| crossover_row10p_hz | 1.195e+05 |
| level_10n_v | 0.8817 |
| level_10p_v | 0.8817 |
| phase_margin_deg | 72.1 |
| phase_margin_row10n_deg | 75.62 |
| phase_margin_row10p_deg | 72.1 |
| sm8_10n_v | 0.925 |
| sm8_10p_v | 0.6831 |
| vref_v | 0.8817 |
| vsrc_10n_v | 0.179 |
| vsrc_10p_v | 0.179 |
| vsrc_v | 0.179 |

| Row | Verdict |
|---|---|
| level_stability | met on the schematic: 72.1 deg (at least 45) at fast_rc_high |

## level_loop at slow_rc_low

`signoff sim records/crossings.toml level_loop --corner slow_rc_low -j 1 --out build/records/crossings/level_loop-slow_rc_low` exited with status 0.

| Figure | slow_rc_low |
|---|---|
| crossover_hz | 1.587e+05 |
| crossover_row10n_hz | 1.658e+05 |
| crossover_row10p_hz | 1.587e+05 |
| level_10n_v | 1.409 |
| level_10p_v | 1.409 |
| phase_margin_deg | 66.92 |
| phase_margin_row10n_deg | 71.27 |
| phase_margin_row10p_deg | 66.92 |
| sm8_10n_v | 1.44 |
| sm8_10p_v | 1.245 |
| vref_v | 1.409 |
| vsrc_10n_v | 0.1495 |
| vsrc_10p_v | 0.1495 |
| vsrc_v | 0.1495 |

| Row | Verdict |
|---|---|
| level_stability | met on the schematic: 66.92 deg (at least 45) at slow_rc_low |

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
| final | -0.012525..0.015014 |
| final_drift_mv | 0.0041 |
| last | 6.7825e-05..0.00074477 |
| late | -0.012523..0.015009 |
| pd_parked_v | 0.1893 |
| pdpark | 0.1893 |
| settle_pixel | 8 |
| settle_us | 680.8 |
| vsrc_parked_v | 0.179 |
| vsrcpark | 0.179 |

| Row | Verdict |
|---|---|
| startup_settle | met on the schematic: 680.769 us (at most 1400) at fast_rc_high |

## startup at slow_rc_low

`signoff sim records/crossings.toml startup --corner slow_rc_low -j 1 --out build/records/crossings/startup-slow_rc_low` exited with status 0.

| Figure | slow_rc_low |
|---|---|
| final | -0.01107..0.013232 |
| final_drift_mv | 0.00092 |
| last | 6.857e-05..0.00072666 |
| late | -0.011071..0.013233 |
| pd_parked_v | 0.1463 |
| pdpark | 0.1463 |
| settle_pixel | 8 |
| settle_us | 662.7 |
| vsrc_parked_v | 0.1495 |
| vsrcpark | 0.1495 |

| Row | Verdict |
|---|---|
| startup_settle | met on the schematic: 662.659 us (at most 1400) at slow_rc_low |
