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
| fires_off_decisions | 0 |
| idd_ua | 13.71 |
| lobe_min_mv | 13.48 |
| nonedge_max_mv | 4.04 |
| right | 1 |
| scan_start_dim_us | 1178 |
| scan_start_us | 1178 |
| trim_code | 31 |
| trim_code_dim | 31 |
| vref_first_mv | 0.001 |
| vref_v | 0.899 |
| vsrc_v | 0.1792 |
| window_mv | 9.436 |
| wrong_decisions | 0 |
| wrong_decisions_dim | 0 |

| Row | Verdict |
|---|---|
| cal_settle | met on the schematic: 53.0044 cycles (at most 100) at fast_low |
| edge_decisions_tt | met on the schematic: 0 pixels (at most 0) at fast_low |
| edge_decisions | met on the schematic: 0 pixels (at most 0) at fast_low |
| supply_current | met on the schematic: 13.7122 uA (at most 18) at fast_low |
| vref_first_compare | met on the schematic: 0.001 mV (at most 1) at fast_low |
| cal_code_dim | met on the schematic: 0 codes (at most 0) at fast_low |
| edge_decisions_dim | met on the schematic: 0 pixels (at most 0) at fast_low |
| early_valids | met on the schematic: 0 pulses (at most 0) at fast_low |
| comparator_fires | met on the schematic: 0 fires (at most 0) at fast_low |

## channel at slow_high

`signoff sim records/crossings.toml channel --corner slow_high -j 1 --out build/records/crossings/channel-slow_high` exited with status 0.

| Figure | slow_high |
|---|---|
| cal_cycles | 53 |
| code_shift | 0 |
| early_valids | 0 |
| fires_off_decisions | 0 |
| idd_ua | 13.79 |
| lobe_min_mv | 10.87 |
| nonedge_max_mv | 3.188 |
| right | 1 |
| scan_start_dim_us | 1178 |
| scan_start_us | 1178 |
| trim_code | 31 |
| trim_code_dim | 31 |
| vref_first_mv | 0.01 |
| vref_v | 1.421 |
| vsrc_v | 0.1489 |
| window_mv | 7.68 |
| wrong_decisions | 0 |
| wrong_decisions_dim | 0 |

| Row | Verdict |
|---|---|
| cal_settle | met on the schematic: 53.0044 cycles (at most 100) at slow_high |
| edge_decisions_tt | met on the schematic: 0 pixels (at most 0) at slow_high |
| edge_decisions | met on the schematic: 0 pixels (at most 0) at slow_high |
| supply_current | met on the schematic: 13.7937 uA (at most 18) at slow_high |
| vref_first_compare | met on the schematic: 0.01 mV (at most 1) at slow_high |
| cal_code_dim | met on the schematic: 0 codes (at most 0) at slow_high |
| edge_decisions_dim | met on the schematic: 0 pixels (at most 0) at slow_high |
| early_valids | met on the schematic: 0 pulses (at most 0) at slow_high |
| comparator_fires | met on the schematic: 0 fires (at most 0) at slow_high |

## reset_release at fast_low

`signoff sim records/crossings.toml reset_release --corner fast_low -j 1 --out build/records/crossings/reset_release-fast_low` exited with status 0.

| Figure | fast_low |
|---|---|
| bias_first_mv | 0.1262 |
| bias_settle_us | 21.68 |
| cal_cycles | 55 |
| dbit | 3.8049e-13..1.62 |
| doneerror | 2.0419e-11..7.952e-05 |
| first_compare_us | 42.98 |
| lineerror | 4.6778e-12..0.00012618 |
| run_us | 18 |
| tband | 1.0454e-05..3.168e-05 |
| tcal | 1.3e-05 |
| tdone | 6.4e-05 |
| tmove | 5.4e-05 |
| trim_code | 31 |
| trun | 2.8e-05 |
| vref_first_mv | 0.0008342 |
| vref_release_mv | 498.9 |
| vreffirst | 0.899 |
| vrefparked | 0.4001 |

