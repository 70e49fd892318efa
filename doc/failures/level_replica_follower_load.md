# vref late because the replica follower's load hung on the isf line

With vref taken from the replica follower's output, a short copy of the channel bench (the first
60 us, a probe not kept in the project, `signoff sim ... --corner tt`) gave vref 0.67 V through
the wait and the search, against 1.10 V settled, while the replica receptor's output was settled
17 us after reset release. A longer copy of the startup bench showed the isf line (vsfb) still
0.9 V under VDD less its settled drop at 200 us: it carries the gates of all 32 follower loads
(about 35 pF) and charges at its 125 nA, so it takes about 300 us to settle. Until then the
replica follower has almost no load current and its output is not its operating level.

## Cause

The replica follower was a device-for-device copy of the network follower, load included, and so
took its bias from a line that settles long after the search has run. The network's own followers
have the 7000-cycle hold to settle in, the search does not.

## Fix

The replica follower keeps the network follower's device but takes its load from the receptor load
reference (vprb), which settles within the supply ramp: a pfet_01v8 of half the xprb diode's W/L,
100 nA, what a network follower carries in a flat field (its load's 125 nA less the 25 nA of its
element halves). The same probe then gave vref 1.083 V at 20 us, 1.099 V at 50 us and 1.0992 V
settled. The level block no longer takes vsfb either.
