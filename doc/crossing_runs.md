# Runs at the crossings of the corner ranges

The signoff corners pair the slow process with the low supply and cold, and the fast process with the high supply and hot. These runs take the supply to the other end (fast_low: ff, 1.62 V, 70 C; slow_high: ss, 1.98 V, 0 C) and the resistors and capacitors to the other corner from the transistors (fast_rc_high: ff, 1.98 V, 70 C, res and cap high; slow_rc_low: ss, 1.62 V, 0 C, res and cap low), with the corners of records/crossings.toml. Rows are judged as in CI.

Written by `tools/record.py` from the runs below (schematic blocks, network from its extraction).

## channel at fast_low

`signoff sim records/crossings.toml channel --corner fast_low -j 1 --out build/records/crossings/channel-fast_low` exited with status 0.

| Figure | fast_low |
|---|---|
| abit | 7.6076e-09..1.62 |
| base | 1.0008..1.1575 |
| cal_cycles | 53 |
| code_shift | 0 |
| dbit | 3.5716e-15..1.62 |
| early_valids | 0 |
| idd | -1.236e-05 |
| idd_ua | 12.36 |
| lobe_min_mv | 13.81 |
| neg | 0..1.62 |
| nonedge_max_mv | 4.346 |
| pos | 0..1.62 |
| resp | 1.0008..1.1575 |
| right | 1 |
| scan_start_dim_us | 7078 |
| scan_start_us | 7078 |
| tdone | 6.8004e-05..0.007322 |
| tfirst | 0.007078..0.014332 |
| trim_code | 31 |
| trim_code_dim | 31 |
| tvalid | 0.007078..0.014482 |
| validarea | 0 |
| vref_v | 1.13 |
| vrefv | 1.13 |
| vsrc_v | 0.4096 |
| vsrcv | 0.4096 |
| window_mv | 9.468 |
| wrong_decisions | 0 |
| wrong_decisions_dim | 0 |

| Row | Verdict |
|---|---|
| cal_settle | met on the schematic: 53.004 cycles (at most 100) at fast_low |
| edge_decisions_tt | met on the schematic: 0 pixels (at most 0) at fast_low |
| edge_decisions | met on the schematic: 0 pixels (at most 0) at fast_low |
| supply_current | met on the schematic: 12.3583 uA (at most 18) at fast_low |
| cal_code_dim | met on the schematic: 0 codes (at most 0) at fast_low |
| edge_decisions_dim | met on the schematic: 0 pixels (at most 0) at fast_low |
| early_valids | met on the schematic: 0 pulses (at most 0) at fast_low |

## channel at slow_high

`signoff sim records/crossings.toml channel --corner slow_high -j 1 --out build/records/crossings/channel-slow_high` exited with status 0.

| Figure | slow_high |
|---|---|
| abit | 7.8884e-09..1.98 |
| base | 1.252..1.3815 |
| cal_cycles | 53 |
| code_shift | 0 |
| dbit | -1.075e-07..1.98 |
| early_valids | 0 |
| idd | -1.215e-05 |
| idd_ua | 12.15 |
| lobe_min_mv | 10.86 |
| neg | 0..1.98 |
| nonedge_max_mv | 3.181 |
| pos | 0..1.98 |
| resp | 1.252..1.3815 |
| right | 1 |
| scan_start_dim_us | 7078 |
| scan_start_us | 7078 |
| tdone | 6.8004e-05..0.007322 |
| tfirst | 0.007078..0.014332 |
| trim_code | 31 |
| trim_code_dim | 31 |
| tvalid | 0.007078..0.014482 |
| validarea | 0 |
| vref_v | 1.36 |
| vrefv | 1.36 |
| vsrc_v | 0.1553 |
| vsrcv | 0.1553 |
| window_mv | 7.681 |
| wrong_decisions | 0 |
| wrong_decisions_dim | 0 |

| Row | Verdict |
|---|---|
| cal_settle | met on the schematic: 53.004 cycles (at most 100) at slow_high |
| edge_decisions_tt | met on the schematic: 0 pixels (at most 0) at slow_high |
| edge_decisions | met on the schematic: 0 pixels (at most 0) at slow_high |
| supply_current | met on the schematic: 12.1469 uA (at most 18) at slow_high |
| cal_code_dim | met on the schematic: 0 codes (at most 0) at slow_high |
| edge_decisions_dim | met on the schematic: 0 pixels (at most 0) at slow_high |
| early_valids | met on the schematic: 0 pulses (at most 0) at slow_high |