| Row | Verdict |
|---|---|
| reset_vref_first | met on the schematic: 0.000834187 mV (at most 1) at fast_low |
| bias_settle | met on the schematic: 21.6802 us (at most 42) at fast_low |
| reset_run_time | met on the schematic: 18.0044 us (at least 17.5, at most 18.5) at fast_low |
| replica_release_step | met on the schematic: 498.897 mV (at least 300) at fast_low |

## reset_release at slow_high

`signoff sim records/crossings.toml reset_release --corner slow_high -j 1 --out build/records/crossings/reset_release-slow_high` exited with status 0.

| Figure | slow_high |
|---|---|
| bias_first_mv | 0.1709 |
| bias_settle_us | 21.38 |
| cal_cycles | 55 |
| dbit | -1.3955e-14..1.98 |
| doneerror | 1.3921e-12..0.0001016 |
| first_compare_us | 42.98 |
| lineerror | 8.7889e-12..0.00017087 |
| run_us | 18 |
| tband | 1.0209e-05..3.1381e-05 |
| tcal | 1.3e-05 |
| tdone | 6.4e-05 |
| tmove | 5.4e-05 |
| trim_code | 31 |
| trun | 2.8e-05 |
| vref_first_mv | 0.0005637 |
| vref_release_mv | 746.8 |
| vreffirst | 1.421 |
| vrefparked | 0.6747 |

| Row | Verdict |
|---|---|
| reset_vref_first | met on the schematic: 0.000563697 mV (at most 1) at slow_high |
| bias_settle | met on the schematic: 21.3807 us (at most 42) at slow_high |
| reset_run_time | met on the schematic: 18.0041 us (at least 17.5, at most 18.5) at slow_high |
| replica_release_step | met on the schematic: 746.814 mV (at least 300) at slow_high |

## cal_offset at fast_low

`signoff sim records/crossings.toml cal_offset --corner fast_low --out build/records/crossings/cal_offset-fast_low --samples 30 -j 2` exited with status 0.

| Figure | fast_low mismatch |
|---|---|
| above_after_v | -0.00075..0.00025(sigma 0.000281) |
| above_before_v | -0.003..0.009(sigma 0.00304) |
| below_after_v | -0.001..3.3881e-18(sigma 0.000281) |
| below_before_v | -0.006..0.006(sigma 0.00304) |
| bit0_v | 1.9217e-05..1.62(sigma 0.822) |
| bit1_v | 1.8278e-05..1.62(sigma 0.824) |
| bit2_v | 1.7886e-05..1.62(sigma 0.824) |
| bit3_v | 2.0008e-05..1.62(sigma 0.816) |
| bit4_v | 2.1412e-05..1.62(sigma 0.816) |
| bit5_v | 1.8216e-05..1.62(sigma 0.816) |
| cal_cycles | 16 |
| code | 24..38(sigma 3.51) |
| done_s | 3.4003e-05..3.4003e-05(sigma 1.42e-10) |
| offset_after_mv | -0.875..0.125(sigma 0.281) |
| offset_before_mv | -4.5..7.5(sigma 3.04) |
| release_s | 1.82e-05 |
| trip_after_s | 4.6074e-05..5.0074e-05(sigma 1.12e-06) |
| trip_before_s | 8.073e-06..1.2073e-05(sigma 1.01e-06) |
| vref_v | 0.88509..0.91007(sigma 0.0071) |

| Row | Verdict |
|---|---|
| trim_offset | met on the schematic: -0.9937141 mV (at least -6, at most 6) at fast_low, 3sigma of 30 samples; 2 values from -0.99371 to 0.69371 |
| trim_offset_stretch | met on the schematic: -0.9937141 mV (at least -2, at most 2) at fast_low, 3sigma of 30 samples; 2 values from -0.99371 to 0.69371 |
| offset_before_trim | measured on the schematic: -8.433493 mV (no limit) at fast_low, 3sigma of 30 samples; 2 values from -8.4335 to 9.8335 |

## cal_offset at slow_high

