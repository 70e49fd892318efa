# Receptor dark current, attempt 3: feedback device at W = 8 um

xfb at w=8 l=1 nf=2 (shared source), which puts the source's gate edge under the 0.3 pA that the
photodiode leaves.

| Corner | pd_dark_pa | vsrc_v (receptor_loop) | lower phase margin |
|---|---|---|---|
| slow | 0.0010 | 0.087 | 53.6 deg |
| fast | 0.96 | 0.516 | 50.1 deg |

Run: `signoff sim signoff/ocore.toml receptor_loop --corner C`, schematic. The aim is met at
fast, but W/L 8 lowers vsrc at slow by 20 mV and the 8 um2 gate raises the feedback device's
offset sigma from about 1.2 to 1.9 mV. That offset goes straight into each pixel's output, and the
placement row at slow has no margin to give, so the change is not kept.

The three attempts leave the dark current at 1.33 pA at fast with attempt 1. A lower figure needs a
smaller photodiode junction (0.70 pA on its own at 1 x 1 um) or a feedback device narrower than
about 9 um, which the stack headroom and the placement row do not allow.
