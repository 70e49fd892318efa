# Power-up: row settling and the first valid flag

startup releases the parked row on a 10:1 step on 10 pA and on 100 pA and gives the time after cal_done until every pixel stays within 0.5 mV of its final response. channel powers up on a 10:1 step on 100 pA and then, after a power cycle, on a 10:1 step on 10 pA. scan_start_us and scan_start_dim_us are the first valid flag of each, from the start of its supply ramp. startup also runs at fast_rc_high, the slowest settling of the crossings, on 5 pA and 10 pA, which gives the dimmest background that the 1100-cycle hold covers.

Written by `tools/record.py` from the runs below (schematic blocks, network from its extraction).

## startup at tt

`signoff sim records/crossings.toml startup --corner tt -j 1 --out build/records/power_up/startup-tt --at background=1e-11,1e-10` exited with status 0.

| Run | settle_us | start_mv | step_lobe_mv | cal_cycles | scan_start_us | scan_start_dim_us | early_valids | wrong_decisions | wrong_decisions_dim |
|---|---|---|---|---|---|---|---|---|---|
| tt background=1e-11 | 522 | 0.001617 | 11.18 | - | - | - | - | - | - |
| tt background=1e-10 | 126.7 | 0.004683 | 11.37 | - | - | - | - | - | - |

| Row | Verdict |
|---|---|
| startup_settle | met on the schematic: 522.01 us (at most 1100) at tt background=1e-11; 2 values from 126.67 to 522.01 |
| startup_start_line | met on the schematic: 0.00468276 mV (at most 50) at tt background=1e-10; 2 values from 0.001617 to 0.0046828 |
| startup_lobes | met on the schematic: 11.1798 mV (at least 5) at tt background=1e-11; 2 values from 11.18 to 11.37 |

## startup at slow

`signoff sim records/crossings.toml startup --corner slow -j 1 --out build/records/power_up/startup-slow --at background=1e-11,1e-10` exited with status 0.

| Run | settle_us | start_mv | step_lobe_mv | cal_cycles | scan_start_us | scan_start_dim_us | early_valids | wrong_decisions | wrong_decisions_dim |
|---|---|---|---|---|---|---|---|---|---|
| slow background=1e-11 | 550.5 | 9.85e-06 | 10.52 | - | - | - | - | - | - |
| slow background=1e-10 | 108.2 | 0.0009564 | 10.72 | - | - | - | - | - | - |

| Row | Verdict |
|---|---|
| startup_settle | met on the schematic: 550.531 us (at most 1100) at slow background=1e-11; 2 values from 108.16 to 550.53 |
| startup_start_line | met on the schematic: 0.00095635 mV (at most 50) at slow background=1e-10; 2 values from 9.8503e-06 to 0.00095635 |
| startup_lobes | met on the schematic: 10.5207 mV (at least 5) at slow background=1e-11; 2 values from 10.521 to 10.716 |

## startup at fast

`signoff sim records/crossings.toml startup --corner fast -j 1 --out build/records/power_up/startup-fast --at background=1e-11,1e-10` exited with status 0.

| Run | settle_us | start_mv | step_lobe_mv | cal_cycles | scan_start_us | scan_start_dim_us | early_valids | wrong_decisions | wrong_decisions_dim |
|---|---|---|---|---|---|---|---|---|---|
| fast background=1e-11 | 601.3 | 0.008999 | 11.9 | - | - | - | - | - | - |
| fast background=1e-10 | 120.5 | 0.006133 | 12.52 | - | - | - | - | - | - |

| Row | Verdict |
|---|---|
| startup_settle | met on the schematic: 601.333 us (at most 1100) at fast background=1e-11; 2 values from 120.51 to 601.33 |
| startup_start_line | met on the schematic: 0.00899869 mV (at most 50) at fast background=1e-11; 2 values from 0.006133 to 0.0089987 |
| startup_lobes | met on the schematic: 11.9021 mV (at least 5) at fast background=1e-11; 2 values from 11.902 to 12.523 |

## startup at fast_rc_high

`signoff sim records/crossings.toml startup --corner fast_rc_high -j 1 --out build/records/power_up/startup-fast_rc_high --at background=5e-12,1e-11` exited with status 1.

| Run | settle_us | start_mv | step_lobe_mv | cal_cycles | scan_start_us | scan_start_dim_us | early_valids | wrong_decisions | wrong_decisions_dim |
|---|---|---|---|---|---|---|---|---|---|
| fast_rc_high background=5e-12 | 1206 | 0.006011 | 11.34 | - | - | - | - | - | - |
| fast_rc_high background=1e-11 | 740 | 0.00643 | 11.9 | - | - | - | - | - | - |