`signoff sim records/crossings.toml cal_offset --corner slow_high --out build/records/crossings/cal_offset-slow_high --samples 30 -j 2` exited with status 0.

| Figure | slow_high mismatch |
|---|---|
| above_after_v | -0.0005..0.00025(sigma 0.000279) |
| above_before_v | -0.003..0.009(sigma 0.00322) |
| below_after_v | -0.00075..3.3881e-18(sigma 0.000279) |
| below_before_v | -0.006..0.006(sigma 0.00322) |
| bit0_v | -6.3193e-07..1.98(sigma 0.987) |
| bit1_v | -1.1962e-06..1.98(sigma 0.987) |
| bit2_v | -1.3908e-06..1.98(sigma 1.01) |
| bit3_v | -1.8143e-06..1.98(sigma 1) |
| bit4_v | -1.9793e-06..1.98(sigma 1.01) |
| bit5_v | -1.2278e-06..1.98(sigma 1.01) |
| cal_cycles | 16 |
| code | 23..38(sigma 3.57) |
| done_s | 3.4003e-05..3.4003e-05(sigma 1.79e-10) |
| offset_after_mv | -0.625..0.125(sigma 0.279) |
| offset_before_mv | -4.5..7.5(sigma 3.22) |
| release_s | 1.82e-05 |
| trip_after_s | 4.7073e-05..5.0073e-05(sigma 1.11e-06) |
| trip_before_s | 8.0722e-06..1.2073e-05(sigma 1.07e-06) |
| vref_v | 1.4073..1.4327(sigma 0.0073) |

| Row | Verdict |
|---|---|
| trim_offset | met on the schematic: -0.960629 mV (at least -6, at most 6) at slow_high, 3sigma of 30 samples; 2 values from -0.96063 to 0.71063 |
| trim_offset_stretch | met on the schematic: -0.960629 mV (at least -2, at most 2) at slow_high, 3sigma of 30 samples; 2 values from -0.96063 to 0.71063 |
| offset_before_trim | measured on the schematic: -8.853836 mV (no limit) at slow_high, 3sigma of 30 samples; 2 values from -8.8538 to 10.454 |

## placement at fast_low

`signoff sim records/crossings.toml placement --corner fast_low --out build/records/crossings/placement-fast_low --samples 30 -j 2` exited with status 0.

| Figure | fast_low mismatch |
|---|---|
| compare_gain | 3.7731..3.8967(sigma 0.0296) |
| lobe_min_mv | 11.163..14.773(sigma 0.861) |
| margin_mv | 1.8817..5.6171(sigma 0.849) |
| margin_negative_compare | 0..1(sigma 0.466) |
| margin_pixel | 6..10(sigma 1.38) |
| minushigh | 1.1468..1.2313(sigma 0.0128) |
| minuslow | 1.1168..1.2021(sigma 0.0128) |
| nonedge_max_mv | 2.7541..5.7834(sigma 0.816) |
| plushigh | 1.1231..1.2058(sigma 0.0123) |
| pluslow | 1.1532..1.235(sigma 0.0123) |
| rawhigh | 0.76212..0.86786(sigma 0.041) |
| rawlow | 0.76211..0.86788(sigma 0.041) |
| right | 1 |
| smoothhigh | 0.76186..0.86681(sigma 0.0389) |
| smoothlow | 0.76187..0.86681(sigma 0.0389) |
| trim_code | 23..35(sigma 3.54) |
| window_mv | 5.86..11.316(sigma 1.27) |
| wrong_decisions | 0 |

| Row | Verdict |
|---|---|
| placement | met on the schematic: 1 (at least 0.9333) at fast_low, mean of 30 samples |
| placement_margin | met on the schematic: 1.88169 mV (at least 1) at fast_low sample 19; 30 values from 1.8817 to 5.6171 |

## placement at slow_high

`signoff sim records/crossings.toml placement --corner slow_high --out build/records/crossings/placement-slow_high --samples 30 -j 2` exited with status 1.

