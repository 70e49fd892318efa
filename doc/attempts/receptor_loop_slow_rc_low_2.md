# Receptor loop at slow_rc_low, attempt 2: MiM at 4.75 x 4.75 um

The Miller capacitor at 4.75 x 4.75 um (about 49 fF, 40 fF at the low cap corner), with the
50 fF wire load on out of attempt 1.

| Corner | margin at 10 pA | margin at 10 nA | overshoot at 10 nA | crossover at 10 pA |
|---|---|---|---|---|
| slow_rc_low | 99.94 deg | 51.23 deg | 19.4% | 1029 Hz |
| tt | 98.8 deg | 60.04 deg | 12.2% | 817 Hz |
| slow | 97.97 deg | 57.61 deg | 14.2% | 807 Hz |
| fast | 99.68 deg | 57.87 deg | 13.9% | 884 Hz |

Runs: `signoff sim records/crossings.toml receptor_loop --corner slow_rc_low --at iph=1e-11,1e-8`
and `signoff sim signoff/ocore.toml receptor_loop --corner C --at iph=1e-11,1e-8`, schematic.
The aim is met, but with 100 fF on out, the upper end of the wiring estimate, slow_rc_low falls to
50.04 deg at 10 nA. Startup settle_us at tt is 462 us (`signoff sim signoff/ocore.toml startup
--corner tt`). The size leaves no room for the wiring estimate, so it is not kept.
