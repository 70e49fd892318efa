# vref at the first compare at slow_high, attempt 1: a 56-cycle wait

The logic's wait before the search went from 40 to 56 cycles (WAIT_CYCLES in rtl/ocore_ctrl.sv),
so the replica receptor has 16 us more to climb back from its start-up undershoot at its own
300 pA (doc/failures/replica_start_slow_high.md).

| Corner | 40-cycle wait | 56-cycle wait |
|---|---|---|
| slow_high, first power-up | 2.61 mV | 0.32 mV |
| slow_high, second power-up | 0.08 mV | 0.11 mV |
| fast_low, first power-up | 0.15 mV | 0.11 mV |

Runs: `make crossings` (channel at fast_low and slow_high, extracted network, schematic elsewhere)
before and after the change; the second figures are from the vref_settling lines of the runs'
logs in build/records/crossings. The row is met at both supply crossings and at tt, slow and fast
(`make power-up`: 0.12, 0.13 and 0.16 mV), and calibration takes 69 cycles against 100.

With the receptor load later moved to strong inversion (doc/attempts/placement_margin_8.md) the
miss came back at slow_high, 2.48 mV (doc/failures/replica_start_slow_high.md).
