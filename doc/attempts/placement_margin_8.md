# Placement margin, attempt 8: the receptor load in strong inversion

The receptor's load went from w=2 l=4 to w=1 l=8. The area stays 8 um2, but at W/L 1/8 the load
runs at gm/ID 8 instead of 14 (tt, 200 nA), so the same threshold mismatch gives about 40% less
current mismatch, and the load's current mismatch moves pd and out together (design review R31).
The diode xprb and the level block's xtsrc and xtail follow at w=1 l=8, and the replica
follower's load at w=1 l=16 (half the diode's W/L by length, since w=0.5 l=8 carried 142 nA
instead of 100 nA). The vprb line keeps its gate area, so it still settles within the supply ramp,
where four times the area did not (doc/attempts/crossing_placement_3.md).

| Figure, slow, 30 samples | Attempt 6 (thr 9) | This attempt (thr 9) |
|---|---|---|
| least margin_mv | 0.78 mV (sample 14) | 1.06 mV (sample 14, pixel 9) |
| samples with margin_mv under 1 mV | 2 | 0 |
| next smallest | | 1.35 mV (sample 26, pixel 9) |
| right placements | 30 of 30 | 30 of 30 |

Run: `signoff sim signoff/ocore.toml placement --corner slow --samples 30 -j 2` on a work tree with
the change, extracted network, schematic elsewhere. receptor_loop kept 53.7 deg at 10 nA at fast,
and edge_light (spread 1.92 %, follower headroom 0.180 V) and level_loop (73.1 and 65.8 deg) at
slow and fast are as before. The change is kept, and the placement margin row is met at slow.