| Figure | slow_high mismatch |
|---|---|
| compare_gain | 4.438..4.5683(sigma 0.0315) |
| lobe_min_mv | 8.559..12.204(sigma 0.838) |
| margin_mv | 0.5034..4.5367(sigma 0.859) |
| margin_negative_compare | 0..1(sigma 0.254) |
| margin_pixel | 7..9(sigma 0.403) |
| minushigh | 1.4048..1.4982(sigma 0.0141) |
| minuslow | 1.3678..1.4625(sigma 0.0141) |
| nonedge_max_mv | 1.878..4.844(sigma 0.774) |
| plushigh | 1.3743..1.4647(sigma 0.0136) |
| pluslow | 1.4114..1.5005(sigma 0.0136) |
| rawhigh | 1.3073..1.3976(sigma 0.0328) |
| rawlow | 1.3073..1.3976(sigma 0.0328) |
| right | 1 |
| smoothhigh | 1.3069..1.3967(sigma 0.0311) |
| smoothlow | 1.3069..1.3968(sigma 0.0311) |
| trim_code | 23..35(sigma 3.46) |
| window_mv | 3.993..9.346(sigma 1.25) |
| wrong_decisions | 0 |

| Row | Verdict |
|---|---|
| placement | met on the schematic: 1 (at least 0.9333) at slow_high, mean of 30 samples |
| placement_margin | missed on the schematic: 0.503402 mV (at least 1) at slow_high sample 27; 30 values from 0.5034 to 4.5367, 3 outside |

## edge_light at fast_rc_high

`signoff sim records/crossings.toml edge_light --corner fast_rc_high -j 1 --out build/records/crossings/edge_light-fast_rc_high` exited with status 0.

| Figure | fast_rc_high |
|---|---|
| dark_100p_mv | -13.14 |
| dark_10p_mv | -12.54 |
| dark_1n_mv | -13.41 |
| decade_10n_mv | 83.3 |
| decade_10p_mv | 78.29 |
| flat_offset_mv | 0.0002995 |
| follower_headroom_v | 1.041 |
| gate_min_v | 0.2917 |
| peak_100p_mv | 15.89 |
| peak_100to1_mv | 27.52 |
| peak_10p_mv | 15.04 |
| peak_10to1_mv | 15.89 |
| peak_1n_mv | 16.27 |
| peak_3to1_mv | 7.592 |
| peak_spread_pct | 4.439 |
| tail_pct | 1.379 |
| vref_v | 0.8957 |
| vsrc_v | 0.1791 |

| Row | Verdict |
|---|---|
| edge_spread | met on the schematic: 4.43905 % (at most 25) at fast_rc_high |
| edge_falloff | met on the schematic: 1.37855 % (at most 10) at fast_rc_high |
| gate_min | met on the schematic: 0.291726 V (at least 0.15) at fast_rc_high |
| flat_offset | met on the schematic: 0.000299497 mV (at most 0.3) at fast_rc_high |
| vsrc_headroom | met on the schematic: 0.179112 V (at least 0.1) at fast_rc_high |
| follower_headroom | met on the schematic: 1.04107 V (at least 0.15) at fast_rc_high |

## edge_light at slow_rc_low

`signoff sim records/crossings.toml edge_light --corner slow_rc_low -j 1 --out build/records/crossings/edge_light-slow_rc_low` exited with status 0.

| Figure | slow_rc_low |
|---|---|
| dark_100p_mv | -11.23 |
| dark_10p_mv | -11.09 |
| dark_1n_mv | -11.43 |
| decade_10n_mv | 66.31 |
| decade_10p_mv | 65.21 |
| flat_offset_mv | 5.628e-05 |
| follower_headroom_v | 0.1654 |
| gate_min_v | 0.7193 |
| peak_100p_mv | 13.45 |
| peak_100to1_mv | 24.58 |
| peak_10p_mv | 13.25 |
| peak_10to1_mv | 13.45 |
| peak_1n_mv | 13.72 |
| peak_3to1_mv | 6.404 |
| peak_spread_pct | 1.859 |
| tail_pct | 1.758 |
| vref_v | 1.423 |
| vsrc_v | 0.1497 |

