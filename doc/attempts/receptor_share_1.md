# Receptor share of the flat-field spread, attempt 1: a longer feedback device

The feedback device xfb went from w=20 l=1 (20 um2) to w=20 l=4 (80 um2). Its source junction on
pd keeps its width, so the photodiode node leaks as before, and only its gate grows. At W/L 5 its
gate-source voltage rises about 40 mV and every receptor output with it, so the amplifier xmn was
widened from w=40 to w=80 (l=2, two fingers with the drain strip between two source strips) to
give that back to the follower loads. A four times wider amplifier gave more back but slowed the
dim row past the hold (doc/failures/receptor_amplifier_width_settling.md).

| Figure | Before | This attempt |
|---|---|---|
| flat-field sigma of raw minus smoothed, 100 pA, slow | 1.079 mV | 0.935 mV |
| receptor_stability at 10 nA, tt / slow / fast | 56.2 deg at slow | 69.1 / 69.3 / 71.1 deg |
| pd_dark_pa, fast | 1.327 pA | 1.327 pA |
| startup_settle, tt / slow / fast | 401 us at slow | 522 / 549 / 601 us |
| follower_headroom, slow | 0.165 V | 0.178 V |
| reset_release at slow: reset_vref_first, bias_settle, replica_release_step | | 0.0003 mV, 21.4 us, 735 mV |
| reset_release at fast | | 0.0010 mV, 27.7 us, 501 mV |

The flat field was run as `signoff sim signoff/ocore.toml placement --corner slow --samples 30
-j 2` with `--at iphN=1e-10` for each of the 16 pixels, and the sigma pools the 16 responses of
all 30 samples (tools/flat_field.py). The checks are `signoff sim signoff/ocore.toml BENCH --corner
C` with receptor_loop at `--at iph=1e-11,1e-8`. Both columns of the flat field share one mismatch
draw, since the device count ahead of the read-out did not change. The trim DAC's first chain
change (threshold_half_width_1.md) was in the same run, which does not touch the pixels.

The longer feedback device is kept.
