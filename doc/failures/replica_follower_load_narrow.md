# Replica follower load carrying 142 nA instead of 100 nA

With the vprb diode at w=1 l=8, the replica follower's load was first drawn at w=0.5 l=8 for half
the diode's W/L. In the same slow probe vref settled 22 mV higher than before (1.363 against
1.341 V), so the replica no longer stood for a pixel's follower at 100 nA.

## Cause

In strong inversion the narrow device does not scale with W: a DC sweep at ss and 0 C (plain
ngspice, the diode at 200 nA, drain at 1.3 V) gave 142 nA at w=0.5 l=8.

## Fix

Half the W/L is taken by length instead, w=1 l=16, which gave 99.4 nA in the same sweep and
about 98 nA with the 0.26 V that the load has at slow. The records of doc/power_up.md and
doc/crossing_runs.md are on that sizing.
