# Channel decisions read before the row had settled

The first channel bench read the first scan after calibration, 72 to 136 us after the supply ramp,
and fifteen of sixteen decisions were wrong. Reading the third scan, from 200 us, still left pixel
9 firing at tt and slow, with every response about twice its settled value (bright lobe 28 mV
against 13.8 mV in edge_light).

The cause is the receptor's power-up together with the shared source line. During the ramp the
amplifiers are off, their outputs follow the supply, and the feedback devices charge every
photodiode node high. vsrc sits one amplifier gate-source voltage under those nodes, so it starts
high as well (0.48 V at slow against 0.18 V settled). The level loop can lower vsrc only as fast as
every photodiode node comes down, and only the photocurrent discharges a node. A throwaway transient,
not kept in the project, of the edge_light circuit (the channel without the logic) from a 10 us
supply ramp with the bias currents ramped alongside, 10:1 step on 100 pA, schematic, gave:

| Corner | vsrc at 10 us | raw8 - sm8 at 200 us | settled within 0.5 mV |
|---|---|---|---|
| tt | 0.43 V | 29.3 mV | about 400 us (13.8 mV) |
| slow | 0.48 V | 29.8 mV | after 600 us (12.8 mV at 600 us) |
| fast | 0.38 V | 16.2 mV | about 150 us (15.4 mV) |

The line driver's gate stays within 10 mV of its final value from 10 us on, so the loop amplifier
is not slewing. The fix in the bench is to read the decisions after the row has settled. To keep
the co-simulated run short, the bench holds the clock low from 74.75 us, after calibration, to
500.75 us, and then reads one full scan. Calibration does not depend on the settling, because the
read-out is trimmed on vref, which settles within 5 us of the ramp.

The design fix, not built yet, is a start-up that brings vsrc up to its level from below, for
example by holding the line driver on until the supply is up. Upward moves are fast, because the
feedback devices charge the photodiode nodes. Until then the datasheet must give the power-up
settling time, about 0.4 ms at 100 pA and ten times that at 10 pA.
