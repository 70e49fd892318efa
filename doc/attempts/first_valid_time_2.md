# First valid time, attempt 2: a larger receptor load and a 4 x 4 um Miller capacitor

The output pole that limits the Miller capacitor sits at about the amplifier's gm over the
capacitances on out and pd, so more amplifier current moves it up and lets a smaller capacitor
hold the margin. The load went from W/L 1/8 to 2/8 against the xprb diode's 1/8. It was meant as
2:1, but the kit's models bin w=1 and w=2 apart, and an op of one receptor on its own xprb diode
gives 281 nA at tt (293 at slow, 271 at fast) against 200 nA with w=1: a ratio of about 1.4. Two
w=1 units would give the 2:1. The amplifier stays in weak inversion (gm/ID about 27, from the
project's gm/ID table at tt), and the channel's supply current at tt rose from 12.31 to 13.68 uA
(CI channel at e9fa771 and at the commit that keeps this change).

| Miller capacitor, W/L 2/8 load | 5 x 5 um | 4 x 4 um | 3.5 x 3.5 um | 3 x 3 um |
|---|---|---|---|---|
| receptor loop at 10 nA, slow_rc_low | 58.75 deg | 50.39 deg | 46.43 deg | 42.79 deg |

With the 4 x 4 um capacitor:

| Figure | W/L 1/8, 5 x 5 um | W/L 2/8, 4 x 4 um |
|---|---|---|
| receptor loop at 10 nA, tt / slow / fast | 62.36 / 59.82 / 60.16 deg | 59.44 / 56.20 / 56.89 deg |
| receptor loop at 10 nA, fast_rc_high | 67.21 deg | 63.48 deg |
| startup settle_us, fast_rc_high | 680.77 us | 481.07 us |
| startup settle_us, slow_rc_low | 662.66 us | 681.23 us |

Runs: `signoff sim records/crossings.toml receptor_loop --corner C --at iph=1e-8` (slow_rc_low,
fast_rc_high), `signoff sim signoff/ocore.toml receptor_loop --corner C` (tt, slow, fast) and
`signoff sim records/crossings.toml startup --corner C`, on the circuit of commit e9fa771 with the
receptor changed.

fast_rc_high gains 200 us, but slow_rc_low does not move. There the release at full speed lets
every pd node overshoot (0.63 V against 0.556 V settled), the amplifier then pulls out down by
about a volt to bring pd back through the capacitor, and the dim outputs climb back from 70 mV
below their final level at no more than their photocurrent over the capacitor. The larger load
makes that overshoot larger. Kept, with attempt 3.

A later probe, not kept yet, made the load two w=1 l=8 units in parallel, a true 2:1 (400 nA):
with the 4 x 4 um capacitor the loop at 10 nA and slow_rc_low had 54.47 deg, and with 3.5 x 3.5 um
50.34 deg; with 3.5 x 3.5 um and the slow start release of attempt 3, startup settled in 469.5 us
at fast_rc_high and 104.2 us at slow_rc_low (`signoff sim records/crossings.toml BENCH --corner C`
on the circuit of commit f6d8a78 with the receptor changed). It would allow a hold of about 950
cycles; the rows at tt, slow and fast and the records were not run on it.
