# Power-up: row settling and the first valid flag

startup releases the parked row on a 10:1 step on 10 pA and on 100 pA and gives the time after cal_done until every pixel stays within 0.5 mV of its final response. channel powers up on a 10:1 step on 100 pA and then, after a power cycle, on a 10:1 step on 10 pA. scan_start_us and scan_start_dim_us are the first valid flag of each, from the start of its supply ramp. startup also runs at fast_rc_high, the slowest settling of the crossings, on 5 pA and 10 pA, which gives the dimmest background that the 1100-cycle hold covers.

Written by `tools/record.py` from the runs below (schematic blocks, network from its extraction).

## startup at tt

`signoff sim records/crossings.toml startup --corner tt -j 1 --out build/records/power_up/startup-tt --at background=1e-11,1e-10` exited with status 0.

| Run | settle_us | start_mv | step_lobe_mv | cal_cycles | scan_start_us | scan_start_dim_us | early_valids | wrong_decisions | wrong_decisions_dim |
|---|---|---|---|---|---|---|---|---|---|
| tt background=1e-11 | 383.5 | 0.002567 | 11.78 | - | - | - | - | - | - |
| tt background=1e-10 | 90.68 | 0.00365 | 11.93 | - | - | - | - | - | - |

| Row | Verdict |
|---|---|
| startup_settle | met on the schematic: 383.542 us (at most 1100) at tt background=1e-11; 2 values from 90.678 to 383.54 |
| startup_start_line | met on the schematic: 0.0036498 mV (at most 50) at tt background=1e-10; 2 values from 0.0025674 to 0.0036498 |
| startup_lobes | met on the schematic: 11.7785 mV (at least 5) at tt background=1e-11; 2 values from 11.778 to 11.925 |

## startup at slow

`signoff sim records/crossings.toml startup --corner slow -j 1 --out build/records/power_up/startup-slow --at background=1e-11,1e-10` exited with status 0.

| Run | settle_us | start_mv | step_lobe_mv | cal_cycles | scan_start_us | scan_start_dim_us | early_valids | wrong_decisions | wrong_decisions_dim |
|---|---|---|---|---|---|---|---|---|---|
| slow background=1e-11 | 401.2 | 0.002616 | 11.09 | - | - | - | - | - | - |
| slow background=1e-10 | 79.96 | 0.002016 | 11.23 | - | - | - | - | - | - |

| Row | Verdict |
|---|---|
| startup_settle | met on the schematic: 401.209 us (at most 1100) at slow background=1e-11; 2 values from 79.964 to 401.21 |
| startup_start_line | met on the schematic: 0.00261649 mV (at most 50) at slow background=1e-11; 2 values from 0.0020157 to 0.0026165 |
| startup_lobes | met on the schematic: 11.0853 mV (at least 5) at slow background=1e-11; 2 values from 11.085 to 11.227 |

## startup at fast

`signoff sim records/crossings.toml startup --corner fast -j 1 --out build/records/power_up/startup-fast --at background=1e-11,1e-10` exited with status 0.

| Run | settle_us | start_mv | step_lobe_mv | cal_cycles | scan_start_us | scan_start_dim_us | early_valids | wrong_decisions | wrong_decisions_dim |
|---|---|---|---|---|---|---|---|---|---|
| fast background=1e-11 | 399.1 | 0.007547 | 12.54 | - | - | - | - | - | - |
| fast background=1e-10 | 93.85 | 0.009254 | 13.14 | - | - | - | - | - | - |

| Row | Verdict |
|---|---|
| startup_settle | met on the schematic: 399.133 us (at most 1100) at fast background=1e-11; 2 values from 93.85 to 399.13 |
| startup_start_line | met on the schematic: 0.00925365 mV (at most 50) at fast background=1e-10; 2 values from 0.0075472 to 0.0092537 |
| startup_lobes | met on the schematic: 12.5423 mV (at least 5) at fast background=1e-11; 2 values from 12.542 to 13.141 |

## startup at fast_rc_high

`signoff sim records/crossings.toml startup --corner fast_rc_high -j 1 --out build/records/power_up/startup-fast_rc_high --at background=5e-12,1e-11` exited with status 0.

| Run | settle_us | start_mv | step_lobe_mv | cal_cycles | scan_start_us | scan_start_dim_us | early_valids | wrong_decisions | wrong_decisions_dim |
|---|---|---|---|---|---|---|---|---|---|
| fast_rc_high background=5e-12 | 938.6 | 0.007545 | 12.04 | - | - | - | - | - | - |
| fast_rc_high background=1e-11 | 534.5 | 0.007564 | 12.54 | - | - | - | - | - | - |

| Row | Verdict |
|---|---|
| startup_settle | met on the schematic: 938.647 us (at most 1100) at fast_rc_high background=5e-12; 2 values from 534.49 to 938.65 |
| startup_start_line | met on the schematic: 0.00756428 mV (at most 50) at fast_rc_high background=1e-11; 2 values from 0.007545 to 0.0075643 |
| startup_lobes | met on the schematic: 12.0378 mV (at least 5) at fast_rc_high background=5e-12; 2 values from 12.038 to 12.542 |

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
| supply_current | met on the schematic: 13.5831 uA (at most 18) at tt |
| vref_first_compare | met on the schematic: 0 mV (at most 1) at tt |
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
| supply_current | met on the schematic: 13.6156 uA (at most 18) at slow |
| vref_first_compare | met on the schematic: 0 mV (at most 1) at slow |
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
| cal_settle | met on the schematic: 53.0043 cycles (at most 100) at fast |
| edge_decisions_tt | met on the schematic: 0 pixels (at most 0) at fast |
| edge_decisions | met on the schematic: 0 pixels (at most 0) at fast |
| supply_current | met on the schematic: 14.1627 uA (at most 18) at fast |
| vref_first_compare | met on the schematic: 0.001 mV (at most 1) at fast |
| cal_code_dim | met on the schematic: 0 codes (at most 0) at fast |
| edge_decisions_dim | met on the schematic: 0 pixels (at most 0) at fast |
| early_valids | met on the schematic: 0 pulses (at most 0) at fast |
| comparator_fires | met on the schematic: 0 fires (at most 0) at fast |