| Row | Verdict |
|---|---|
| edge_spread | met on the schematic: 1.85915 % (at most 25) at slow_rc_low |
| edge_falloff | met on the schematic: 1.75778 % (at most 10) at slow_rc_low |
| gate_min | met on the schematic: 0.719285 V (at least 0.15) at slow_rc_low |
| flat_offset | met on the schematic: 5.62769e-05 mV (at most 0.3) at slow_rc_low |
| vsrc_headroom | met on the schematic: 0.149659 V (at least 0.1) at slow_rc_low |
| follower_headroom | met on the schematic: 0.165366 V (at least 0.15) at slow_rc_low |

## edge_light at fast_low

`signoff sim records/crossings.toml edge_light --corner fast_low -j 1 --out build/records/crossings/edge_light-fast_low` exited with status 0.

| Figure | fast_low |
|---|---|
| dark_100p_mv | -13.47 |
| dark_10p_mv | -12.85 |
| dark_1n_mv | -13.76 |
| decade_10n_mv | 83.34 |
| decade_10p_mv | 78.3 |
| flat_offset_mv | 0.0003175 |
| follower_headroom_v | 0.6794 |
| gate_min_v | 0.3561 |
| peak_100p_mv | 16.36 |
| peak_100to1_mv | 28.54 |
| peak_10p_mv | 15.46 |
| peak_10to1_mv | 16.36 |
| peak_1n_mv | 16.76 |
| peak_3to1_mv | 7.8 |
| peak_spread_pct | 4.514 |
| tail_pct | 1.533 |
| vref_v | 0.899 |
| vsrc_v | 0.1792 |

| Row | Verdict |
|---|---|
| edge_spread | met on the schematic: 4.51388 % (at most 25) at fast_low |
| edge_falloff | met on the schematic: 1.53324 % (at most 10) at fast_low |
| gate_min | met on the schematic: 0.356059 V (at least 0.15) at fast_low |
| flat_offset | met on the schematic: 0.000317509 mV (at most 0.3) at fast_low |
| vsrc_headroom | met on the schematic: 0.179243 V (at least 0.1) at fast_low |
| follower_headroom | met on the schematic: 0.679366 V (at least 0.15) at fast_low |

## edge_light at slow_high

`signoff sim records/crossings.toml edge_light --corner slow_high -j 1 --out build/records/crossings/edge_light-slow_high` exited with status 0.

| Figure | slow_high |
|---|---|
| dark_100p_mv | -10.87 |
| dark_10p_mv | -10.73 |
| dark_1n_mv | -11.07 |
| decade_10n_mv | 66.26 |
| decade_10p_mv | 65.21 |
| flat_offset_mv | 3.671e-05 |
| follower_headroom_v | 0.5271 |
| gate_min_v | 0.6433 |
| peak_100p_mv | 12.96 |
| peak_100to1_mv | 23.54 |
| peak_10p_mv | 12.78 |
| peak_10to1_mv | 12.96 |
| peak_1n_mv | 13.24 |
| peak_3to1_mv | 6.184 |
| peak_spread_pct | 1.915 |
| tail_pct | 1.529 |
| vref_v | 1.421 |
| vsrc_v | 0.1489 |

| Row | Verdict |
|---|---|
| edge_spread | met on the schematic: 1.91494 % (at most 25) at slow_high |
| edge_falloff | met on the schematic: 1.52923 % (at most 10) at slow_high |
| gate_min | met on the schematic: 0.643265 V (at least 0.15) at slow_high |
| flat_offset | met on the schematic: 3.67118e-05 mV (at most 0.3) at slow_high |
| vsrc_headroom | met on the schematic: 0.148919 V (at least 0.1) at slow_high |
| follower_headroom | met on the schematic: 0.527117 V (at least 0.15) at slow_high |

## readout_dc at fast_rc_high

`signoff sim records/crossings.toml readout_dc --corner fast_rc_high -j 1 --out build/records/crossings/readout_dc-fast_rc_high` exited with status 0.

