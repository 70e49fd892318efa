# Dim row settling with a wide receptor amplifier

Sizing the receptor's feedback device for matching at w=20 l=4 raises its gate-source voltage by
about 40 mV at W/L 5, and with it every receptor output. To give that back to the follower loads,
the amplifier xmn was widened four times (w=160 l=2 nf=4), which lowers its own gate-source
voltage by about as much. receptor_loop was fine (61 deg at 10 nA and slow, pd_dark_pa 1.33 at
fast), but startup_settle at slow went from 401 us to 1853 us, past the 1100-cycle hold.

## Cause

The amplifier's gate is the photodiode node, and in a dim pixel that node's capacitance over the
feedback device's transconductance at 10 pA sets the settling. Four times the gate area, with its
gate-drain overlap acting as Miller capacitance across the loop, slowed the 10 pA row by about
four times. The longer feedback device alone cost far less (573 us at slow with xmn as it was).

## Fix

The amplifier is widened only twice (w=80 l=2 nf=2), which still leaves the follower loads
0.178 V at slow against 0.165 V before the change, and the dim row settles in 549 us at slow and
601 us at fast (startup bench, 10:1 on 10 pA). Probed with `signoff sim signoff/ocore.toml startup
--corner slow` on each sizing.
