# Receptor loop over the light range

The receptor loop bench at each decade of light from 10 pA to 10 nA, at the three corners. out_v is the receptor output and pd_v the photodiode node. The phase margin and crossover are the loop's, by Tian's method, and the overshoot is that of a small light step in transient.

Written by `tools/record.py` from the runs below (schematic blocks, network from its extraction).

## receptor_loop at tt

`signoff sim signoff/ocore.toml receptor_loop --corner tt -j 1 --out build/records/receptor_sweep/receptor_loop-tt --at iph=1e-11,1e-10,1e-9,1e-8` exited with status 0.

| Run | out_v | pd_v | pd_dark_pa | phase_margin_deg | crossover_hz | step_overshoot_pct |
|---|---|---|---|---|---|---|
| tt iph=1e-11 | 0.7513 | 0.6285 | 0.009132 | 101.2 | 1064 | 0.0001012 |
| tt iph=1e-10 | 0.8226 | 0.6277 | 0.009132 | 103.8 | 1.077e+04 | 2.459e-05 |
| tt iph=1e-09 | 0.8942 | 0.627 | 0.009104 | 103 | 1.101e+05 | 1.137e-06 |
| tt iph=1e-08 | 0.9667 | 0.6262 | 0.009132 | 55.9 | 7.275e+05 | 15.43 |

| Row | Verdict |
|---|---|
| receptor_stability | met on the schematic: 55.9 deg (at least 45) at tt iph=1e-08; 4 values from 55.9 to 103.84 |

## receptor_loop at slow

`signoff sim signoff/ocore.toml receptor_loop --corner slow -j 1 --out build/records/receptor_sweep/receptor_loop-slow --at iph=1e-11,1e-10,1e-9,1e-8` exited with status 0.

| Run | out_v | pd_v | pd_dark_pa | phase_margin_deg | crossover_hz | step_overshoot_pct |
|---|---|---|---|---|---|---|
| slow iph=1e-11 | 0.6209 | 0.4522 | 0.001082 | 100.1 | 1036 | 1.105e-05 |
| slow iph=1e-10 | 0.6865 | 0.4515 | 0.001055 | 102.6 | 1.046e+04 | 1.587e-05 |
| slow iph=1e-09 | 0.7524 | 0.4508 | 0.001082 | 101.7 | 1.061e+05 | 9.651e-07 |
| slow iph=1e-08 | 0.8191 | 0.4502 | 0.001055 | 56.09 | 7.088e+05 | 15.35 |

| Row | Verdict |
|---|---|
| receptor_stability | met on the schematic: 56.09 deg (at least 45) at slow iph=1e-08; 4 values from 56.09 to 102.59 |

## receptor_loop at fast

`signoff sim signoff/ocore.toml receptor_loop --corner fast -j 1 --out build/records/receptor_sweep/receptor_loop-fast --at iph=1e-11,1e-10,1e-9,1e-8` exited with status 0.

| Run | out_v | pd_v | pd_dark_pa | phase_margin_deg | crossover_hz | step_overshoot_pct |
|---|---|---|---|---|---|---|
| fast iph=1e-11 | 0.9097 | 0.8539 | 1.328 | 102.4 | 1183 | 5.539e-05 |
| fast iph=1e-10 | 0.9865 | 0.8531 | 1.328 | 105.2 | 1.078e+04 | 1.484e-05 |
| fast iph=1e-09 | 1.067 | 0.8522 | 1.328 | 104.4 | 1.101e+05 | 3.14e-06 |
| fast iph=1e-08 | 1.149 | 0.8514 | 1.328 | 55.12 | 7.066e+05 | 15.97 |

| Row | Verdict |
|---|---|
| receptor_stability | met on the schematic: 55.12 deg (at least 45) at fast iph=1e-08; 4 values from 55.12 to 105.15 |
