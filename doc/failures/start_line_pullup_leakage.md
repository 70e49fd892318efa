# Released start line held up by its pull-up's leakage at fast

## What was seen

After cal_done the start line must fall to ground, so that the 16 start switches between each
receptor output and vsrc are off. With the start inverter's pull-up at minimum length (w=0.84
l=0.15), the start_line bench, an operating point of the start driver with the bias, level loop and
16 receptors, put the released line at 436 to 819 mV at fast (ff, 1.98 V, 70 C) over 30 mismatch
samples, and at 0.8 to 2.3 mV at tt (signoff sim, schematic). At fast every start switch stayed
partly on, pulling the receptor outputs towards vsrc (the lowest output fell to 0.22 V from about
0.47 V). The design review's own startup run at fast showed the same line at 0.6 V from 200 us to
the end (design review, finding R40).

## Cause

The line falls on a starved sink, a quarter-size copy of the isat diode that carries about 6 nA,
so that the row is released slowly. A minimum-length pMOS with its gate at VDD leaks about 21 nA at
ff and 70 C, more than the sink can take, and the line settles where the two meet. The slow
release had been sized at tt, where the leakage is far below the sink.

## Fix

The pull-up is now l=0.5 at the same width, which leaks about 1.4 pA at fast, and the starved sink
stays. The start_line bench gives 0.0070 to 0.0081 mV at fast, 0.0022 to 0.0026 mV at tt and 0.0006
to 0.0008 mV at slow over 30 samples (clean-clone CI of 6a40932, schematic), and its row holds the
line under 50 mV at every corner. The minimum-length pull-up is kept as the planted fault
start_pullup_min_length, which fails that row at fast.
