# Placement at the supply crossings, attempt 3: the receptor load sized for matching

The receptor's load (xload) went from w=2 l=4 (8 um2) to w=4 l=8 (32 um2), same W/L, since its
current mismatch shifts the amplifier's gate-source voltage and moves pd and out together (design
review R31). The diode xprb and the level block's xtsrc and xtail, on the same vprb line, took
the same size so that every mirror on the line shares l=8. The logic was the one with the 56-cycle
wait.

| Run | least margin_mv, before | after | right, after | samples under 1 mV, before / after |
|---|---|---|---|---|
| slow_high, 30 samples | 0.28 mV | 0.39 mV (sample 10) | 30 of 30 | 4 / 4, all at pixel 7 |
| fast_low, 30 samples | 0.61 mV | 0.98 mV (sample 14) | 30 of 30 | 2 / 1, pixel 9 |
| slow, 30 samples | 0.78 mV | 1.11 mV (sample 14) | 30 of 30 | 2 / 0 |

Runs: `signoff sim records/crossings.toml placement --corner C --samples 30 -j 2` and `signoff sim
signoff/ocore.toml placement --corner slow --samples 30 -j 2` on a work tree with the change,
extracted network, schematic elsewhere. receptor_loop kept 53.6 deg at 10 nA at fast. The spread
of the neighbours moved little (the greatest other response's sigma went from 1.14 to 1.03 mV at
slow_high and from 1.24 to 1.10 mV at fast_low), so the load is one contributor among several.

The change is not kept. The vprb line now carries four times the gate area (17 receptor loads
and the level block's devices, about 5 pF) and the 200 nA reference takes it down from VDD in
about 20 us instead of within the 10 us supply ramp. vsrc was still at 0.63 V when run released
the replica at 17 us, so the replica charged its photodiode node to about 1.09 V and then, as vsrc
fell, its output collapsed onto vsrc with the feedback device off. Only the replica's 300 pA then
brings the node back, and vref at the first compare was 275 mV under its value at 129 us in a
130 us copy of the channel bench at slow (a probe not kept), against 0.05 mV before the change.
The next step is a vprb line that settles within the ramp at four times the load (a driven
diode, or a start-up pull-down on the line that acts only while the replica is parked), and then
the channel bench at every corner.
