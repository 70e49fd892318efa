# First valid time, attempt 1: the Miller capacitor at 4.5 x 4.5 um

The first valid edge comes after the reset release, the 53 cycles of calibration, the power-up
hold and the first pair, and the hold is at least twice the worst startup_settle over the corners
and the crossings: 681 us at fast_rc_high with the 5 x 5 um Miller capacitor, so a hold of 1400
cycles and the first valid 1478 us after the ramp. The dim row's settling has a time constant of
about the Miller capacitance over the feedback device's gm at 10 pA, so this attempt shrinks the
capacitor alone, from 25 to 20.25 um2, with the 200 nA load.

| Figure | 5 x 5 um | 4.5 x 4.5 um |
|---|---|---|
| receptor loop at 10 nA, slow_rc_low | 53.24 deg, 17.8% overshoot | 49.21 deg, 21.2% overshoot |
| startup settle_us, fast_rc_high | 680.77 us | 563.52 us |

Runs: `signoff sim records/crossings.toml receptor_loop --corner slow_rc_low --at iph=1e-8` and
`signoff sim records/crossings.toml startup --corner fast_rc_high`, schematic receptors and the
extracted network, on the circuit of commit e9fa771 with the capacitor changed.

A hold of twice 564 us would put the first valid at about 1.21 ms, and the loop at slow_rc_low
falls under the 50 deg that the design keeps there. Not kept.
