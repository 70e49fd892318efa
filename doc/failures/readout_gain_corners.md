# Read-out gain at the fast corner

The first cut of the read-out (RL 350 kOhm, Rdeg 80 kOhm) gave a gain of 3.86 at tt, 4.08 at slow and
3.54 at fast, under the 3.7 floor at fast. An operating point of the pair shows 1/gm of 40 kOhm at tt,
and the body effect (gmb/gm about 0.135) makes each side see about 0.63 Rdeg of degeneration, so the
resistors already carried a little over half of 1/Gm. The gain still fell at fast because the two
terms move the same way there: the resistors are about 10 % low and 1/gm is about 10 % high at 70 C.

We raised Rdeg to 100 kOhm, so the resistors carry about 60 % of 1/Gm, and raised RL to 440 kOhm to
bring the gain back to the middle of the window. The pair keeps 0.41 V of drain-source voltage at
slow with a 1.25 V input. Schematic figures from `signoff sim signoff/ocore.toml readout_dc --corner
tt` (and `--corner slow`, `--corner fast`):

| Corner | Gain | Pair drain-source voltage |
|---|---|---|
| tt | 4.26 | 0.59 V |
| slow | 4.46 | 0.41 V |
| fast | 3.95 | 0.77 V |

A larger Rdeg would flatten the gain further but needs a larger RL, and the pair would leave
saturation at slow near the top of the 1.1 to 1.45 V input range.