| Figure | fast_rc_high |
|---|---|
| cm_v | 0.8941 |
| gain | 4.358 |
| lsb_mv | 1.065 |
| offset_mid_mv | 0.47 |
| out_cm_v | 1.378 |
| pair_vds_v | 0.9315 |
| trim_range_mv | 33.53 |

| Row | Verdict |
|---|---|
| readout_gain | met on the schematic: 4.35795 (at least 3.7, at most 4.9) at fast_rc_high |

## readout_dc at slow_rc_low

`signoff sim records/crossings.toml readout_dc --corner slow_rc_low -j 1 --out build/records/crossings/readout_dc-slow_rc_low` exited with status 0.

| Figure | slow_rc_low |
|---|---|
| cm_v | 1.422 |
| gain | 4.017 |
| lsb_mv | 0.6999 |
| offset_mid_mv | 0.2976 |
| out_cm_v | 1.212 |
| pair_vds_v | 0.3925 |
| trim_range_mv | 22.05 |

| Row | Verdict |
|---|---|
| readout_gain | met on the schematic: 4.01661 (at least 3.7, at most 4.9) at slow_rc_low |

## readout_dc at fast_low

`signoff sim records/crossings.toml readout_dc --corner fast_low -j 1 --out build/records/crossings/readout_dc-fast_low` exited with status 0.

| Figure | fast_low |
|---|---|
| cm_v | 0.8973 |
| gain | 3.865 |
| lsb_mv | 0.8502 |
| offset_mid_mv | 0.3696 |
| out_cm_v | 1.173 |
| pair_vds_v | 0.7256 |
| trim_range_mv | 26.78 |

| Row | Verdict |
|---|---|
| readout_gain | met on the schematic: 3.86505 (at least 3.7, at most 4.9) at fast_low |

## receptor_loop at fast_rc_high

`signoff sim records/crossings.toml receptor_loop --corner fast_rc_high -j 1 --out build/records/crossings/receptor_loop-fast_rc_high --at iph=1e-11,1e-10,1e-9,1e-8` exited with status 0.

| Run | crossover_hz | crossover_receptor_hz | decade_10n_mv | decade_10p_mv | out_v | pd_dark_pa | pd_v | phase_margin_deg | phase_margin_receptor_deg | sm_v | step_mv | step_overshoot_pct | voltage_only_margin_receptor_deg | vsrc_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fast_rc_high iph=1e-11 | 899.8 | 899.8 | 83.21 | 78.21 | 0.4992 | 1.327 | 0.5037 | 99.83 | 99.83 | 0.7287 | 7.112 | 7.251e-05 | 99.85 | 0.1927 |
| fast_rc_high iph=1e-10 | 8208 | 8208 | 83.21 | 78.21 | 0.5774 | 1.327 | 0.5028 | 102 | 102 | 0.8064 | 7.883 | 8.093e-06 | 102.2 | 0.1927 |
| fast_rc_high iph=1e-09 | 8.206e+04 | 8.206e+04 | 83.21 | 78.21 | 0.6594 | 1.327 | 0.5019 | 101.4 | 101.4 | 0.888 | 8.012 | 4.804e-06 | 103 | 0.1927 |
| fast_rc_high iph=1e-08 | 6.015e+05 | 6.015e+05 | 83.21 | 78.21 | 0.7426 | 1.327 | 0.501 | 63.48 | 63.48 | 0.9707 | 8.149 | 9.684 | 73.41 | 0.1927 |

| Row | Verdict |
|---|---|
| receptor_stability | met on the schematic: 63.48 deg (at least 45) at fast_rc_high iph=1e-08; 4 values from 63.48 to 102.01 |

## receptor_loop at slow_rc_low

`signoff sim records/crossings.toml receptor_loop --corner slow_rc_low -j 1 --out build/records/crossings/receptor_loop-slow_rc_low --at iph=1e-11,1e-10,1e-9,1e-8` exited with status 0.

