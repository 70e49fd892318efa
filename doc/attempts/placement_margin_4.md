# Placement margin, attempt 4

The threshold was moved from 7 to 8 LSB (6.82 mV at slow), nearer the middle of the window of the
third attempt (5.37 to 8.75 mV), on the same netlist.

| Figure, slow, 30 samples | Value |
|---|---|
| right placements | 30 of 30 |
| least margin_mv | 0.64 mV (one sample) |
| samples with margin_mv under 1 mV | 1 |
| least lobe_min_mv | 8.75 mV |
| greatest nonedge_max_mv | 5.37 mV |

Run: `signoff sim signoff/ocore.toml placement --corner slow --samples 30 -j 4`, extracted network,
schematic read-out. thr = 8 is kept as the channel's threshold, and the channel bench uses it too.
The margin row stays open at 0.64 mV. A threshold centred in the window would leave about 1.7 mV
on either side, but the spread of the half-width, which the DAC's small pMOS mirror sets (see the
second attempt), takes most of it. A larger mirror needs a faster unit line to keep the DAC
settled within the controller's 40-cycle wait.
