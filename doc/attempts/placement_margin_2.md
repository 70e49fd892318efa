# Placement margin, attempt 2

The compare thresholds are thr times the DAC's LSB, and the LSB scales with the current of the trim
DAC's small pMOS mirror (xpref and xpsrc0 to xpsrc7, w=1 l=2). In the first attempt's logs the
half-width of the two thresholds ran from 4.8 to 7.2 mV (standard deviation 0.63 mV) against a
nominal 5.96 mV, more than the one-sided trim residual moves them. This attempt gave the mirror
four times the area (w=2 l=4) on top of the first attempt's followers.

| Figure, slow, 30 samples | Attempt 1 | Attempt 2 |
|---|---|---|
| right placements | 29 of 30 | 29 of 30 |
| least margin_mv | -0.57 mV | -0.35 mV |
| samples with margin_mv under 1 mV | 6 | 7 |
| least lobe_min_mv | 7.53 mV | 7.53 mV |
| greatest nonedge_max_mv | 5.06 mV | 5.06 mV |
| threshold half-width over the samples | 4.78 to 7.16 mV | 4.96 to 6.72 mV |
| standard deviation of the half-width | 0.63 mV | 0.42 mV |
| trimdac_settle, slow / tt / fast | 41 / 36 / 31 us | 85 / 74 / 58 us |

The placement figures are from the schematic, from
`signoff sim signoff/ocore.toml placement --corner slow --samples 30 -j 3`, and the half-widths
were read from each sample's compares in the same logs. The settling times of attempt 2 are from
`signoff sim signoff/ocore.toml trimdac_settle --corner CORNER`, and those of attempt 1 are the
ones in the trim unit line note.

The mirror change was taken back. Its larger gates doubled the settling of the DAC's unit line
after power-up, to twice the controller's 40-cycle wait, while the least margin rose by only
0.2 mV. A tighter LSB needs its current from a faster line, for example a larger bench current
into xdacb with the ratio taken down at the unit.
