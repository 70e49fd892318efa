# Receptor loop at slow_rc_low, attempt 3: MiM at 5 x 5 um

The Miller capacitor at 5 x 5 um (about 54 fF, 45 fF at the low cap corner and 63 fF at the high
one), with the 50 fF wire load on out of attempt 1. The change is kept.

| Corner | margin at 10 pA, before | after | margin at 10 nA, before | after | overshoot at 10 nA, before | after |
|---|---|---|---|---|---|---|
| slow_rc_low | 102.58 deg | 99.25 deg | 46.45 deg | 53.24 deg | 23.6% | 17.8% |
| fast_rc_high | 99.84 deg | 97.33 deg | 60.58 deg | 67.21 deg | 11.8% | 6.9% |
| tt | 101.12 deg | 98.2 deg | 55.61 deg | 62.36 deg | 15.6% | 10.4% |
| slow | 100.13 deg | 97.42 deg | 52.37 deg | 59.82 deg | 18.5% | 12.5% |
| fast | 102.07 deg | 99.04 deg | 53.65 deg | 60.16 deg | 17.2% | 12.2% |

Runs: `signoff sim records/crossings.toml receptor_loop --corner C --at iph=1e-11,1e-8` for
slow_rc_low and fast_rc_high, and `signoff sim signoff/ocore.toml receptor_loop --corner C --at
iph=1e-11,1e-8` for the others, schematic. "Before" is the 4 x 4 um capacitor with no wire load.
With 100 fF on out the margin at 10 nA and slow_rc_low is 51.96 deg. The dark current is unchanged
(pd_dark_pa 1.33 pA at fast), and so are every edge_light row and its figures at tt, slow and fast
(`signoff sim signoff/ocore.toml edge_light --corner C`), since the change is only capacitance.

The larger capacitor splits the poles further, so the 10 nA crossover falls (685 to 567 kHz at
slow_rc_low) while the output pole rises. It also lowers the 10 pA crossover by about 30% (1055 to
755 Hz at tt), which is what slows the dim pixels after the release.

| startup settle_us | tt | slow | fast | slow_rc_low |
|---|---|---|---|---|
| before | 255.75 us (pixel 4) | 251.76 us (pixel 4) | 343.11 us (pixel 8) | 531.41 us (pixel 4) |
| after | 523.36 us (pixel 8) | 482.69 us (pixel 8) | 343.11 us (pixel 8) | 283.18 us (pixel 4) |

Runs: `signoff sim signoff/ocore.toml startup --corner C` and `signoff sim records/crossings.toml
startup --corner slow_rc_low`, schematic receptors and extracted network. At tt and slow the last
pixel to settle is now pixel 8, on the bright side of the step, whose smoothed output leans on the
10 pA neighbours. At tt its raw minus smoothed is left about 1.8 mV low (0.3 mV before) by the
jump that every pixel shows about 180 us after the release, and it creeps back with the dim
loop's time constant of about 200 us (a rerun of the bench's run.sp with the pixel 7 and 8
differences written out). The figure does
not grow steadily with the capacitance, as slow_rc_low got faster, so it should be read against the
7000 us hold rather than as a trend.

A series resistor in the Miller branch was not tried. To put its zero near the 10 nA crossover
it would need a few megaohms, several millimetres of res_high_po in every pixel, and it would
follow the resistor corner, which is low at slow_rc_low as well.
