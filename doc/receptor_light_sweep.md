# Receptor loop over the light range

The receptor loop bench at each decade of light from 10 pA to 10 nA, at the three corners. out_v is the receptor output and pd_v the photodiode node. The phase margin and crossover are the loop's, by Tian's method, and the overshoot is that of a small light step in transient.

Written by `tools/record.py` from the runs below (schematic blocks, network from its extraction).

## receptor_loop at tt

`signoff sim signoff/ocore.toml receptor_loop --corner tt -j 1 --out build/records/receptor_sweep/receptor_loop-tt --at iph=1e-11,1e-10,1e-9,1e-8` exited with status 0.

| Run | out_v | pd_v | pd_dark_pa | phase_margin_deg | crossover_hz | step_overshoot_pct |
|---|---|---|---|---|---|---|
| tt iph=1e-11 | 0.6427 | 0.5361 | 0.008965 | 101.1 | 1054 | 0 |
| tt iph=1e-10 | 0.7144 | 0.5353 | 0.008965 | 103.7 | 1.067e+04 | 2.088e-05 |
| tt iph=1e-09 | 0.7865 | 0.5346 | 0.008937 | 102.5 | 1.083e+05 | 1.637e-07 |
| tt iph=1e-08 | 0.8593 | 0.5339 | 0.008937 | 59.44 | 7.198e+05 | 12.64 |

| Row | Verdict |
|---|---|
| receptor_stability | met on the schematic: 59.44 deg (at least 45) at tt iph=1e-08; 4 values from 59.44 to 103.72 |

## receptor_loop at slow

`signoff sim signoff/ocore.toml receptor_loop --corner slow -j 1 --out build/records/receptor_sweep/receptor_loop-slow --at iph=1e-11,1e-10,1e-9,1e-8` exited with status 0.

| Run | out_v | pd_v | pd_dark_pa | phase_margin_deg | crossover_hz | step_overshoot_pct |
|---|---|---|---|---|---|---|
| slow iph=1e-11 | 0.754 | 0.5651 | 0.001305 | 100.1 | 1046 | 4.218e-05 |
| slow iph=1e-10 | 0.8192 | 0.5645 | 0.001277 | 102.6 | 1.056e+04 | 3.375e-05 |
| slow iph=1e-09 | 0.8847 | 0.5638 | 0.001305 | 101.3 | 1.072e+05 | 3.592e-06 |
| slow iph=1e-08 | 0.9509 | 0.5632 | 0.001277 | 56.2 | 6.425e+05 | 15.37 |

| Row | Verdict |
|---|---|
| receptor_stability | met on the schematic: 56.2 deg (at least 45) at slow iph=1e-08; 4 values from 56.2 to 102.61 |

## receptor_loop at fast

`signoff sim signoff/ocore.toml receptor_loop --corner fast -j 1 --out build/records/receptor_sweep/receptor_loop-fast --at iph=1e-11,1e-10,1e-9,1e-8` exited with status 0.

| Run | out_v | pd_v | pd_dark_pa | phase_margin_deg | crossover_hz | step_overshoot_pct |
|---|---|---|---|---|---|---|
| fast iph=1e-11 | 0.4992 | 0.5037 | 1.327 | 102.1 | 1128 | 2.602e-05 |
| fast iph=1e-10 | 0.5774 | 0.5028 | 1.327 | 104.8 | 1.038e+04 | 2.01e-05 |
| fast iph=1e-09 | 0.6594 | 0.5019 | 1.327 | 103 | 1.052e+05 | 5.6e-06 |
| fast iph=1e-08 | 0.7426 | 0.501 | 1.327 | 56.89 | 6.656e+05 | 14.61 |

| Row | Verdict |
|---|---|
| receptor_stability | met on the schematic: 56.89 deg (at least 45) at fast iph=1e-08; 4 values from 56.89 to 104.77 |
