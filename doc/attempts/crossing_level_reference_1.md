# Level reference at slow_rc_low, attempt 1

The level loop now holds vsrc at its own target, vtgt = UT ln 320 from two weak-inversion
devices on one gate, and vref is the replica follower's output, so no resistor sets the level
(design review P3, R26, R32). The replica receptor is parked on vsrc until the logic's run output
rises at reset release, and its follower's load hangs on the receptor load reference, so vref is
settled at the search (doc/failures/level_target_slow_bias_line.md and
level_replica_follower_load.md give the two faults met on the way).

| Figure | slow_rc_low before | slow_rc_low now | fast_low now |
|---|---|---|---|
| vsrc (vsrc_headroom, at least 0.1 V) | 0.3 mV | 0.150 V | 0.179 V |
| vref | 1.018 V | 1.341 V | 0.799 V |
| follower_headroom (at least 0.15 V) | | 0.180 V | 0.693 V |
| level_stability, phase margin | no crossover | 66.7 deg | 66.1 deg |
| edge_spread | 2.0 % | 1.91 % | 4.52 % |
| readout_gain (3.7 to 4.9) | | 4.01 | 3.84 |

Runs: `signoff sim records/crossings.toml BENCH --corner C -j 1` for edge_light, level_loop and
readout_dc at slow_rc_low and fast_low, extracted network, schematic elsewhere, on the working
tree of this change. The figures before are those of doc/crossing_runs.md. The level no longer
moves with the resistor corner: slow_rc_low gives the same vsrc and vref as slow. The case is
mended and leaves `signoff/pending`. The full `make crossings` record was started on this netlist
but stopped before it finished, to leave the machine to the channel runs, so doc/crossing_runs.md
still shows the earlier level block.
