# Power-up: row settling and the first valid flag

startup releases the parked row on a 10:1 step on 10 pA and on 100 pA and gives the time after cal_done until every pixel stays within 0.5 mV of its final response. channel powers up on a 10:1 step on 100 pA and then, after a power cycle, on a 10:1 step on 10 pA. scan_start_us and scan_start_dim_us are the first valid flag of each, from the start of its supply ramp.

Written by `tools/record.py` from the runs below (schematic blocks, network from its extraction).

## startup at tt

`signoff sim signoff/ocore.toml startup --corner tt -j 1 --out build/records/power_up/startup-tt --at background=1e-11,1e-10` exited with status 0.

| Run | settle_us | cal_cycles | scan_start_us | scan_start_dim_us | early_valids | wrong_decisions | wrong_decisions_dim |
|---|---|---|---|---|---|---|---|
| tt background=1e-11 | 360.1 | - | - | - | - | - | - |
| tt background=1e-10 | 101.7 | - | - | - | - | - | - |

| Row | Verdict |
|---|---|
| startup_settle | met on the schematic: 360.123 us (at most 1400) at tt background=1e-11; 2 values from 101.65 to 360.12 |

## startup at slow

`signoff sim signoff/ocore.toml startup --corner slow -j 1 --out build/records/power_up/startup-slow --at background=1e-11,1e-10` exited with status 0.

| Run | settle_us | cal_cycles | scan_start_us | scan_start_dim_us | early_valids | wrong_decisions | wrong_decisions_dim |
|---|---|---|---|---|---|---|---|
| slow background=1e-11 | 409 | - | - | - | - | - | - |
| slow background=1e-10 | 94.74 | - | - | - | - | - | - |

| Row | Verdict |
|---|---|
| startup_settle | met on the schematic: 409.039 us (at most 1400) at slow background=1e-11; 2 values from 94.741 to 409.04 |

## startup at fast

`signoff sim signoff/ocore.toml startup --corner fast -j 1 --out build/records/power_up/startup-fast --at background=1e-11,1e-10` exited with status 0.

| Run | settle_us | cal_cycles | scan_start_us | scan_start_dim_us | early_valids | wrong_decisions | wrong_decisions_dim |
|---|---|---|---|---|---|---|---|
| fast background=1e-11 | 454.8 | - | - | - | - | - | - |
| fast background=1e-10 | 96.25 | - | - | - | - | - | - |

| Row | Verdict |
|---|---|
| startup_settle | met on the schematic: 454.754 us (at most 1400) at fast background=1e-11; 2 values from 96.248 to 454.75 |

## channel at tt

`signoff sim signoff/ocore.toml channel --corner tt -j 1 --out build/records/power_up/channel-tt` exited with status 0.

| Figure | tt |
|---|---|
| settle_us | - |
| cal_cycles | 53 |
| scan_start_us | 1478 |
| scan_start_dim_us | 1478 |
| early_valids | 0 |
| wrong_decisions | 0 |
| wrong_decisions_dim | 0 |

| Row | Verdict |
|---|---|
| cal_settle | met on the schematic: 53.004 cycles (at most 100) at tt |
| edge_decisions_tt | met on the schematic: 0 pixels (at most 0) at tt |
| edge_decisions | met on the schematic: 0 pixels (at most 0) at tt |
| supply_current | met on the schematic: 12.3119 uA (at most 18) at tt |
| vref_first_compare | met on the schematic: 0.1 mV (at most 1) at tt |
| cal_code_dim | met on the schematic: 0 codes (at most 0) at tt |
| edge_decisions_dim | met on the schematic: 0 pixels (at most 0) at tt |
| early_valids | met on the schematic: 0 pulses (at most 0) at tt |

## channel at slow

`signoff sim signoff/ocore.toml channel --corner slow -j 1 --out build/records/power_up/channel-slow` exited with status 0.

| Figure | slow |
|---|---|
| settle_us | - |
| cal_cycles | 53 |
| scan_start_us | 1478 |
| scan_start_dim_us | 1478 |
| early_valids | 0 |
| wrong_decisions | 0 |
| wrong_decisions_dim | 0 |

| Row | Verdict |
|---|---|
| cal_settle | met on the schematic: 53.0041 cycles (at most 100) at slow |
| edge_decisions_tt | met on the schematic: 0 pixels (at most 0) at slow |
| edge_decisions | met on the schematic: 0 pixels (at most 0) at slow |
| supply_current | met on the schematic: 12.1043 uA (at most 18) at slow |
| vref_first_compare | met on the schematic: 0.07 mV (at most 1) at slow |
| cal_code_dim | met on the schematic: 0 codes (at most 0) at slow |
| edge_decisions_dim | met on the schematic: 0 pixels (at most 0) at slow |
| early_valids | met on the schematic: 0 pulses (at most 0) at slow |

## channel at fast

`signoff sim signoff/ocore.toml channel --corner fast -j 1 --out build/records/power_up/channel-fast` exited with status 0.

| Figure | fast |
|---|---|
| settle_us | - |
| cal_cycles | 53 |
| scan_start_us | 1478 |
| scan_start_dim_us | 1478 |
| early_valids | 0 |
| wrong_decisions | 0 |
| wrong_decisions_dim | 0 |

| Row | Verdict |
|---|---|
| cal_settle | met on the schematic: 53.004 cycles (at most 100) at fast |
| edge_decisions_tt | met on the schematic: 0 pixels (at most 0) at fast |
| edge_decisions | met on the schematic: 0 pixels (at most 0) at fast |
| supply_current | met on the schematic: 13.0858 uA (at most 18) at fast |
| vref_first_compare | met on the schematic: 0.135 mV (at most 1) at fast |
| cal_code_dim | met on the schematic: 0 codes (at most 0) at fast |
| edge_decisions_dim | met on the schematic: 0 pixels (at most 0) at fast |
| early_valids | met on the schematic: 0 pulses (at most 0) at fast |
