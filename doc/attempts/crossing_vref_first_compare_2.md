# vref at the first compare at slow_high, attempt 2: a 72-cycle wait

With the receptor load in strong inversion (doc/attempts/placement_margin_8.md) the replica's
start-up undershoot is deeper, and the 56-cycle wait left vref 2.48 mV short at slow_high. A work
tree with WAIT_CYCLES = 72 (the logic bench's run_wait at 72, and the channel bench's done1 and
done2 16 us later) ran the channel bench there:

| Figure, slow_high | 56-cycle wait | 72-cycle wait |
|---|---|---|
| vref at the first compare less settled, first power-up | 2.48 mV | 0.30 mV |
| second power-up | 0.11 mV | 0.11 mV |
| cal_settle | 69 cycles | 85 cycles |
| wrong decisions, both power-ups | 0 | 0 |

Run: `signoff sim records/crossings.toml channel --corner slow_high -j 1` on the work tree,
extracted network, schematic elsewhere; the 56-cycle figures are from `make crossings`
(doc/crossing_runs.md). The change is not in the product yet: it also moves cal_offset's ramps
16 us later and needs the channel bench at tt, slow, fast and fast_low, the logic bench, the flow
and the records run again, which this attempt did not do.
