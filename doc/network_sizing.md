# Network sizing

Each pixel of the network has two matched lvt pMOS source followers (raw and network), each with a
pfet_01v8 load mirrored from the isf diode, and 15 saturating elements join the network nodes. The
sizing below was chosen for the placement window at slow, since that is where the network's
mismatch costs the most. The element, its sinks and the end half-elements are not changed by it.

| Device | Size | Area | Operating point at slow |
|---|---|---|---|
| follower input, pfet_01v8_lvt | w=50 l=8, two fingers | 400 um2 | 100 nA, gm/ID 20 |
| follower load, pfet_01v8 | w=24 l=16, two fingers | 384 um2 | 125 nA, gm/ID 18, W/L 1.5 as the isf diode |
| M1, M2, MDM (two copies of M1), pfet_01v8_lvt | w=4 l=2 | 8 um2 each | 13 nA, gm/ID 21, K = 2 |
| Mbias, nfet_01v8 | two half units, w=2 l=16 | 32 um2 each | 13.1 nA a unit |

The load keeps the isf diode's W/L, because its current is set by that mirror. A lower gm/ID in the
load would cut its share of the mismatch, but it needs a longer reference diode and more than the
0.15 V of drain headroom that the level budget leaves at slow.

## Placement window

A sample's edge is placed right when one threshold lies above every non-edge response and below
both lobes. network_op prints, for each receptor decade step, the weakest lobe (`lobe_min_STEP_mv`,
the smaller of raw8 - sm8 and sm7 - raw7), the largest magnitude among the other 14 pixels
(`nonedge_max_STEP_mv`) and their difference (`window_STEP_mv`). A common threshold must fit all
samples at once, so the window over 30 seeds is the least `lobe_min` less the greatest
`nonedge_max` from signoff's printed ranges. The per-sample `window` is larger and only shows how
much each sample has to spare.

Every figure in the following table is from the schematic, measured with
`signoff sim signoff/ocore.toml network_op --corner slow --samples 30` on the netlist with the change
in the first column. The base row is the netlist after the end-node repair. sigma is the spread of
raw minus smoothed over pixels 1 to 4 and 12 to 14 of all 30 samples at the 60 mV step.

| Netlist change | Window 60 mV | 80 mV | 100 mV | 120 mV | sigma |
|---|---|---|---|---|---|
| base: input w=25 l=4 (100 um2), load w=12 l=8 (96 um2) | 0.60 | 2.53 | 4.00 | 4.98 | 1.59 |
| input w=50 l=4 (200 um2) | 2.13 | 3.75 | 5.01 | 5.97 | 1.30 |
| input w=50 l=8 (400 um2) | 2.82 | 4.48 | 5.79 | 6.80 | 1.18 |
| load w=24 l=16 (384 um2) | 1.30 | 3.24 | 4.88 | 6.04 | 1.35 |
| M1, M2 and MDM at w=8 l=4 | 0.96 | 2.74 | 3.86 | 4.68 | 1.55 |
| input w=50 l=4, load w=18 l=12 (first choice) | 2.42 | 4.27 | 5.60 | 6.56 | 1.11 |
| **input w=50 l=8, load w=24 l=16 (committed)** | **3.97** | **5.60** | **6.84** | **7.56** | **0.84** |
| base with Ibias doubled (four half units) | 0.20 | 1.04 | 1.31 | 1.09 | 1.76 |
| base with Ibias at 0.6 (half units w=1.2) | -2.10 | -0.56 | 0.62 | 1.48 | 1.60 |
| base with K = 1 | -1.66 | 0.18 | 1.65 | 2.70 | 1.65 |
| base with follower loads at 167 nA (w=16 l=8) | -0.06 | 1.62 | 2.99 | 4.06 | 1.52 |
| base with follower loads at 83 nA (w=8 l=8) | 0.49 | 2.05 | 3.20 | 4.01 | 1.78 |
| 400 um2 input and 384 um2 load, Ibias doubled | 2.66 | 3.40 | 3.56 | 3.20 | 1.05 |
| 400 um2 input and 384 um2 load, Ibias at 0.6 | 2.09 | 3.45 | 4.47 | 5.21 | 0.82 |
| first choice, Ibias at 1.27 (half units w=2.5) | 2.93 | 4.53 | 5.75 | 6.43 | 1.14 |