## cal_offset at fast_low

`signoff sim records/crossings.toml cal_offset --corner fast_low --out build/records/crossings/cal_offset-fast_low --samples 30 -j 2` exited with status 0.

| Figure | fast_low mismatch |
|---|---|
| above_after_v | -0.0005..0.00025(sigma 0.000252) |
| above_before_v | -0.003..0.009(sigma 0.00364) |
| below_after_v | -0.00075..6.7763e-18(sigma 0.000252) |
| below_before_v | -0.006..0.006(sigma 0.00364) |
| bit0_v | 1.766e-05..1.62(sigma 0.824) |
| bit1_v | 1.946e-05..1.62(sigma 0.807) |
| bit2_v | 2.1138e-05..1.62(sigma 0.777) |
| bit3_v | 1.8907e-05..1.62(sigma 0.794) |
| bit4_v | 1.7571e-05..1.62(sigma 0.777) |
| bit5_v | 1.6761e-05..1.62(sigma 0.777) |
| cal_cycles | 54 |
| code | 23..37(sigma 4.06) |
| done_s | 7.3003e-05..7.3003e-05(sigma 1.35e-11) |
| offset_after_mv | -0.625..0.125(sigma 0.252) |
| offset_before_mv | -4.5..7.5(sigma 3.64) |
| release_s | 1.92e-05 |
| trip_after_s | 8.6072e-05..8.9072e-05(sigma 1.01e-06) |
| trip_before_s | 9.0713e-06..1.3071e-05(sigma 1.21e-06) |
| vref_v | 1.0395..1.2182(sigma 0.0381) |

| Row | Verdict |
|---|---|
| trim_offset | met on the schematic: -0.9976771 mV (at least -6, at most 6) at fast_low, 3sigma of 30 samples; 2 values from -0.99768 to 0.51434 |
| trim_offset_stretch | met on the schematic: -0.9976771 mV (at least -2, at most 2) at fast_low, 3sigma of 30 samples; 2 values from -0.99768 to 0.51434 |
| offset_before_trim | measured on the schematic: -9.720875 mV (no limit) at fast_low, 3sigma of 30 samples; 2 values from -9.7209 to 12.121 |

## cal_offset at slow_high

`signoff sim records/crossings.toml cal_offset --corner slow_high --out build/records/crossings/cal_offset-slow_high --samples 30 -j 2` exited with status 0.

| Figure | slow_high mismatch |
|---|---|
| above_after_v | -0.0005..0.00025(sigma 0.000283) |
| above_before_v | -0.003..0.009(sigma 0.0039) |
| below_after_v | -0.00075..6.7763e-18(sigma 0.000283) |
| below_before_v | -0.006..0.006(sigma 0.0039) |
| bit0_v | -5.8815e-07..1.98(sigma 1) |
| bit1_v | -5.5072e-07..1.98(sigma 0.998) |
| bit2_v | -5.1434e-07..1.98(sigma 0.949) |
| bit3_v | -5.0947e-07..1.98(sigma 0.97) |
| bit4_v | -6.4102e-07..1.98(sigma 0.949) |
| bit5_v | -2.0666e-06..1.98(sigma 0.949) |
| cal_cycles | 54 |
| code | 23..37(sigma 3.88) |
| done_s | 7.3003e-05..7.3003e-05(sigma 1.59e-11) |
| offset_after_mv | -0.625..0.125(sigma 0.283) |
| offset_before_mv | -4.5..7.5(sigma 3.9) |
| release_s | 1.92e-05 |
| trip_after_s | 8.6071e-05..8.9072e-05(sigma 1.13e-06) |
| trip_before_s | 9.0712e-06..1.3071e-05(sigma 1.3e-06) |
| vref_v | 1.2352..1.484(sigma 0.053) |

| Row | Verdict |
|---|---|
| trim_offset | met on the schematic: -1.074442 mV (at least -6, at most 6) at slow_high, 3sigma of 30 samples; 2 values from -1.0744 to 0.62444 |
| trim_offset_stretch | met on the schematic: -1.074442 mV (at least -2, at most 2) at slow_high, 3sigma of 30 samples; 2 values from -1.0744 to 0.62444 |
| offset_before_trim | measured on the schematic: -10.29483 mV (no limit) at slow_high, 3sigma of 30 samples; 2 values from -10.295 to 13.095 |