| Run | crossover_hz | crossover_receptor_hz | decade_10n_mv | decade_10p_mv | out_v | pd_dark_pa | pd_v | phase_margin_deg | phase_margin_receptor_deg | sm_v | step_mv | step_overshoot_pct | voltage_only_margin_receptor_deg | vsrc_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_rc_low iph=1e-11 | 1326 | 1326 | 66.27 | 65.17 | 0.754 | 0.001305 | 0.5651 | 102.5 | 102.5 | 1.283 | 6.31 | 5.155e-05 | 102.6 | 0.1575 |
| slow_rc_low iph=1e-10 | 1.347e+04 | 1.347e+04 | 66.27 | 65.17 | 0.8192 | 0.001277 | 0.5645 | 105.6 | 105.6 | 1.348 | 6.326 | 3.545e-05 | 105.9 | 0.1575 |
| slow_rc_low iph=1e-09 | 1.392e+05 | 1.392e+05 | 66.27 | 65.17 | 0.8847 | 0.001305 | 0.5638 | 102.3 | 102.3 | 1.413 | 6.372 | 3.926e-06 | 105.2 | 0.1575 |
| slow_rc_low iph=1e-08 | 6.933e+05 | 6.933e+05 | 66.27 | 65.17 | 0.9509 | 0.001277 | 0.5632 | 50.39 | 50.39 | 1.478 | 6.511 | 20.07 | 57.22 | 0.1575 |

| Row | Verdict |
|---|---|
| receptor_stability | met on the schematic: 50.39 deg (at least 45) at slow_rc_low iph=1e-08; 4 values from 50.39 to 105.64 |

## level_loop at fast_rc_high

`signoff sim records/crossings.toml level_loop --corner fast_rc_high -j 1 --out build/records/crossings/level_loop-fast_rc_high` exited with status 0.

| Figure | fast_rc_high |
|---|---|
| crossover_hz | 1.195e+05 |
| crossover_row10n_hz | 1.21e+05 |
| crossover_row10p_hz | 1.195e+05 |
| level_10n_v | 0.8957 |
| level_10p_v | 0.8957 |
| phase_margin_deg | 73.55 |
| phase_margin_row10n_deg | 77.13 |
| phase_margin_row10p_deg | 73.55 |
| sm8_10n_v | 0.9389 |
| sm8_10p_v | 0.6972 |
| vref_v | 0.8957 |
| vsrc_10n_v | 0.1791 |
| vsrc_10p_v | 0.1791 |
| vsrc_v | 0.1791 |

| Row | Verdict |
|---|---|
| level_stability | met on the schematic: 73.55 deg (at least 45) at fast_rc_high |

## level_loop at slow_rc_low

`signoff sim records/crossings.toml level_loop --corner slow_rc_low -j 1 --out build/records/crossings/level_loop-slow_rc_low` exited with status 0.

| Figure | slow_rc_low |
|---|---|
| crossover_hz | 1.592e+05 |
| crossover_row10n_hz | 1.628e+05 |
| crossover_row10p_hz | 1.592e+05 |
| level_10n_v | 1.423 |
| level_10p_v | 1.423 |
| phase_margin_deg | 69.3 |
| phase_margin_row10n_deg | 73.76 |
| phase_margin_row10p_deg | 69.3 |
| sm8_10n_v | 1.455 |
| sm8_10p_v | 1.26 |
| vref_v | 1.423 |
| vsrc_10n_v | 0.1497 |
| vsrc_10p_v | 0.1497 |
| vsrc_v | 0.1497 |

| Row | Verdict |
|---|---|
| level_stability | met on the schematic: 69.3 deg (at least 45) at slow_rc_low |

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
| final | -0.012542..0.015035 |
| final_drift_mv | 0.00058 |
| last | 8.7508e-05..0.00059848 |
| late | -0.012542..0.015034 |
| pd_parked_v | 0.2064 |
| pdpark | 0.2064 |
| settle_pixel | 8 |
| settle_us | 534.5 |
| start_mv | 0.007564 |
| startend | 7.564e-06 |
| step_lobe_mv | 12.54 |
| vsrc_parked_v | 0.1791 |
| vsrcpark | 0.1791 |

