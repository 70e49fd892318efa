# Threshold half-width, attempt 2: a larger diode bank and copy bank

On attempt 1, the idac diode in spice/bias.spice went from 10 to 20 units of w=1 l=8 (160 um2), so
each carries 3 nA, and the DAC's copy bank from 16 to 32 units (256 um2) at the same 3 nA, which
keeps 96 nA into the pMOS mirror. Both banks doubled in area, which should take about 30 % off the
copy-against-diode term.

| Figure, slow, 30 samples, thr 9 | Attempt 1 | This attempt (another draw) |
|---|---|---|
| half_width_positive_mv, sigma (range) | 0.259 mV (6.72 to 7.71) | 0.384 mV (6.52 to 8.17) |
| half_width_negative_mv, sigma (range) | 0.312 mV (6.90 to 8.39) | 0.365 mV (6.96 to 8.36) |
| mean of the two, sigma | 0.188 mV | 0.191 mV |
| half their difference, sigma | 0.216 mV | 0.322 mV |
| unit current at code 32, sigma over its mean (trimdac_settle, 30 samples) | 2.55 % | 1.93 % |
| trimdac_settle, tt / slow / fast | 26.5 / 30.0 / 21.8 us | 29.7 / 34.0 / 24.5 us |

Runs as in attempt 1, on the flat-field run of receptor_share_2.md. The ten added diode devices
sit in the bias block, ahead of every other block in the channel's netlist, so this run draws the
mismatch of the read-out and the pixels afresh. That is what moved half the difference of the two
half-widths, which carries the read-out's residual after trim and its offset between the
calibration's common mode and the scan's: 0.32 mV is more than a uniform residual of half an LSB
can give. The chain's own part stayed at 0.19 mV, while the unit current's spread, which sees
only the chain and the code-32 units, fell from 2.55 to 1.93 %.

The banks are kept, since the unit spread falls and the line still settles 6 us inside the wait
at slow. The one-sided half-widths miss the 0.2 mV aim on this draw by more than before.