## placement at fast_low

`signoff sim records/crossings.toml placement --corner fast_low --out build/records/crossings/placement-fast_low --samples 30 -j 2` exited with status 1.

| Figure | fast_low mismatch |
|---|---|
| compare_gain | 3.8446..3.9568(sigma 0.0285) |
| lobe_min_mv | 10.01..15.58(sigma 1.24) |
| margin_mv | -0.42309..4.5027(sigma 1.24) |
| margin_negative_compare | 0..1(sigma 0.43) |
| margin_pixel | 6..9(sigma 1.29) |
| minushigh | 1.129..1.2217(sigma 0.0133) |
| minuslow | 1.1026..1.1971(sigma 0.0136) |
| nonedge_max_mv | 2.884..6.808(sigma 1.06) |
| plushigh | 1.1105..1.2031(sigma 0.0132) |
| pluslow | 1.135..1.2282(sigma 0.013) |
| rawhigh | 1.004..1.2427(sigma 0.0553) |
| rawlow | 1.004..1.2428(sigma 0.0554) |
| right | 0..1(sigma 0.379) |
| smoothhigh | 1.0048..1.2425(sigma 0.0537) |
| smoothlow | 1.0048..1.2426(sigma 0.0537) |
| trim_code | 25..38(sigma 3.33) |
| window_mv | 5.58..10.8(sigma 1.32) |
| wrong_decisions | 0..1(sigma 0.379) |

| Row | Verdict |
|---|---|
| placement | missed on the schematic: 0.8333333 (at least 0.9333) at fast_low, mean of 30 samples |
| placement_margin | missed on the schematic: -0.423089 mV (at least 1) at fast_low sample 16; 30 values from -0.42309 to 4.5027, 7 outside |

## placement at slow_high

`signoff sim records/crossings.toml placement --corner slow_high --out build/records/crossings/placement-slow_high --samples 30 -j 2` exited with status 1.

| Figure | slow_high mismatch |
|---|---|
| compare_gain | 4.4444..4.5578(sigma 0.0308) |
| lobe_min_mv | 7.019..12.676(sigma 1.17) |
| margin_mv | -0.202..3.8711(sigma 1.11) |
| margin_negative_compare | 0..1(sigma 0.498) |
| margin_pixel | 0..9(sigma 1.76) |
| minushigh | 1.3908..1.4916(sigma 0.0141) |
| minuslow | 1.3604..1.4615(sigma 0.0148) |
| nonedge_max_mv | 1.957..5.565(sigma 0.963) |
| plushigh | 1.368..1.4672(sigma 0.0143) |
| pluslow | 1.398..1.4978(sigma 0.0139) |
| rawhigh | 1.2139..1.5021(sigma 0.0621) |
| rawlow | 1.2139..1.5021(sigma 0.0622) |
| right | 0..1(sigma 0.183) |
| smoothhigh | 1.2147..1.5019(sigma 0.0612) |
| smoothlow | 1.2147..1.5019(sigma 0.0612) |
| trim_code | 25..37(sigma 3.07) |
| window_mv | 3.449..8.655(sigma 1.26) |
| wrong_decisions | 0..1(sigma 0.183) |

| Row | Verdict |
|---|---|
| placement | met on the schematic: 0.9666667 (at least 0.9333) at slow_high, mean of 30 samples |
| placement_margin | missed on the schematic: -0.202001 mV (at least 1) at slow_high sample 10; 30 values from -0.202 to 3.8711, 5 outside |

## edge_light at fast_rc_high

`signoff sim records/crossings.toml edge_light --corner fast_rc_high -j 1 --out build/records/crossings/edge_light-fast_rc_high` exited with status 0.

