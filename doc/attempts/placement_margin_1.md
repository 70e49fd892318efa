# Placement margin, attempt 1

The network and replica followers were given four times the area of the committed sizing of the
network sizing note: input w=50 l=8 (400 um2) and load w=24 l=16 (384 um2), the load keeping the
isf diode's W/L of 1.5. network_follower and level_follower were changed alike. The placement bench
now compares at the controller's instants with two settling cycles (settle = 2), so its figures
are not directly comparable with the 1.57 mV window of the earlier bench.

| Figure, slow, 30 samples | Value |
|---|---|
| right placements | 29 of 30 |
| least margin_mv | -0.57 mV (sample 10, pixel 9 at the positive compare) |
| samples with margin_mv under 1 mV | 6 |
| least lobe_min_mv | 7.53 mV |
| greatest nonedge_max_mv | 5.06 mV |
| window (least lobe less greatest non-edge) | 2.47 mV |
| read-out gain from the compares | 4.39 to 4.50 |

Every figure is from the schematic, from
`signoff sim signoff/ocore.toml placement --corner slow --samples 30 -j 3`. The placement row is
met and the margin row (at least 1 mV in every sample) is not. Most of the weakest compares are the
positive compare of pixel 9 (nominally about 3 mV). The failing sample put pixel 9 at 5.06 mV
against an effective threshold of 4.49 mV.

The effective thresholds were read from the same logs (each compare's input less its output over
the gain). Their centre lies between -1.04 and +0.28 mV (mean about -0.4 mV), which is the
one-sided trim residual. Their half-width, nominally 7 LSB or 5.96 mV, runs from 4.8 to 7.2 mV
over the samples. That spread comes from the DAC's unit mismatch at code +/- 7, where several bits
switch, and it moves the positive threshold (4.1 to 6.8 mV) more than the residual does.
