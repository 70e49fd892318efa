# vprb line too slow for the replica with a larger receptor load

Sizing the receptor's load for matching at four times the area (w=4 l=8, with xprb, xtsrc and
xtail to match) put about 5 pF of gate on the vprb line: 17 receptor loads and the level block's
devices. In a 130 us copy of the channel bench at slow (a probe, not kept), vref at the search's
first compare was 275 mV short of its value at 129 us, against 0.05 mV before.

## Cause

The 200 nA reference ramps with the supply and takes the line down from VDD in about 20 us, not
within the 10 us ramp. The level loop's tail and target sit on the same line, so vsrc was still
at 0.63 V when run released the replica at 17 us. The replica charged its photodiode node to
about 1.09 V. Then vsrc fell, its output collapsed onto vsrc with the feedback device off, and
only its 300 pA brought the node back.

## Fix

The load keeps its 8 um2 and runs in strong inversion instead (w=1 l=8, gm/ID 8 against 14), so
the line's gate area and settling are as before (vprb settled by 10 us in the same probe). The
placement figures of both sizings are in doc/attempts/crossing_placement_3.md and
placement_margin_8.md.