| Figure | fast_rc_high |
|---|---|
| dark_100p_mv | -13.89 |
| dark_10p_mv | -13.25 |
| dark_1n_mv | -14.18 |
| decade_10n_mv | 80.9 |
| decade_10p_mv | 76.02 |
| flat_offset_mv | 0.001453 |
| gate_min_v | 1.098 |
| peak_100p_mv | 16.89 |
| peak_100to1_mv | 30.34 |
| peak_10p_mv | 15.96 |
| peak_10to1_mv | 16.89 |
| peak_1n_mv | 17.3 |
| peak_3to1_mv | 7.995 |
| peak_spread_pct | 4.533 |
| tail_pct | 1.89 |
| vref_v | 1.508 |
| vsrc_v | 0.6973 |

| Row | Verdict |
|---|---|
| edge_spread | met on the schematic: 4.53327 % (at most 25) at fast_rc_high |
| edge_falloff | met on the schematic: 1.89043 % (at most 10) at fast_rc_high |
| gate_min | met on the schematic: 1.0982 V (at least 0.15) at fast_rc_high |
| flat_offset | met on the schematic: 0.00145336 mV (at most 0.3) at fast_rc_high |
| vsrc_headroom | met on the schematic: 0.697312 V (at least 0.1) at fast_rc_high |

## edge_light at slow_rc_low

`signoff sim records/crossings.toml edge_light --corner slow_rc_low -j 1 --out build/records/crossings/edge_light-slow_rc_low` exited with status 1.

| Figure | slow_rc_low |
|---|---|
| dark_100p_mv | -10.98 |
| dark_10p_mv | -10.84 |
| dark_1n_mv | -11.2 |
| decade_10n_mv | 67.14 |
| decade_10p_mv | 66.05 |
| flat_offset_mv | 2.92e-05 |
| gate_min_v | 0.4499 |
| peak_100p_mv | 13.13 |
| peak_100to1_mv | 23.72 |
| peak_10p_mv | 12.93 |
| peak_10to1_mv | 13.13 |
| peak_1n_mv | 13.42 |
| peak_3to1_mv | 6.272 |
| peak_spread_pct | 1.996 |
| tail_pct | 1.546 |
| vref_v | 1.018 |
| vsrc_v | 0.000288 |

| Row | Verdict |
|---|---|
| edge_spread | met on the schematic: 1.99646 % (at most 25) at slow_rc_low |
| edge_falloff | met on the schematic: 1.54561 % (at most 10) at slow_rc_low |
| gate_min | met on the schematic: 0.449864 V (at least 0.15) at slow_rc_low |
| flat_offset | met on the schematic: 2.91974e-05 mV (at most 0.3) at slow_rc_low |
| vsrc_headroom | missed on the schematic: 0.000288016 V (at least 0.1) at slow_rc_low |

## readout_dc at fast_rc_high

`signoff sim records/crossings.toml readout_dc --corner fast_rc_high -j 1 --out build/records/crossings/readout_dc-fast_rc_high` exited with status 0.

| Figure | fast_rc_high |
|---|---|
| gain | 4.429 |
| lsb_mv | 1.061 |
| offset_mid_mv | 0.4698 |
| out_cm_v | 1.367 |
| pair_vds_v | 0.6127 |
| trim_range_mv | 33.41 |

| Row | Verdict |
|---|---|
| readout_gain | met on the schematic: 4.42921 (at least 3.7, at most 4.9) at fast_rc_high |

## readout_dc at slow_rc_low

`signoff sim records/crossings.toml readout_dc --corner slow_rc_low -j 1 --out build/records/crossings/readout_dc-slow_rc_low` exited with status 0.

| Figure | slow_rc_low |
|---|---|
| gain | 3.994 |
| lsb_mv | 0.7196 |
| offset_mid_mv | 0.306 |
| out_cm_v | 1.215 |
| pair_vds_v | 0.5448 |
| trim_range_mv | 22.67 |

| Row | Verdict |
|---|---|
| readout_gain | met on the schematic: 3.99407 (at least 3.7, at most 4.9) at slow_rc_low |

## receptor_loop at fast_rc_high

`signoff sim records/crossings.toml receptor_loop --corner fast_rc_high -j 1 --out build/records/crossings/receptor_loop-fast_rc_high --at iph=1e-11,1e-10,1e-9,1e-8` exited with status 0.

