# Power-up: row settling and the first valid flag

startup releases the parked row on a 10:1 step on 10 pA and on 100 pA and gives the time after cal_done until every pixel stays within 0.5 mV of its final response. channel powers up on a 10:1 step on 100 pA and then, after a power cycle, on a 10:1 step on 10 pA. scan_start_us and scan_start_dim_us are the first valid flag of each, from the start of its supply ramp.

Written by `tools/record.py` from the runs below (schematic blocks, network from its extraction).

## startup at tt

`signoff sim signoff/ocore.toml startup --corner tt -j 1 --out build/records/power_up/startup-tt --at background=1e-11,1e-10` exited with status 0.

| Run | settle_us | cal_cycles | scan_start_us | scan_start_dim_us | early_valids | wrong_decisions | wrong_decisions_dim |
|---|---|---|---|---|---|---|---|
| tt background=1e-11 | 384.7 | - | - | - | - | - | - |
| tt background=1e-10 | 90.52 | - | - | - | - | - | - |

| Row | Verdict |
|---|---|
| startup_settle | met on the schematic: 384.677 us (at most 1100) at tt background=1e-11; 2 values from 90.523 to 384.68 |

## startup at slow

`signoff sim signoff/ocore.toml startup --corner slow -j 1 --out build/records/power_up/startup-slow --at background=1e-11,1e-10` exited with status 0.

| Run | settle_us | cal_cycles | scan_start_us | scan_start_dim_us | early_valids | wrong_decisions | wrong_decisions_dim |
|---|---|---|---|---|---|---|---|
| slow background=1e-11 | 401.8 | - | - | - | - | - | - |
| slow background=1e-10 | 79.42 | - | - | - | - | - | - |

| Row | Verdict |
|---|---|
| startup_settle | met on the schematic: 401.774 us (at most 1100) at slow background=1e-11; 2 values from 79.425 to 401.77 |

## startup at fast

`signoff sim signoff/ocore.toml startup --corner fast -j 1 --out build/records/power_up/startup-fast --at background=1e-11,1e-10` exited with status 0.

| Run | settle_us | cal_cycles | scan_start_us | scan_start_dim_us | early_valids | wrong_decisions | wrong_decisions_dim |
|---|---|---|---|---|---|---|---|
| fast background=1e-11 | 409.3 | - | - | - | - | - | - |
| fast background=1e-10 | 105.6 | - | - | - | - | - | - |

| Row | Verdict |
|---|---|
| startup_settle | met on the schematic: 409.318 us (at most 1100) at fast background=1e-11; 2 values from 105.6 to 409.32 |

## channel at tt

`signoff sim signoff/ocore.toml channel --corner tt -j 1 --out build/records/power_up/channel-tt` exited with status 0.

| Figure | tt |
|---|---|
| settle_us | - |
| cal_cycles | 53 |
| scan_start_us | 1178 |
| scan_start_dim_us | 1178 |
| early_valids | 0 |
| wrong_decisions | 0 |
| wrong_decisions_dim | 0 |

| Row | Verdict |
|---|---|
| cal_settle | met on the schematic: 53.004 cycles (at most 100) at tt |
| edge_decisions_tt | met on the schematic: 0 pixels (at most 0) at tt |
| edge_decisions | met on the schematic: 0 pixels (at most 0) at tt |
| supply_current | met on the schematic: 13.6827 uA (at most 18) at tt |
| vref_first_compare | met on the schematic: 0.09 mV (at most 1) at tt |
| cal_code_dim | met on the schematic: 0 codes (at most 0) at tt |
| edge_decisions_dim | met on the schematic: 0 pixels (at most 0) at tt |
| early_valids | met on the schematic: 0 pulses (at most 0) at tt |

## channel at slow

`signoff sim signoff/ocore.toml channel --corner slow -j 1 --out build/records/power_up/channel-slow` exited with status 0.

| Figure | slow |
|---|---|
| settle_us | - |
| cal_cycles | 53 |
| scan_start_us | 1178 |
| scan_start_dim_us | 1178 |
| early_valids | 0 |
| wrong_decisions | 0 |
| wrong_decisions_dim | 0 |

| Row | Verdict |
|---|---|
| cal_settle | met on the schematic: 53.0041 cycles (at most 100) at slow |
| edge_decisions_tt | met on the schematic: 0 pixels (at most 0) at slow |
| edge_decisions | met on the schematic: 0 pixels (at most 0) at slow |
| supply_current | met on the schematic: 13.6884 uA (at most 18) at slow |
| vref_first_compare | met on the schematic: 0.06 mV (at most 1) at slow |
| cal_code_dim | met on the schematic: 0 codes (at most 0) at slow |
| edge_decisions_dim | met on the schematic: 0 pixels (at most 0) at slow |
| early_valids | met on the schematic: 0 pulses (at most 0) at slow |

## channel at fast

`signoff sim signoff/ocore.toml channel --corner fast -j 1 --out build/records/power_up/channel-fast` exited with status 0.

| Figure | fast |
|---|---|
| settle_us | - |
| cal_cycles | 53 |
| scan_start_us | 1178 |
| scan_start_dim_us | 1178 |
| early_valids | 0 |
| wrong_decisions | 0 |
| wrong_decisions_dim | 0 |

| Row | Verdict |
|---|---|
| cal_settle | met on the schematic: 53.004 cycles (at most 100) at fast |
| edge_decisions_tt | met on the schematic: 0 pixels (at most 0) at fast |
| edge_decisions | met on the schematic: 0 pixels (at most 0) at fast |
| supply_current | met on the schematic: 14.2747 uA (at most 18) at fast |
| vref_first_compare | met on the schematic: 0.138 mV (at most 1) at fast |
| cal_code_dim | met on the schematic: 0 codes (at most 0) at fast |
| edge_decisions_dim | met on the schematic: 0 pixels (at most 0) at fast |
| early_valids | met on the schematic: 0 pulses (at most 0) at fast |
