# Receptor dark current, attempt 2: smaller feedback device at the same W/L

xfb at w=12 l=0.6 nf=2 (shared source), W/L 20 as before but 7.2 um2 of gate in place of 20.

| Corner | pd_dark_pa | vsrc_v (receptor_loop) | lower phase margin |
|---|---|---|---|
| tt | 0.0070 | 0.288 | 51.8 deg |
| slow | 0.0011 | 0.097 | 53.2 deg |
| fast | 1.09 | 0.536 | 50.0 deg |

Run: `signoff sim signoff/ocore.toml receptor_loop --corner C`, schematic. Still above 1 pA at
fast, and the short channel costs about 10 mV of vsrc at slow and 7 degrees of margin, while the
smaller gate raises the receptor's offset sigma by about 1.7 times. Not kept.