| Run | crossover_hz | crossover_receptor_hz | decade_10n_mv | decade_10p_mv | out_v | pd_dark_pa | pd_v | phase_margin_deg | phase_margin_receptor_deg | sm_v | step_mv | step_overshoot_pct | voltage_only_margin_receptor_deg | vsrc_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fast_rc_high iph=1e-11 | 938.1 | 938.1 | 81.64 | 76.74 | 0.9097 | 1.328 | 0.8539 | 100 | 100 | 1.137 | 6.979 | 3.827e-05 | 100 | 0.5021 |
| fast_rc_high iph=1e-10 | 8492 | 8492 | 81.64 | 76.74 | 0.9865 | 1.328 | 0.8531 | 102.2 | 102.2 | 1.213 | 7.733 | 2.469e-05 | 102.4 | 0.5021 |
| fast_rc_high iph=1e-09 | 8.509e+04 | 8.509e+04 | 81.64 | 76.74 | 1.067 | 1.328 | 0.8522 | 102.2 | 102.2 | 1.293 | 7.859 | 3.649e-06 | 104.1 | 0.5021 |
| fast_rc_high iph=1e-08 | 6.357e+05 | 6.357e+05 | 81.64 | 76.74 | 1.149 | 1.328 | 0.8514 | 62.04 | 62.04 | 1.374 | 7.996 | 10.7 | 74.57 | 0.5021 |

| Row | Verdict |
|---|---|
| receptor_stability | met on the schematic: 62.04 deg (at least 45) at fast_rc_high iph=1e-08; 4 values from 62.04 to 102.24 |

## receptor_loop at slow_rc_low

`signoff sim records/crossings.toml receptor_loop --corner slow_rc_low -j 1 --out build/records/crossings/receptor_loop-slow_rc_low --at iph=1e-11,1e-10,1e-9,1e-8` exited with status 0.

| Run | crossover_hz | crossover_receptor_hz | decade_10n_mv | decade_10p_mv | out_v | pd_dark_pa | pd_v | phase_margin_deg | phase_margin_receptor_deg | sm_v | step_mv | step_overshoot_pct | voltage_only_margin_receptor_deg | vsrc_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_rc_low iph=1e-11 | 1313 | 1313 | 66.73 | 65.64 | 0.6209 | 0.001082 | 0.4522 | 102.5 | 102.5 | 1.151 | 6.354 | 5.502e-05 | 102.6 | 0.07286 |
| slow_rc_low iph=1e-10 | 1.334e+04 | 1.334e+04 | 66.73 | 65.64 | 0.6865 | 0.001055 | 0.4515 | 105.6 | 105.6 | 1.216 | 6.371 | 1.644e-05 | 106 | 0.07286 |
| slow_rc_low iph=1e-09 | 1.384e+05 | 1.384e+05 | 66.73 | 65.64 | 0.7524 | 0.001082 | 0.4508 | 103.2 | 103.2 | 1.282 | 6.417 | 2.43e-06 | 107.2 | 0.07286 |
| slow_rc_low iph=1e-08 | 7.728e+05 | 7.728e+05 | 66.73 | 65.64 | 0.8191 | 0.001055 | 0.4502 | 49.51 | 49.51 | 1.348 | 6.555 | 20.79 | 62.74 | 0.07286 |

| Row | Verdict |
|---|---|
| receptor_stability | met on the schematic: 49.51 deg (at least 45) at slow_rc_low iph=1e-08; 4 values from 49.51 to 105.63 |

## level_loop at fast_rc_high

`signoff sim records/crossings.toml level_loop --corner fast_rc_high -j 1 --out build/records/crossings/level_loop-fast_rc_high` exited with status 0.

| Figure | fast_rc_high |
|---|---|
| crossover_hz | 3.215e+04 |
| crossover_row10n_hz | 3.213e+04 |
| crossover_row10p_hz | 3.215e+04 |
| level_10n_v | 1.508 |
| level_10p_v | 1.508 |
| phase_margin_deg | 94.01 |
| phase_margin_row10n_deg | 94.47 |
| phase_margin_row10p_deg | 94.01 |
| sm8_10n_v | 1.615 |
| sm8_10p_v | 1.381 |
| vref_v | 1.508 |
| vsrc_10n_v | 0.6973 |
| vsrc_10p_v | 0.6973 |
| vsrc_v | 0.6973 |

| Row | Verdict |
|---|---|
| level_stability | met on the schematic: 94.01 deg (at least 45) at fast_rc_high |

## level_loop at slow_rc_low