| Row | Verdict |
|---|---|
| startup_settle | met on the schematic: 534.485 us (at most 1100) at fast_rc_high |
| startup_start_line | met on the schematic: 0.00756428 mV (at most 50) at fast_rc_high |
| startup_lobes | met on the schematic: 12.5421 mV (at least 5) at fast_rc_high |

## startup at slow_rc_low

`signoff sim records/crossings.toml startup --corner slow_rc_low -j 1 --out build/records/crossings/startup-slow_rc_low` exited with status 0.

| Figure | slow_rc_low |
|---|---|
| final | -0.011085..0.013252 |
| final_drift_mv | 5.02e-06 |
| last | 8.5053e-05..0.00023515 |
| late | -0.011085..0.013252 |
| pd_parked_v | 0.1831 |
| pdpark | 0.1831 |
| settle_pixel | 7 |
| settle_us | 171.2 |
| start_mv | 0.002839 |
| startend | 2.839e-06 |
| step_lobe_mv | 11.09 |
| vsrc_parked_v | 0.1497 |
| vsrcpark | 0.1497 |

| Row | Verdict |
|---|---|
| startup_settle | met on the schematic: 171.148 us (at most 1100) at slow_rc_low |
| startup_start_line | met on the schematic: 0.00283911 mV (at most 50) at slow_rc_low |
| startup_lobes | met on the schematic: 11.0854 mV (at least 5) at slow_rc_low |

## startup at fast_low

`signoff sim records/crossings.toml startup --corner fast_low -j 1 --out build/records/crossings/startup-fast_low` exited with status 0.

| Figure | fast_low |
|---|---|
| final | -0.012854..0.015464 |
| final_drift_mv | 4e-05 |
| last | 8.2443e-05..0.00045309 |
| late | -0.012854..0.015464 |
| pd_parked_v | 0.2196 |
| pdpark | 0.2196 |
| settle_pixel | 8 |
| settle_us | 389.1 |
| start_mv | 0.001145 |
| startend | 1.145e-06 |
| step_lobe_mv | 12.85 |
| vsrc_parked_v | 0.1792 |
| vsrcpark | 0.1792 |

| Row | Verdict |
|---|---|
| startup_settle | met on the schematic: 389.094 us (at most 1100) at fast_low |
| startup_start_line | met on the schematic: 0.00114501 mV (at most 50) at fast_low |
| startup_lobes | met on the schematic: 12.8543 mV (at least 5) at fast_low |

## start_line at fast_low

`signoff sim records/crossings.toml start_line --corner fast_low --out build/records/crossings/start_line-fast_low --samples 30 -j 2` exited with status 0.

| Figure | fast_low mismatch |
|---|---|
| isat_v | 0.44801..0.45178(sigma 0.000948) |
| out_min_v | 0.46158..0.49148(sigma 0.00682) |
| start_mv | 0.0010459..0.0012636(sigma 5.17e-05) |
| vsrc_v | 0.16556..0.18599(sigma 0.00491) |

| Row | Verdict |
|---|---|
| start_line | met on the schematic: 0.00126355 mV (at most 50) at fast_low sample 5; 30 values from 0.0010459 to 0.0012636 |

## start_line at fast_rc_high

`signoff sim records/crossings.toml start_line --corner fast_rc_high --out build/records/crossings/start_line-fast_rc_high --samples 30 -j 2` exited with status 0.

| Figure | fast_rc_high mismatch |
|---|---|
| isat_v | 0.44801..0.45178(sigma 0.000948) |
| out_min_v | 0.45827..0.48814(sigma 0.00682) |
| start_mv | 0.0069444..0.0082404(sigma 0.000331) |
| vsrc_v | 0.16545..0.18585(sigma 0.00491) |

| Row | Verdict |
|---|---|
| start_line | met on the schematic: 0.00824041 mV (at most 50) at fast_rc_high sample 30; 30 values from 0.0069444 to 0.0082404 |
