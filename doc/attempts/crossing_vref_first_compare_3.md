# vref at the first compare at slow_high, attempt 3: the replica on 3 nA

The replica receptor's approach after its release is set by its own photocurrent, which moves the
Miller capacitance between its output and the photodiode node (doc/failures/replica_start_slow_high.md).
The bench current into ilvl went from 300 pA to 3 nA, so the time constant of the approach falls
from about 6.6 us to about 0.7 us. vref rises by about one receptor slope, 66 mV at slow_high
(1.341 to 1.407 V), and the read-out is trimmed there. The wait stays at 56 cycles.

| Figure, slow_high | 300 pA, 56-cycle wait | 3 nA, 56-cycle wait |
|---|---|---|
| vref at the first compare less settled, first power-up | 2.48 mV | 0.13 mV |
| second power-up | 0.11 mV | 0.13 mV |
| vref settled | 1.341 V | 1.407 V |
| trim code, both power-ups | 31 | 31 |
| cal_settle | 69 cycles | 69 cycles |
| wrong decisions, both power-ups | 0 | 0 |

Run: `signoff sim records/crossings.toml channel --corner slow_high -j 1`, extracted network,
schematic elsewhere (21.5 minutes of one core); the 300 pA figures are from `make crossings`
before the change. In a copy of the channel bench stopped at 250 us (a probe not kept, on the same
netlists), vref came
within 0.2 mV of its plateau about 10 us after run on 3 nA, and within 1 mV about 64 us after run
on 300 pA.

The same change takes the calibration off the reset's timing (design review R34). A copy of the
channel bench that releases reset at the end of the supply ramp (10 us) and stops at 250 us, a
probe not kept (extracted network, schematic elsewhere), had vref flat to within 0.03 mV from 30 us to cal_done at tt, slow and fast, with
run rising at 13 us while vsrc was still 0.46 V (tt) and 0.53 V (slow). On 300 pA the review's
probe found vref 185 mV (tt) and 160 mV (slow) short at the first compare. That probe is not a
bench of the project yet, so the reset's timing is not held by a row.

placement_margin at slow on the new vref is 1.056 mV with 30 of 30 placements right
(`signoff sim signoff/ocore.toml placement --corner slow --samples 30`, extracted network), against
1.06 mV on 300 pA, and readout_gain is 4.25, 4.46 and 3.87 at tt, slow and fast (`signoff sim
signoff/ocore.toml readout_dc`, schematic).