`signoff sim records/crossings.toml level_loop --corner slow_rc_low -j 1 --out build/records/crossings/level_loop-slow_rc_low` exited with status 1.

Its printout could not be read: unreadable figure 'the post of bench level_loop exited with 1: loopgain: /work/main/build/records/crossings/level_loop-slow_rc_low/spec/level_loop/slow_rc_low/loopgain_row10n.txt: the loop gain is below one at the lowest frequency, so there is no crossover; see build/records/crossings/level_loop-slow_rc_low/spec/level_loop/slow_rc_low/post.log' in: level_loop slow_rc_low: the post of bench level_loop exited with 1: loopgain: /work/main/build/records/crossings/level_loop-slow_rc_low/spec/level_loop/slow_rc_low/loopgain_row10n.txt: the loop gain is below one at the lowest frequency, so there is no crossover; see build/records/crossings/level_loop-slow_rc_low/spec/level_loop/slow_rc_low/post.log

It printed no figures. The end of its printout:

```
level_loop slow_rc_low: the post of bench level_loop exited with 1: loopgain: /work/main/build/records/crossings/level_loop-slow_rc_low/spec/level_loop/slow_rc_low/loopgain_row10n.txt: the loop gain is below one at the lowest frequency, so there is no crossover; see build/records/crossings/level_loop-slow_rc_low/spec/level_loop/slow_rc_low/post.log
row level_stability, not measured: 1 of 1 runs gave no value: at slow_rc_low, the post of bench level_loop exited with 1: loopgain: /work/main/build/records/crossings/level_loop-slow_rc_low/spec/level_loop/slow_rc_low/loopgain_row10n.txt: the loop gain is below one at the lowest frequency, so there is no crossover; see build/records/crossings/level_loop-slow_rc_low/spec/level_loop/slow_rc_low/post.log
Not a sign-off. Schematic of bias, receptor; runs in build/records/crossings/level_loop-slow_rc_low/spec
```

## trimdac_settle at fast_rc_high

`signoff sim records/crossings.toml trimdac_settle --corner fast_rc_high -j 1 --out build/records/crossings/trimdac_settle-fast_rc_high` exited with status 0.

| Figure | fast_rc_high |
|---|---|
| final_a | 1.499e-07 |
| settle_s | 2.958e-05 |
| settle_us | 29.58 |
| unit_na | 4.683 |

## trimdac_settle at slow_rc_low

`signoff sim records/crossings.toml trimdac_settle --corner slow_rc_low -j 1 --out build/records/crossings/trimdac_settle-slow_rc_low` exited with status 0.

| Figure | slow_rc_low |
|---|---|
| final_a | 1.353e-07 |
| settle_s | 3.874e-05 |
| settle_us | 38.74 |
| unit_na | 4.229 |

## startup at fast_rc_high

`signoff sim records/crossings.toml startup --corner fast_rc_high -j 1 --out build/records/crossings/startup-fast_rc_high` exited with status 0.

| Figure | fast_rc_high |
|---|---|
| final | -0.013247..0.01596 |
| final_drift_mv | 1.302e-05 |
| last | 0.00024575..0.00088996 |
| late | -0.013247..0.01596 |
| pd_parked_v | 0.3342 |
| pdpark | 0.3342 |
| settle_pixel | 8 |
| settle_us | 820 |
| vsrc_parked_v | 0.3836 |
| vsrcpark | 0.3836 |

| Row | Verdict |
|---|---|
| startup_settle | met on the schematic: 819.955 us (at most 7000) at fast_rc_high |

## startup at slow_rc_low

`signoff sim records/crossings.toml startup --corner slow_rc_low -j 1 --out build/records/crossings/startup-slow_rc_low` exited with status 0.

| Figure | slow_rc_low |
|---|---|
| final | -0.010839..0.012934 |
| final_drift_mv | 3.3e-06 |
| last | 0.00025376..0.00573 |
| late | -0.010839..0.012934 |
| pd_parked_v | 0.2825 |
| pdpark | 0.2825 |
| settle_pixel | 8 |
| settle_us | 5660 |
| vsrc_parked_v | 0.4779 |
| vsrcpark | 0.4779 |

| Row | Verdict |
|---|---|
| startup_settle | met on the schematic: 5660.03 us (at most 7000) at slow_rc_low |
