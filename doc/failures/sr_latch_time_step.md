# SR latch flips on the first time step of a clock edge

In the calibration and comparator benches the SR latch sometimes flipped for about 1.5 ns at the
very start of a rising clock edge, before the clock buffer had moved, and the StrongARM set it back
when it decided. It happened after long quiet time steps (100 ns) and with a loosened charge
tolerance (chgtol 1e-13), and never with a 20 ns step limit, so it is a time-step artefact rather
than a circuit fault. The controller samples q on the falling edge and never saw it, but a trip
point read from the first rising crossing of q came out one ramp step early.

The comparator bench limits its time step to 20 ns. The calibration bench keeps the 100 ns step for
run time, keeps the default charge tolerance, and reads its trip points from a buffered copy of q
behind a 100 ns RC filter, which a 1.5 ns flip does not cross.