| Row | Verdict |
|---|---|
| startup_settle | missed on the schematic: 1206.11 us (at most 1100) at fast_rc_high background=5e-12; 2 values from 740.05 to 1206.1, 1 outside |
| startup_start_line | met on the schematic: 0.00643044 mV (at most 50) at fast_rc_high background=1e-11; 2 values from 0.0060111 to 0.0064304 |
| startup_lobes | met on the schematic: 11.3405 mV (at least 5) at fast_rc_high background=5e-12; 2 values from 11.341 to 11.899 |

## channel at tt

`signoff sim records/crossings.toml channel --corner tt -j 1 --out build/records/power_up/channel-tt` exited with status 0.

| Figure | tt |
|---|---|
| settle_us | - |
| start_mv | - |
| step_lobe_mv | - |
| cal_cycles | 53 |
| scan_start_us | 1178 |
| scan_start_dim_us | 1178 |
| early_valids | 0 |
| wrong_decisions | 0 |
| wrong_decisions_dim | 0 |

| Row | Verdict |
|---|---|
| cal_settle | met on the schematic: 53.0044 cycles (at most 100) at tt |
| edge_decisions_tt | met on the schematic: 0 pixels (at most 0) at tt |
| edge_decisions | met on the schematic: 0 pixels (at most 0) at tt |
| supply_current | met on the schematic: 13.6395 uA (at most 18) at tt |
| vref_first_compare | met on the schematic: 0 mV (at most 1) at tt |
| edge_map | met on the schematic: 0 bits (at most 0) at tt |
| cal_code_dim | met on the schematic: 0 codes (at most 0) at tt |
| edge_decisions_dim | met on the schematic: 0 pixels (at most 0) at tt |
| early_valids | met on the schematic: 0 pulses (at most 0) at tt |
| comparator_fires | met on the schematic: 0 fires (at most 0) at tt |

## channel at slow

`signoff sim records/crossings.toml channel --corner slow -j 1 --out build/records/power_up/channel-slow` exited with status 0.

| Figure | slow |
|---|---|
| settle_us | - |
| start_mv | - |
| step_lobe_mv | - |
| cal_cycles | 53 |
| scan_start_us | 1178 |
| scan_start_dim_us | 1178 |
| early_valids | 0 |
| wrong_decisions | 0 |
| wrong_decisions_dim | 0 |

| Row | Verdict |
|---|---|
| cal_settle | met on the schematic: 53.0044 cycles (at most 100) at slow |
| edge_decisions_tt | met on the schematic: 0 pixels (at most 0) at slow |
| edge_decisions | met on the schematic: 0 pixels (at most 0) at slow |
| supply_current | met on the schematic: 13.7064 uA (at most 18) at slow |
| vref_first_compare | met on the schematic: 0 mV (at most 1) at slow |
| edge_map | met on the schematic: 0 bits (at most 0) at slow |
| cal_code_dim | met on the schematic: 0 codes (at most 0) at slow |
| edge_decisions_dim | met on the schematic: 0 pixels (at most 0) at slow |
| early_valids | met on the schematic: 0 pulses (at most 0) at slow |
| comparator_fires | met on the schematic: 0 fires (at most 0) at slow |

## channel at fast

`signoff sim records/crossings.toml channel --corner fast -j 1 --out build/records/power_up/channel-fast` exited with status 0.

| Figure | fast |
|---|---|
| settle_us | - |
| start_mv | - |
| step_lobe_mv | - |
| cal_cycles | 53 |
| scan_start_us | 1178 |
| scan_start_dim_us | 1178 |
| early_valids | 0 |
| wrong_decisions | 0 |
| wrong_decisions_dim | 0 |

| Row | Verdict |
|---|---|
| cal_settle | met on the schematic: 53.0041 cycles (at most 100) at fast |
| edge_decisions_tt | met on the schematic: 0 pixels (at most 0) at fast |
| edge_decisions | met on the schematic: 0 pixels (at most 0) at fast |
| supply_current | met on the schematic: 14.4034 uA (at most 18) at fast |
| vref_first_compare | met on the schematic: 0.002 mV (at most 1) at fast |
| edge_map | met on the schematic: 0 bits (at most 0) at fast |
| cal_code_dim | met on the schematic: 0 codes (at most 0) at fast |
| edge_decisions_dim | met on the schematic: 0 pixels (at most 0) at fast |
| early_valids | met on the schematic: 0 pulses (at most 0) at fast |
| comparator_fires | met on the schematic: 0 fires (at most 0) at fast |
