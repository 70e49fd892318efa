# Placement margin, attempt 5

The level block now holds vsrc at its own target and takes vref from the replica follower (design
review P3, R26, R32). On that netlist this attempt sized the trim DAC's whole ratio chain for the
threshold's spread (design review R29): eight copies of the xdacb diode (64 um2, 48 nA) into a
pMOS mirror of W/L 1 devices of 16 um2, whose eight outputs put 384 nA into a local diode of 96
units, so each unit still carries about 4 nA. Before, one copy fed 2 um2 pMOS devices at 6 nA and
48 nA went into 12 units.

| Figure, slow, 30 samples, thr 8 | New level, old chain | New level, new chain |
|---|---|---|
| right placements | 30 of 30 | 28 of 30 |
| least margin_mv | 0.31 mV | -0.08 mV |
| samples with margin_mv under 1 mV | 6 | 5 |
| threshold half-width, mean | 6.91 mV | 6.72 mV |
| standard deviation of the half-width | 0.67 mV | 0.28 mV |
| trimdac_settle at slow | 41 us (CI before) | 26 us |

Runs: `signoff sim signoff/ocore.toml placement --corner slow --samples 30 -j 2` on the working
tree with each chain, extracted network, schematic elsewhere, and `signoff sim signoff/ocore.toml
trimdac_settle --corner slow`. The half-widths are the mean over the 16 pixels of each compare's
input less its output over the read-out gain, read from each sample's compares by a short script
that is not kept in the project.

The chain cut the half-width's spread from 0.67 to 0.28 mV and settles sooner, but it also moved
the mean threshold 0.19 mV lower, toward pixel 9, the bright-side neighbour, whose response reaches
6.51 mV in sample 14. Both misses are pixel 9's positive compare. The window at thr 8 sits closer
to the neighbour than to the weakest lobe (10.2 mV), so a tighter threshold only helps once it is
centred. The chain was kept out of the product for this attempt; the next one centres it.
