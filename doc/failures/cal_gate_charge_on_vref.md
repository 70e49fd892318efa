# vref upset by the read-out's gates at the search's first compare

The channel bench prints vref at the search's first compare and at the end of the power-up hold,
and the project row vref_first_compare holds their difference at 1 mV or less (design review
R26). With the replica settled inside the 40-cycle wait, the channel bench still gave 11.1 mV at
tt, 7.7 mV at slow and 12.0 mV at fast, while the startup bench, which has no read-out clock and
holds cal low, had vref within 0.2 mV of its settled value by then.

## Cause

The controller raised cal at the end of the wait, one cycle before the first compare. Until then
the read-out's pair gates follow the multiplexer buses, which carry the parked row's level,
about 0.21 V at tt against vref's 1.10 V. When cal ties both gates to vref, the charge that they
take pulls vref down by about 90 mV, and the replica follower's gate-source capacitance carries
the step onto the replica receptor's output, whose loop overshoots and then comes back with a
time constant of about 6 us at 300 pA. A copy of the channel bench stopped at 300 us (`signoff
sim` with the bench's own control block replaced by vref prints, a probe not kept) gave, after
cal rose at 56 us:

| Corner | 1 us after cal | 3 us after | 12 us after | settled |
|---|---|---|---|---|
| tt | +11.1 mV | -2.5 mV | -0.7 mV | 1.0992 V |
| slow | +7.7 mV | -3.4 mV | -0.9 mV | 1.3411 V |
| fast | +12.0 mV | -2.1 mV | -0.6 mV | 0.7956 V |

## Fix

The controller raises cal in the first cycle of the wait, one cycle after run, so the gates take
their charge from vref while the replica is still coming up from its park, and the wait of 40
cycles covers both. Calibration still ends 53 cycles after reset release. The logic bench checks
it (cal_lead: cal high from the cycle after run until cal_done; run_wait: the first compare at
least 40 cycles after run). The channel bench now finds the first compare from the logic's own
lines: the search's first decision always raises d4, one period after that compare's clock edge.

The same probe on the new logic gave vref at the first compare 0.2 mV (tt), 0.9 mV (slow) and
0.3 mV (fast) under the settled value; what is left is the replica's own approach from below.
`signoff sim signoff/ocore.toml channel --corner slow` (extracted network, schematic elsewhere)
then printed vref_first_compare 0.78 mV, with cal_cycles 53, code_shift 0, 0 wrong decisions on
both power-ups and idd 12.09 uA.
