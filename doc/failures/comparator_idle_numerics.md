# Comparator trip point moved by the solver, not by the idle time

## What was seen

The first cuts of the strongarm_idle bench found trip points that depended on the idle time
before the fire. With a 250 ns largest step and a pulse clock, one sample at fast tripped at
20.6 mV after 8 us idle against 6.1 mV after 1 us. With the step held at 20 ns the shift was
under 0.03 mV, but each 1.1 ms run took about 55000 time points. At the default reltol of 1e-4 one
sample at tt still shifted by 0.12 mV, over the row's 0.1 mV.

## Cause

Both came from the solver. A long quiet step ahead of a clock edge lets the first step of the
edge move the StrongARM's regeneration, as already seen in doc/failures/sr_latch_time_step.md.
Near its trip point the decision is a difference of a few microvolts, which reltol 1e-4 does not
resolve. At reltol 1e-5 and at 1e-6 the same sample gave the same trip points within the
bisection's step (a shift of 0.039 mV).

## Fix

The bench's clock is a PWL with a breakpoint 40 ns ahead of each edge, so that the steps are
short when an edge comes, and the largest step is 1 us. The deck sets reltol to 1e-5. Over 10
samples at each corner the shift is at most 0.055 mV (clean-clone CI of 859cc5e, schematic), and
the 30 runs take 2.7 core-minutes.
