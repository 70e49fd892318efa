# CI's core-minutes, attempt 3: a longer largest step in cal_offset

cal_offset's transient runs at `tran 100n 55u`, so its largest step is 100 ns. The change gave it
a largest step of 250 ns (`tran 100n 55u 0 250n`).

| Figure, 2 samples at tt, run one after the other | 100 ns | 250 ns |
|---|---|---|
| Wall time for the two samples on two cores | 27.3 s | 28.2 s |
| Codes, offsets after trim | 32 and 29, -0.125 and -0.625 mV | the same |

An instrumented copy of one sample's deck (`rusage all`) showed why: 6025 accepted and 1904
rejected time points, 32913 iterations, and 16 of the 24 s of analysis in device evaluation. The
steps are set by the StrongARM's regeneration and the clock edges, not by the largest step, and
the trim DAC's 203 devices with their own mismatch take most of each evaluation. The change was
reverted.

Other changes probed and not kept: device bypass in the channel bench moved vref by 0.1 to 0.2 mV
against a run without it, and KLU in the placement bench took 83 s against 46 s a sample and
moved the compares by up to 0.2 mV.

Runs: `signoff sim signoff/ocore.toml cal_offset --corner tt --samples 2 -j 2`, schematic blocks.
