# Receptor loop at slow_rc_low, attempt 1: MiM at 4.5 x 4.5 um

The receptor's out now carries an estimated 50 fF of wiring to its two follower inputs (cout in
spice/receptor.spice, about 500 um at 0.1 fF/um for an end pixel). With the Miller capacitor at
4 x 4 um that load alone takes the margin at 10 nA and slow_rc_low from 46.45 to 45.24 deg, with
24.6% overshoot. This attempt widens the Miller capacitor to 4.5 x 4.5 um (about 43 fF, 36 fF at
the low cap corner).

| Corner | margin at 10 pA | margin at 10 nA | overshoot at 10 nA | crossover at 10 pA |
|---|---|---|---|---|
| slow_rc_low | 100.7 deg | 49.21 deg | 21.2% | 1118 Hz |
| tt | 99.47 deg | 57.65 deg | 14.1% | 887 Hz |
| slow | 98.6 deg | 55.34 deg | 16.1% | 878 Hz |
| fast | 100.4 deg | 55.54 deg | 15.7% | 956 Hz |

Runs: `signoff sim records/crossings.toml receptor_loop --corner slow_rc_low --at iph=1e-11,1e-8`
and `signoff sim signoff/ocore.toml receptor_loop --corner C --at iph=1e-11,1e-8`, schematic.
The 50 deg aim at slow_rc_low is missed by 0.8 deg, so the size is not kept.