All windows are in mV. The first choice was the netlist before the present one. Its ranges are lobe_min 7.06,
9.54, 11.61 and 13.27 mV against nonedge_max 4.64, 5.27, 6.01 and 6.72 mV for 60, 80, 100 and
120 mV steps. Note that the extremes of 30 samples move by about 0.5 mV from one geometry to the
next, so rows closer than that are not told apart.

Area is the lever that works. From the first five rows the input pair accounts for about 1.2 mV of
the 1.6 mV sigma and the loads for about 1.0 mV, while the element devices add only about 0.4 mV. Four times the input and load area halves sigma and gives a
4 mV window at a 60 mV step. We first took twice the area, which gave 2.4 mV at 60 mV and 6.6 mV
at 120 mV, but the whole channel then placed the edge with no margin at slow (28 of 30 samples,
a 1.57 mV window over the 30). The followers now have the four-times row, and the replica follower
in the level block is changed with them (a test compares the two device for device). The channel
figures of that change are in the first placement margin attempt.

The element-to-follower conductance ratio does not help the window. A larger ratio (more Ibias, or
less follower current) raises the peak, but pixels 9 and 6 grow with the lobes and the smoother
network passes more of each follower's mismatch into raw minus smoothed. Doubling Ibias at slow
raises the nominal peak from 12.1 to 18.5 mV and the nominal tail from 1.6 to 6.9%, yet the window
at 60 mV falls. A smaller ratio shrinks the lobes faster than the neighbours. K = 2 with
Ibias 26 nA and 100 nA in each follower input is close to the best the network can do, and K = 1
is clearly worse.

The receptor slope matters as much as any sizing here. With the chosen network, every 20 mV added
to the decade step buys about 1.4 mV of window on average (1.9 mV from 60 to 80 mV, 1.0 mV from
100 to 120 mV), so the steeper receptor (up to 120 mV a decade)
is what gives the placement row its margin once receptor mismatch and the trim residual are
counted.

## Nominal figures

Measured with `signoff sim signoff/ocore.toml network_op --corner tt` (and `--corner slow`,
`--corner fast`) on the netlist with the four-times followers, schematic, regulated level 1.2 V.

| Figure | slow | tt | fast | Limit |
|---|---|---|---|---|
| flat_offset_mv | 1.1e-6 | 8.7e-7 | 1.3e-4 | under 0.3 |
| gate_min_v | 0.527 | 0.631 | 0.764 | at least 0.15 |
| peak_mv (60 mV step) | 12.09 | 12.19 | 12.35 | |
| dark_mv (60 mV step) | -10.26 | -10.42 | -10.65 | |
| tail_pct (60 mV step) | 1.56 | 1.56 | 1.59 | under 10 |
| tail_20_pct | 1.52 | 1.52 | 1.54 | |
| idd_ua | 3.97 | 4.03 | 4.09 | |

idd_ua contains the isf and isat reference branches (0.15 uA), so the 32 followers draw 121 nA
each at tt against the 125 nA budget. The longer load sits a little further from the isf diode's
drain voltage than the shorter one did.

After the resize the receptor loop keeps 55.7, 55.8 and 54.9 degrees of phase margin at 10 nA at
tt, slow and fast (receptor_loop), the level loop 89.0 degrees at tt and 87.1 at fast
(level_loop), and edge_light meets its rows at tt (edge_spread 1.89 %, edge_falloff 1.64 %). All
are schematic figures from `signoff sim signoff/ocore.toml BENCH --corner CORNER`.

## Saturation

The edge peak for follower-input steps of 20, 60, 120 and 180 mV, from the same runs:

| Step | slow | tt | fast | Peak over step at tt |
|---|---|---|---|---|
| 20 mV | 4.00 | 4.01 | 4.03 | 0.20 |
| 60 mV | 12.09 | 12.19 | 12.35 | 0.20 |
| 120 mV | 22.42 | 22.89 | 23.59 | 0.19 |
| 180 mV | 28.37 | 29.40 | 30.97 | 0.16 |

The peak follows the step up to about 120 mV and saturates only above that. The element's
saturation current (K + 1/2) Ibias sets the peak only once the difference across the edge element
is several UT. The network nodes follow only part of the input step, so on a 60 mV receptor the
saturation begins near two decades and is still partial at three.
