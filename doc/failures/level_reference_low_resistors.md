# Level reference too low at slow with low resistors

`make crossings` ran edge_light and level_loop at slow_rc_low (ss, 1.62 V, 0 C, res and cap low).
vref came out at 1.018 V, against 1.349 V at the slow signoff corner (res high) and 1.508 V at
fast_rc_high. The level loop then drove vsrc to 0.3 mV, far under the 0.1 V of vsrc_headroom, and
level_loop found the loop gain below one at its lowest frequency. With vsrc at ground the line
driver cannot stay saturated, so the loop no longer regulates. The edge rows still held there (spread 2.0 %,
falloff 1.5 %), because each receptor keeps its own photodiode node regulated.

## Cause

vref is 800 nA into one res_high_po, so it moves with the resistor corner by about 20 % each way.
The loop sets vsrc so that the replica pixel's follower output equals vref, which makes
vsrc = vref - VSG(follower) - VGS(feedback) - VGS(amplifier). At the slow corner the three
gate-source voltages are at their largest, and with the resistor at its low corner vref no longer
covers them plus the 0.1 V that the line driver needs. The CI corners pair the slow process with
high resistors, so they never showed it.

## Fix, not applied yet

Reference the line rather than the follower output: give vsrc its own small target (about 0.25 V,
where a 20 % resistor spread still leaves more than 0.1 V), and take vref for calibration from the
replica follower's output, which then tracks the pixels' common mode over process instead of the
resistor. This changes the level block's topology, so it needs its own review, and level_loop,
edge_light, cal_offset and placement must be rerun at the corners and crossings. It stands in
`signoff/pending` as crossing_level_reference.
