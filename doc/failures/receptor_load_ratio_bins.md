# Receptor load drawn as 2:1 carries 1.4 times the reference

## What was seen

The receptor's load went from W/L 1/8 to 2/8 (w=2 l=8) beside the xprb diode at w=1 l=8, meant
as a 2:1 copy of its 200 nA. The channel's supply current at tt rose only from 12.31 to 13.68 uA
(clean-clone CI channel runs at e9fa771 and on the circuit of commit 3eb5867), where sixteen loads
at 400 nA would have added 3.2 uA. An op of one receptor on its own xprb diode gave 281 nA at tt,
293 nA at slow and 271 nA at fast with w=2, and 200 nA with w=1 (schematic).

## Cause

The kit's pfet models are binned by width, and w=1 and w=2 fall in different bins with different
threshold and mobility terms, so two devices of equal length and a 2:1 width are not a 2:1 mirror.
In silicon the same narrow-width effect would show, so the drawn ratio is not what a mirror of
unit devices would give.

## Fix

Not made yet. The load is to be two w=1 l=8 units in parallel, a true 2:1. A probe of that load
gave 54.47 deg at 10 nA and slow_rc_low with the 4 x 4 um Miller capacitor, and with a 3.5 x 3.5 um
capacitor 50.34 deg and a row settling of 469.5 us at fast_rc_high
(doc/attempts/first_valid_time_2.md). The rows at tt, slow and fast and the records are still to
be run on it. Until then the receptor's comment states the real current.
