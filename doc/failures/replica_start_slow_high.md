# vref short of its settled value at the first compare at slow_high

`make crossings` on the logic with a 40-cycle wait gave vref_first_compare 2.61 mV at slow_high
(ss, 1.98 V, 0 C) on the first power-up, against 1 mV. The three signoff corners were within the
row (0.21, 0.78 and 0.20 mV at tt, slow and fast in CI), and so was fast_low (0.15 mV).

## Cause

The replica receptor is released from its park on vsrc when run rises, one cycle after reset
release (17 us in the channel bench). Its photodiode node ilvl sits near 0.2 V, about 0.34 V
under its operating point, so the amplifier lets its output rise to the rail, the feedback device
charges ilvl hard, and ilvl overshoots by about 24 mV. The loop then pulls the output down until
ilvl is back, and the output is left about 100 mV under its settled level. From there it can
only climb as fast as the 300 pA photocurrent moves the Miller capacitance between the output and
ilvl (about 5 mV/us), and the last part goes with a time constant of about 6.6 us (n UT times that capacitance
over 300 pA). vref follows the output through the replica follower.

A copy of the channel bench stopped at 130 us, with vref, vsrc, the replica output and ilvl
printed every 2 us (`signoff sim` through a probe configuration that includes
records/crossings.toml, a probe not kept), gave:

| Corner | replica output under settled, 3 us after release | vref short of settled at 57 us |
|---|---|---|
| slow_high | 99 mV | 2.6 mV |
| slow | 64 mV | 0.8 mV |

The higher supply charges ilvl faster at release, so the overshoot and the undershoot that
follows are larger at slow_high than at slow.

## Fix

The logic's wait before the search grows from 40 to 56 cycles, so the first compare comes 16 us
later, about 2.4 time constants further down the replica's approach. Calibration now ends 69
cycles after reset release in the channel bench, against the 100 of cal_settle, and the first
valid comes 16 us later (7094 us after the start of the supply ramp). The logic bench's run_wait
check asks for the 56 cycles, and cal_offset's ramps were moved 16 us later to follow the
search.

vref at the first compare less its settled value, channel bench, extracted network:

| Corner | 40-cycle wait | 56-cycle wait |
|---|---|---|
| tt | 0.21 mV | 0.12 mV |
| slow | 0.78 mV | 0.13 mV |
| fast | 0.20 mV | 0.16 mV |
| fast_low | 0.15 mV | 0.11 mV |
| slow_high | 2.61 mV | 0.32 mV |

The 40-cycle figures are from the clean-clone CI run of 7308be7 and the crossing record made on
it; the 56-cycle figures from `make power-up` (tt, slow, fast) and `make crossings` (fast_low,
slow_high) on the new logic, each the first power-up, the larger of the two.

## With the receptor load in strong inversion

The receptor load at W/L 1/8 (doc/attempts/placement_margin_8.md) leaves the replica's output
about 170 mV under its settled level after the release at slow_high, against 100 mV before, so
the climb back takes about 10 us longer. vref at the first compare is then 2.48 mV short at
slow_high (`make crossings`), and within 0.3 mV at tt, slow, fast and fast_low. The same probe at
slow_high puts vref within 1 mV from about 80 us and within 0.5 mV from about 84 us, and a 72-cycle wait
gave 0.30 mV in the channel bench at slow_high (doc/attempts/crossing_vref_first_compare_2.md).
That change was not kept.

## Replica on 3 nA

The approach is set by the replica's own photocurrent, so the ilvl bench current went from 300 pA
to 3 nA, which takes the time constant from about 6.6 us to about 0.7 us. vref at the first compare
is then 0.13 mV from its settled value at slow_high with the 56-cycle wait, and the settled vref
is 66 mV higher (1.407 V against 1.341 V), about one receptor slope
(doc/attempts/crossing_vref_first_compare_3.md).
