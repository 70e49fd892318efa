# Operating points that do not converge with the bias boost off

## What was seen

`make placement-yield` (100 samples at slow, commit 0795127) placed 98 of 100 right. The two
wrong samples (48 and 80) had dark-side responses of -14 to -91 mV, far beyond any mismatch. Their
logs, and those of 67 other samples, show every DC operating point of the bench failing: dynamic
gmin stepping, true gmin stepping and source stepping all fail, and ngspice falls back to its
transient op, whose end state is not the DC solution of nodes that move on picoamps.

| Run | samples whose logs hold a transient op | wrong | least margin_mv |
|---|---|---|---|
| make placement-yield, slow, op failed | 69 of 100 | 2 | -40.69 |
| make placement-yield, slow, op converged | 31 of 100 | 0 | 1.68 |
| make crossings placement, slow_high, op failed | 26 of 30 | 0 | 0.60 |
| make crossings placement, slow_high, op converged | 4 of 30 | 0 | 1.47 |
| make crossings placement, fast_low | 0 of 30 | 0 | 1.71 |

`make crossings` also gave edge_light at slow_high an edge spread of 34.3% (at most 25) with a
receptor decade of 41.7 mV at 10 pA against 65.2 mV in the receptor loop bench at the same corner;
all nine of its operating points took the transient op. At tt, slow and fast the edge_light
operating points of CI converge.

## Cause

Sample 48's first operating point, run alone: with the bias boost taken out of the channel it
converges at once, and with only the boost's isf half taken out it converges too. With the boost
off, that half's 32 diode-connected units (`sfunit`) hang between an off transmission gate to isf
and an off series switch to the sink copies, so the node is held only by picoamps of leakage (it
sits about 0.2 V under VDD). With the project's gmin of 1e-15 S, no homotopy finds it.

Three transient-op solutions of the same deck differed by 2 mV on a receptor output, and vsrc
came out 11 mV above the converged solution of the deck with the clamp below, so the figures
of the runs that took the transient op are not operating points.

## Tried

- A `.nodeset` on `sfunit` and on `satunit` (sample 48): still no convergence.
- A pMOS clamp from `sfunit` to VDD while the boost is off (w=0.42 l=1, gate on park): converges
  at once, but the off transmission gate then sees the full drop from VDD to isf and leaks 5.7 nA
  into isf at fast and 70 C (24 pA without the clamp, an op of the bias block and the boost alone),
  4.5% of the line. Not kept.

- A keeper, a copy of the ird diode at W/L 1/48 (w=0.42 l=20 on the ird line), always sinking
  21 to 26 nA from the units. In an op of the bias block and the boost alone it holds the units
  about 0.3 V above isf, the off gate leaks under 1 fA into isf at fast and 70 C, and isf agrees
  with the bias block alone within 0.01 uV at tt, slow and fast. Sample 48's first operating point
  then converged, edge_light at slow_high (`signoff sim records/crossings.toml edge_light --corner
  slow_high`) gave an edge spread of 1.91% with every operating point converged, and four
  placement samples at slow converged, all right, least margin 2.63 mV. But the clean-clone CI
  run of that commit (ffa1d23) failed: at slow the channel, reset_release and startup benches,
  which start from a supply at 0 V, found no operating point at their first time point (gmin
  stepping, source stepping and the transient op all failed on the photodiode junctions), so
  nine rows gave no value. The keeper was taken out again.

## Fix

The units are now clamped to VDD while the boost is off (`xsfclamp`, a pMOS w=0.42 l=1 with its
gate on park), so they carry nothing and their node has a DC path in every state. The clamp
alone had put the whole drop from VDD to isf across the transmission gate's pMOS at zero gate
drive, which leaked 5.7 nA at l=0.15; that pMOS is now l=0.5, w=4 (w=2 at l=0.15 before).

- Op of the bias block and the boost alone, park low: the boost leaks 0.065 pA into isf at fast
  and 70 C (23.6 pA with the floating units), and isf agrees with the bias block alone within
  0.08 uV at fast and 0.003 uV at slow.
- Sample 48's first operating point (from `make placement-yield` at 0795127) converged by dynamic
  gmin stepping, at the same solution as the keeper's (isf 0.53531 V, outputs within 0.1 uV).
- `signoff sim signoff/ocore.toml placement --corner slow --samples 30`: all 210 operating points
  converged by dynamic gmin stepping, none took the transient op.
- startup at slow and fast, reset_release at tt, slow and fast, channel at slow: the first point
  at 0 V supply converged (the channel's without any stepping); reset_vref_first 0.0948, 0.0622
  and 0.1332 mV and bias_settle 20.70, 20.66 and 25.36 us, as before within 0.3 us.

`tools/opcheck.py` now runs first in the post script of every deck bench and fails a run whose
log holds a transient op, or no analysis at all.

The two new devices come early in the netlist and every sample's trim code moved, so the 30
placement samples at slow are 30 new parts: their least margin is 0.56 mV (sample 25, the
dark-side lobe of pixel 7 at 8.13 mV), under the placement margin row's 1 mV, where the old draw
gave 1.86 mV. That row stands in signoff/pending with this figure.
