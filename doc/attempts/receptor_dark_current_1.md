# Receptor dark current, attempt 1: shared source on pd

The feedback device xfb was split into two fingers of 10 um around one shared source on pd
(w=20 l=1 nf=2, as=2.9 ps=20.58 in place of as=5.8 ps=40.58). W/L and gate area are unchanged, so
the stack headroom, the loop and the receptor's mismatch stay where they were.

| Corner | pd_dark_pa before | pd_dark_pa after | decade_10p_mv after | lower phase margin after |
|---|---|---|---|---|
| tt | 0.023 | 0.0092 | 71.17 | 58.1 deg |
| slow | 0.0015 | 0.0012 | 65.46 | 59.0 deg |
| fast | 2.85 | 1.33 | 76.59 | 56.9 deg |

Run: `signoff sim signoff/ocore.toml receptor_loop --corner C` with gmin = 1e-15 S, schematic.
The aim of 1 pA at fast is not met. The change is kept.

A run with the source junction removed from xfb (as=0 ps=0, a probe only, not a design) gave
0.70 pA at fast, which is the 1 x 1 um photodiode alone. So the feedback source may add at most
0.3 pA, and its leakage is set by the gate-edge perimeter, which is W however the fingers are
arranged.
