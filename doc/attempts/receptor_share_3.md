# Receptor share of the flat-field spread, attempt 3: a longer load

On attempt 2, the receptor's load xload went from w=2 l=8 to w=2 l=16 (32 um2). At the same W/L
as the xprb diode it carries about 133 nA at tt instead of 267 nA (an op of the kit's model at
0.9 V), so its current density and gm/ID stay, and its current mismatch falls with the square root
of the area. The level block's replica takes the same receptor subcircuit, so it followed.

| Figure | Attempt 2 | This attempt |
|---|---|---|
| flat-field sigma of raw minus smoothed, 100 pA, slow | 0.924 mV | 0.906 mV (same draw) |
| receptor_stability at 10 nA, tt / slow / fast | 80.3 / 80.9 / 81.7 deg | 69.6 / 70.9 / 71.2 deg |
| pd_dark_pa, fast | 1.327 pA | 1.327 pA |
| startup_settle, slow / fast | 893 / 953 us | 865 / 934 us |
| follower_headroom, slow | 0.164 V | 0.189 V |
| reset_release at slow: reset_vref_first, bias_settle, replica_release_step | 0.0004 mV, 21.4 us, 748 mV | 0.0016 mV, 26.4 us, 725 mV |
| reset_release at fast | 0.0027 mV, 27.7 us, 520 mV | 0.0028 mV, 27.7 us, 490 mV |

Runs as in attempt 1. The twice larger vprb line still settled before the replica's release.
With the feedback device back at w=20 l=4 (attempt 1), the same load gave receptor_stability of
57.2 / 56.9 / 55.4 deg at 10 nA (tt / slow / fast) and 53.9 deg at slow_rc_low, and reset_release
at slow 0.0008 mV, 27.5 us and 712 mV. startup_settle, though, was 932 us at slow, 826 us at fast
and 1114 us at tt, past the 1100-cycle hold. Half the load current halves the amplifier's
transconductance, and the dim row then settles slower.

The load is not kept and stays at w=2 l=8. A longer load needs the dim row's settling back first,
for example a Miller capacitor sized again for the lower amplifier current.
