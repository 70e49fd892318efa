# Runs at the crossings of the corner ranges

The three signoff corners pair the slow process with the low supply and cold, and the fast process
with the high supply and hot. The short benches were also run once, outside CI, with the supply at
the other end of its range, as `signoff sim signoff/ocore.toml BENCH --corner C --at vdd=V`
(schematic). Every row that those benches carry was met.

| Bench | fast, 1.62 V, 70 C | slow, 1.98 V, 0 C |
|---|---|---|
| edge_light: edge_spread, edge_falloff | 10.4 %, 1.55 % | 4.25 %, 1.31 % |
| edge_light: gate_min, vsrc_headroom | 0.727 V, 0.447 V | 0.642 V, 0.190 V |
| edge_light: flat_offset | 0.0030 mV | 0.0025 mV |
| receptor_loop: lower phase margin (10 nA) | 55.1 deg | 59.9 deg |
| level_loop: phase margin, vref | 88.6 deg, 1.130 V | 91.3 deg, 1.360 V |
| readout_dc: gain | 3.93 | 4.49 |

The passives at the other corner from the transistors, and the channel, cal_offset and placement
benches at these crossings, are recorded by `make crossings` in the runs at the crossings note.
