# Placement at fast process and low supply

`make crossings` ran placement over 30 mismatch samples at fast_low (ff, 1.62 V, 70 C). 25 samples
placed the edge right, against the 28 that the placement row asks at slow, and the least margin
was -0.42 mV (doc/crossing_runs.md, extracted network). At slow_high (ss, 1.98 V, 0 C) 29 were
right with a least margin of -0.20 mV.

The likely cause, not yet checked at this corner, is the one behind the placement margin row at
slow: the spread of the threshold's half-width, which comes from the trim DAC's small pMOS mirror,
against lobes of 10 to 16 mV (doc/attempts/placement_margin_1 to 4). No fix is applied yet. A
larger mirror needs a faster unit line so that the DAC still settles within the 40-cycle wait.
The case stands in `signoff/pending` as crossing_placement.
