# Clock edges stepped over once the comparator stopped firing on them

## What was seen

With the comparator's clock gated, the first reset_release run at tt put vref at the search's
first compare 2.43 mV away from its settled value, against 0.09 mV before and a row limit of
1 mV. The bench finds that compare from the rise of d4, one period after it. d4 and cal rose 30
to 38 ns late, so the measure landed just after the fire's edge, in its kickback on vref.

## Cause

The bench clock reached the logic through a 1 kOhm resistor with no capacitance on its node. A
node with no capacitor adds nothing to the time-step control, and in that run the solver took a
single 22.8 ns step across the clock edge at 13 us instead of resolving its 2 ns ramp. The adc
bridge saw the edge only at the next time point, so the logic and every line it drives moved up
to 23 ns late. Before the gate the comparator fired on every edge, and its regeneration forced
short steps there anyway.

## Fix

The clock node of the channel, reset_release and cal_offset benches carries 20 fF of wiring.
Every edge is then a resolved point of the transient, and in reset_release cal rises 4.7 ns after
the edge, against 4.1 ns before the gate. reset_vref_first is 0.0017 mV at tt (clean-clone CI of 859cc5e, schematic).
