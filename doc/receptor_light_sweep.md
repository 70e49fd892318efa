# Receptor loop over the light range

The receptor loop bench at each decade of light from 10 pA to 10 nA, at the three corners. out_v is the receptor output and pd_v the photodiode node. The phase margin and crossover are the loop's, by Tian's method, and the overshoot is that of a small light step in transient.

Written by `tools/record.py` from the runs below (schematic blocks, network from its extraction).

## receptor_loop at tt

`signoff sim signoff/ocore.toml receptor_loop --corner tt -j 1 --out build/records/receptor_sweep/receptor_loop-tt --at iph=1e-11,1e-10,1e-9,1e-8` exited with status 0.

| Run | out_v | pd_v | pd_dark_pa | phase_margin_deg | crossover_hz | step_overshoot_pct |
|---|---|---|---|---|---|---|
| tt iph=1e-11 | 0.6479 | 0.5117 | 0.00891 | 118.1 | 981.3 | 5.203e-05 |
| tt iph=1e-10 | 0.7151 | 0.511 | 0.00891 | 134.7 | 1.247e+04 | 3.004e-05 |
| tt iph=1e-09 | 0.783 | 0.5104 | 0.00891 | 125.5 | 2.316e+05 | 6.615e-07 |
| tt iph=1e-08 | 0.8529 | 0.5097 | 0.008882 | 71.09 | 5.353e+05 | 3.509 |

| Row | Verdict |
|---|---|
| receptor_stability | met on the schematic: 71.09 deg (at least 45) at tt iph=1e-08; 4 values from 71.09 to 134.74 |

## receptor_loop at slow

`signoff sim signoff/ocore.toml receptor_loop --corner slow -j 1 --out build/records/receptor_sweep/receptor_loop-slow --at iph=1e-11,1e-10,1e-9,1e-8` exited with status 0.

| Run | out_v | pd_v | pd_dark_pa | phase_margin_deg | crossover_hz | step_overshoot_pct |
|---|---|---|---|---|---|---|
| slow iph=1e-11 | 0.7508 | 0.5425 | 0.001277 | 117.1 | 995.4 | 0.0001544 |
| slow iph=1e-10 | 0.812 | 0.5419 | 0.001277 | 133.1 | 1.233e+04 | 1.867e-05 |
| slow iph=1e-09 | 0.8739 | 0.5413 | 0.001277 | 126.5 | 2.288e+05 | 1.646e-06 |
| slow iph=1e-08 | 0.938 | 0.5407 | 0.001277 | 69.33 | 5.1e+05 | 5.227 |

| Row | Verdict |
|---|---|
| receptor_stability | met on the schematic: 69.33 deg (at least 45) at slow iph=1e-08; 4 values from 69.33 to 133.09 |

## receptor_loop at fast

`signoff sim signoff/ocore.toml receptor_loop --corner fast -j 1 --out build/records/receptor_sweep/receptor_loop-fast --at iph=1e-11,1e-10,1e-9,1e-8` exited with status 0.

| Run | out_v | pd_v | pd_dark_pa | phase_margin_deg | crossover_hz | step_overshoot_pct |
|---|---|---|---|---|---|---|
| fast iph=1e-11 | 0.5155 | 0.4764 | 1.327 | 118.8 | 1023 | 4.307e-05 |
| fast iph=1e-10 | 0.5886 | 0.4755 | 1.327 | 135.3 | 1.187e+04 | 1.432e-05 |
| fast iph=1e-09 | 0.6657 | 0.4747 | 1.327 | 123.4 | 2.101e+05 | 4.405e-06 |
| fast iph=1e-08 | 0.745 | 0.4739 | 1.327 | 69.1 | 4.805e+05 | 4.539 |

| Row | Verdict |
|---|---|
| receptor_stability | met on the schematic: 69.1 deg (at least 45) at fast iph=1e-08; 4 values from 69.1 to 135.27 |
