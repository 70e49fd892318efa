# One-sided trim residual

The trim search keeps a bit only when the comparator says outp is above outn, so it ends on the
highest code that still leaves a positive output. The residual at that code lies between 0 and one
LSB of output, which is between -1 LSB and 0 at the input. Both compare thresholds (code + thr and
code - thr) move with it, so the positive threshold is lowered and the negative one is pushed out,
towards the weaker dark lobe. In the placement runs at slow the centre of the two thresholds lay
between -1.04 and +0.28 mV (see the first placement margin attempt).

A half unit fixed on the other side of the DAC does not help. It shifts the output by the same
amount at every code, so the search ends on a code whose total residual is again between 0 and one
LSB, and the compares see exactly that total. The half unit has to act during the search and not
during the compares (or the other way round), for example a half unit switched by cal. The trim
DAC has no cal input, and its ports are fixed by the channel top, so the fix needs a cal pin on the
DAC in the channel top, or a controller that compares at code + thr and code - thr + 1, which puts
both thresholds on average half an LSB inside thr.

## Fix

The trim DAC now has a cal input. While cal is high, half a unit (two unit devices in series,
0.53 of a unit at tt, slow and fast in a DC probe of the DAC alone) sinks from outn. The search
then ends where the residual without it lies between -0.5 and +0.5 LSB, and the half unit is off
during the compares. `signoff sim signoff/ocore.toml cal_offset --corner tt --samples 30`
(schematic) gives an offset after trim of -1.10 to 0.78 mV at 3 sigma, mean -0.16 mV, against a
mean near -0.4 mV before.
