# Placement margin, attempt 3

Three changes since the first attempt, all kept: the trim DAC adds half a unit on outn during the
search, so the residual is centred on the trimmed zero; the network is simulated from its drawn
layout's extraction (capacitance only); and the compares come after six settling cycles, as the
controller now takes them (settle = 6).

| Figure, slow, 30 samples | Value |
|---|---|
| right placements | 30 of 30 |
| least margin_mv | 0.17 mV |
| samples with margin_mv under 1 mV | 7 |
| least lobe_min_mv | 8.75 mV |
| greatest nonedge_max_mv | 5.37 mV |
| window (least lobe less greatest non-edge) | 3.39 mV |
| read-out gain from the compares | 4.38 to 4.51 |

Run: `signoff sim signoff/ocore.toml placement --corner slow --samples 30 -j 4`, extracted network,
schematic read-out. The window now exceeds 3 mV, but the margin row is still missed. At thr = 7
(5.96 mV at slow) the threshold sits 0.6 mV above the greatest non-edge response and 2.8 mV
under the weakest lobe, so the margin is lost on the neighbour's side.
