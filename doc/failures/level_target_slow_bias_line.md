# Level target floating while the isat line came up

The first cut of the vsrc target (level_target in the level block) took its follower's 25 nA sink
from vsatb, the isat line. That line carries the gates of every element's bias device and charges
at 25 nA, so it is still under 0.25 V 45 us after the supply ramp at tt. Until then the sink was
off and vtgt floated up with the amplifier's pMOS input: 1.37 V at 60 us, where the search starts
at 57 us. The level loop followed it, vsrc rose to 0.94 V with the row parked on it, the photodiode
nodes charged to 0.70 V through the feedback devices, and the startup bench's row took 7532 us to
settle at tt against the 7000-cycle hold. A copy of the startup bench with an 30 us window and the
level's inner nodes saved (a probe not kept in the project, `signoff sim ... --corner tt`) showed it.

## Cause

A reference inside the level block hung on a bias line that settles far more slowly than the
supply ramp, and the target node had no other path to ground.

## Fix

The sink is now a W/L 1/8 copy of the target's own diode on ga, which the receptor load reference
(vprb) feeds. vtgt is then UT ln of the follower's and the sink's W/L ratio (40 / (1/8)) and is
settled 12 us after the start of the ramp. The same probe then gave vtgt 0.168 V from 12 us on,
vsrc at most 0.61 V at the end of the ramp and settled by 20 us, and the photodiode nodes parked
at 0.18 V, under their operating level. The level block no longer takes vsatb. The amplifier's
tail moved from 50 nA to 200 nA and its Miller capacitor from 4 to 2 pF, so the line comes down
from the ramp at about 0.1 V/us instead of 12 mV/us (level_loop: phase margin 70.5 deg at tt).
