# Edge compare taken before the buses settle

In a co-simulated transient of the whole channel at tt, the compare that decided the positive flag
came about 0.9 us after the address change. A pixel that settles at 4.74 mV read 5.96 mV at that
instant and was decided positive, under a threshold it should not have passed.

## Cause

The multiplexer is not at fault as a switch. The buses, the inner tree nodes and the read-out's
input pair gates hold the previous pixel's level, about 120 fF in all. When the address moves
across the edge (pixel 7 to 8 on a 10:1 step), the new pixel's follower outputs are pulled by
that charge towards the old level, about 80 mV at first. The followers have 200 um2 input
devices, and their gate-source capacitance couples the step back into the receptor output,
which drops by 50 to 65 mV. The receptor loop then restores it with its own dynamics, and
overshoots by a few mV. Raw minus smoothed is disturbed until the receptor has settled, which
takes microseconds at 100 pA and 1 nA.

This was found with a short transient of the channel without the logic, the address lines
stepped through 10 kOhm with 5 ns edges, a 10:1 step on 100 pA, schematic. The probe deck was
run with `signoff sim` on a configuration that includes `signoff/ocore.toml`, and is not kept in
the project. Time after the address change until raw minus smoothed at the read-out input
(rawbus - smbus) stays within 0.1 mV of its settled value:

| Address change | tt | slow | fast |
|---|---|---|---|
| 8 to 9 | 1.98 us | 1.87 us | 2.16 us |
| 9 to 7 | 1.78 us | 1.71 us | 1.97 us |
| 7 to 8 (across the step) | 4.27 us | 1.93 us | 5.20 us |
| 6 to 9 | 3.95 us | 2.96 us | 4.95 us |

The same probe with the step on 10 pA gave 2.46 us (tt) and 2.75 us (fast) across the step, and
on 1 nA 2.82 and 3.26 us, so 100 pA with 1 nA is the worst of the three backgrounds.

## Fix

The controller now waits SETTLE_CYCLES = 6 clock cycles after valid before the positive compare,
so the compare is taken 7 us after the address change at 1 MHz, against 5.2 us measured at fast.
A pair takes 10 cycles and a scan of 16 pixels 160 cycles. A multiplexer that does not disturb
the nodes was not tried. It would need a buffer between the followers and the buses, or smaller
input devices on the followers, and both would cost offset or placement margin.
