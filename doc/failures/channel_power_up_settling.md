# Channel decisions read before the row had settled

The first channel bench read the first scan after calibration, 72 to 136 us after the supply ramp.
Fifteen of sixteen decisions were wrong, with responses of up to 50 mV on flat pixels.

The cause is the receptor's power-up. During the ramp the amplifier is off, its output follows the
supply and the feedback device charges every photodiode node above its final level. The level loop
holds the replica's output, so vsrc starts about 80 mV high (0.37 V against 0.295 V at tt) and can
only come down as fast as the photodiode nodes discharge, which only the photocurrent does. With
about 100 fF on each node that takes about 200 us at 100 pA, and ten times longer at 10 pA. A
transient of the level block and the row without the logic shows it
(vsrc 0.374 V at 10 us, 0.302 V at 80 us, 0.2955 V from 150 us on, tt, schematic).

The fix is in the bench. Calibration does not depend on it, because the read-out is trimmed on
vref, which is settled 5 us after the ramp. The channel bench now reads the third scan, from about
196 us, and the datasheet gives the power-up settling time. A start-up circuit that brings vsrc up
from below, so that the feedback devices charge the nodes instead of the photocurrent
discharging them, would shorten it and is not built.
