# First valid time, attempt 3: the row released over about 30 us

The start line that parks every receptor output on vsrc is driven by one inverter from cal_done.
Its nMOS now sinks through a copy of the isat diode, so the line falls on a few nA and the start
switches open over tens of microseconds. The outputs then rise as the switches let go, pd follows
without the overshoot of attempt 2, and the dim outputs approach from above, where the feedback
device's current falls off exponentially, instead of climbing back from below.

| startup settle_us, W/L 2/8 load, 4 x 4 um | full speed | starved, w=2 l=8 (25 nA) | w=1 l=8 | w=0.5 l=8 (6 nA) |
|---|---|---|---|---|
| fast_rc_high | 481.07 us | 509.66 us | 526.35 us | 537.95 us |
| slow_rc_low | 681.23 us | 538.88 us | 382.76 us | 168.65 us |

With the W/L 1/8 load and the 5 x 5 um capacitor the same release gave 720 us at fast_rc_high and
320 us at slow_rc_low (w=0.5), so the gain at fast_rc_high comes from attempt 2.

Runs: `signoff sim records/crossings.toml startup --corner C` (w=1 and w=0.5 in the channel) and
copies of its deck with the inverter changed (w=2), on the circuit of commit e9fa771 with the
receptor of attempt 2.

Kept at w=0.5 l=8: the worst settling is 538 us at fast_rc_high, so the hold is 1100 cycles
(2.04 times) and the first valid comes 10 + 5 + 53 + 1100 + 10 = 1178 us after the start of the
ramp in the channel bench. At tt, slow and fast startup gave 384.7, 401.8 and 409.3 us
(`signoff sim signoff/ocore.toml startup --corner C`).
