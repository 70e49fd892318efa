# Placement at the supply crossings, attempt 1

The level block was changed for the level reference case (doc/attempts/crossing_level_reference_1.md):
vsrc is held at its own target and vref comes from the replica follower, so the read-out's common
mode at fast_low fell from the resistor's level to 0.80 V. The trim chain and thr 8 were as before.
`make crossings` was started on that netlist and stopped before it finished, to leave the machine
to the channel runs, so these figures cover only the samples that had run:

| Figure | fast_low before | fast_low, this netlist | slow_high before | slow_high, this netlist |
|---|---|---|---|---|
| samples run | 30 | 24 | 30 | 10 |
| right placements | 25 | 24 of 24 | 29 | 9 of 10 |
| least margin_mv | -0.42 mV | 0.01 mV | -0.20 mV | -0.94 mV |
| samples with margin_mv under 1 mV | | 6 | | 1 |
| standard deviation of the half-width | | 0.59 mV | | 0.84 mV |

Runs: `signoff sim records/crossings.toml placement --corner C --samples 30 -j 2`, started by
`make crossings` into build/records/crossings, extracted network, schematic elsewhere. The
figures before are those of doc/crossing_runs.md. The half-widths are read as in
doc/attempts/placement_margin_5.md. fast_low improved; slow_high did not, and the miss there is,
as at slow, a threshold spread and a neighbour that no level can move. The product has since taken
the sized trim chain and thr 9 (doc/attempts/placement_margin_6.md), which these runs do not cover;
the next step is `make crossings` on that netlist.
