# Receptor loop over the light range

The receptor loop bench at each decade of light from 10 pA to 10 nA, at the three corners. out_v is the receptor output and pd_v the photodiode node. The phase margin and crossover are the loop's, by Tian's method, and the overshoot is that of a small light step in transient.

Written by `tools/record.py` from the runs below (schematic blocks, network from its extraction).

## receptor_loop at tt

`signoff sim signoff/ocore.toml receptor_loop --corner tt -j 1 --out build/records/receptor_sweep/receptor_loop-tt --at iph=1e-11,1e-10,1e-9,1e-8` exited with status 0.

| Run | out_v | pd_v | pd_dark_pa | phase_margin_deg | crossover_hz | step_overshoot_pct |
|---|---|---|---|---|---|---|
| tt iph=1e-11 | 0.6276 | 0.5233 | 0.008937 | 98.2 | 754.6 | 1.798e-05 |
| tt iph=1e-10 | 0.6994 | 0.5225 | 0.00891 | 100 | 7585 | 2.886e-05 |
| tt iph=1e-09 | 0.7715 | 0.5218 | 0.00891 | 98.79 | 7.556e+04 | 4.073e-06 |
| tt iph=1e-08 | 0.8443 | 0.521 | 0.00891 | 62.36 | 5.557e+05 | 10.44 |

| Row | Verdict |
|---|---|
| receptor_stability | met on the schematic: 62.36 deg (at least 45) at tt iph=1e-08; 4 values from 62.36 to 100.01 |

## receptor_loop at slow

`signoff sim signoff/ocore.toml receptor_loop --corner slow -j 1 --out build/records/receptor_sweep/receptor_loop-slow --at iph=1e-11,1e-10,1e-9,1e-8` exited with status 0.

| Run | out_v | pd_v | pd_dark_pa | phase_margin_deg | crossover_hz | step_overshoot_pct |
|---|---|---|---|---|---|---|
| slow iph=1e-11 | 0.7381 | 0.5515 | 0.001277 | 97.42 | 744.5 | 0 |
| slow iph=1e-10 | 0.8033 | 0.5509 | 0.001277 | 99.13 | 7468 | 2.179e-05 |
| slow iph=1e-09 | 0.8688 | 0.5503 | 0.001277 | 97.91 | 7.436e+04 | 6.918e-06 |
| slow iph=1e-08 | 0.9352 | 0.5496 | 0.001277 | 59.82 | 5.095e+05 | 12.49 |

| Row | Verdict |
|---|---|
| receptor_stability | met on the schematic: 59.82 deg (at least 45) at slow iph=1e-08; 4 values from 59.82 to 99.13 |

## receptor_loop at fast

`signoff sim signoff/ocore.toml receptor_loop --corner fast -j 1 --out build/records/receptor_sweep/receptor_loop-fast --at iph=1e-11,1e-10,1e-9,1e-8` exited with status 0.

| Run | out_v | pd_v | pd_dark_pa | phase_margin_deg | crossover_hz | step_overshoot_pct |
|---|---|---|---|---|---|---|
| fast iph=1e-11 | 0.4842 | 0.491 | 1.327 | 99.04 | 818.6 | 2.464e-05 |
| fast iph=1e-10 | 0.5624 | 0.4901 | 1.327 | 100.9 | 7452 | 1.237e-06 |
| fast iph=1e-09 | 0.6445 | 0.4892 | 1.327 | 99.37 | 7.392e+04 | 5.145e-06 |
| fast iph=1e-08 | 0.7278 | 0.4884 | 1.327 | 60.16 | 5.262e+05 | 12.16 |

| Row | Verdict |
|---|---|
| receptor_stability | met on the schematic: 60.16 deg (at least 45) at fast iph=1e-08; 4 values from 60.16 to 100.91 |
