# Row start-up held back by the level replica

Each receptor now has a start-up switch (`xstart`, a long nMOS from out to vsrc) that is on
while cal_done is low. The channel drives its gate from the cal_done line through its own logic
buffer and one inverter. The switch parks out on vsrc during the supply ramp, so the feedback
device stays off and the photodiode node stays low (0.30 V at tt against 0.67 V settled). Out
is parked on vsrc rather than on VSS because the row's 3.2 uA of load current then keeps
flowing into vsrc as it does in operation. Parked on VSS, the level loop would see that current
come back as a step at the release, and a bump on vsrc leaves every photodiode node high again.
The level block's replica receptor has its switch tied off, so the loop keeps regulating vsrc.

## What the startup bench shows

The startup bench releases the row at 70 us, where the logic raises cal_done, with a 10:1 step
on 10 pA. `signoff sim signoff/ocore.toml startup --corner C`, schematic:

| Corner | vsrc while parked | vsrc settled | settle_us |
|---|---|---|---|
| tt | 0.435 V | 0.296 V | 2048 |
| slow | 0.478 V | | 3825 |
| fast | 0.384 V | | 314 |

The row misses the aim of 1 ms at 10 pA at tt and slow. A copy of the bench with the start line
tied high from the ramp on (no parking, a probe not kept in the project) gave 2069, 3844 and
314 us, so the switch alone changes almost nothing.

## Cause

The level block's replica receptor powers up like the row did before. Its photodiode node (the
ilvl pin) is charged to 0.83 V during the ramp at tt and only its 300 pA discharges it, to 0.67
V in about 250 us. The loop sets vsrc one amplifier gate-source voltage under that node, so vsrc
sits about 140 mV high until then. When the row is released at 70 us, every pixel's loop brings
its photodiode node up to the high vsrc within a few us, and when vsrc comes down the node can
follow only at the photocurrent. At 10 pA that takes milliseconds. At fast the parked vsrc is
already under its settled value, so the row comes up from below and settles in 314 us.

Released at 400 us instead, after vsrc has settled (the same bench with `release=400u`, a probe
not kept), the row at tt settled 372 us after the release, with edge responses of -11.34 and
13.62 mV, equal to edge_light's operating points.

## Fix

The replica's output is now parked on vsrc as the pixels' are, from the supply ramp until reset
release, through the logic's run output (design review R26), and the level loop holds vsrc at its
own target instead of following the replica (design review P3). The replica and vsrc are settled
about 20 us after the ramp, and the row released at 70 us comes up from below. The startup bench
(`signoff sim signoff/ocore.toml startup --corner C`, schematic, extracted network) then gave
245 us at tt, 253 us at slow and 345 us at fast, against 3908, 5254 and 2056 us in CI before. The
controller still holds valid low for HOLD_CYCLES = 7000 cycles after cal_done; the startup_settle
row holds settle_us under that hold, and a shorter hold is now within reach.
