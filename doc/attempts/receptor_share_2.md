# Receptor share of the flat-field spread, attempt 2: the feedback device at 160 um2

On attempt 1, the feedback device xfb went on from w=20 l=4 to w=20 l=8 (160 um2, W/L 2.5),
with the amplifier at w=80 l=2 as before.

| Figure | Attempt 1 | This attempt |
|---|---|---|
| flat-field sigma of raw minus smoothed, 100 pA, slow | 0.935 mV | 0.924 mV (another draw) |
| receptor_stability at 10 nA, tt / slow / fast | 69.1 / 69.3 / 71.1 deg | 80.3 / 80.9 / 81.7 deg |
| pd_dark_pa, fast | 1.327 pA | 1.327 pA |
| startup_settle, slow / fast | 549 / 601 us | 893 / 953 us |
| follower_headroom, slow | 0.178 V | 0.164 V |
| reset_release at slow: reset_vref_first, bias_settle, replica_release_step | 0.0003 mV, 21.4 us, 735 mV | 0.0004 mV, 21.4 us, 748 mV |
| reset_release at fast | 0.0010 mV, 27.7 us, 501 mV | 0.0027 mV, 27.7 us, 520 mV |

Runs as in attempt 1. The trim DAC's diode bank gained ten devices in the same run
(threshold_half_width_2.md), and since the bias block comes first in the channel's netlist, every
receptor, follower and element got a new mismatch draw. The 0.011 mV between the two flat-field
figures is therefore within the spread between draws, and it is close to what the feedback
device's area predicts once attempt 1 had taken its share to about 0.3 mV.

The dim row now takes 953 us at fast against the 1100-cycle hold, and the follower loads lose
14 mV, for a gain that the draws cannot resolve. This length is not kept, and the feedback device
stays at w=20 l=4.
