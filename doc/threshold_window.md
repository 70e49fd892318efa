# Threshold window

The edge compares sit at code + thr and code - thr, and one thr must serve every light pattern. A 10:1 step needs a threshold high enough to keep its bright-side neighbour (pixel 9) out, while a single bright pixel needs one low enough to flag both of its side lobes (pixels 7 and 9) negative. This page gives the thr codes at which every mismatch sample at slow (ss, 1.62 V, 0 C) places each pattern right, and their overlap, which is the channel's threshold window.

Every placement run is made at the bench's thr (9). The step's runs then, with `ladder=1`, read outp - outn with the read-out inputs on vref at every code within 15 of the trim code. A compare at another thr is its measured output moved by the ladder's step between the two codes, and taken to the read-out input by the compare gain that tools/margin.py prints. The bright pixel's runs of the same samples use the step's ladder, since it is read with the read-out inputs on vref, away from the pixels, and each must find the same trim code. The method assumes that the DAC's output step does not depend on the read-out's input common mode. Direct runs of the step at other codes check it below.

Margins are input-referred and positive on the right side. The thresholds are the mean over the row and the samples of each compare's input less its output over the gain.

## 10:1 step on 100 pA

Right means positive 8, negative 7 and nothing else.

| thr | Positive threshold (mV) | Negative threshold (mV) | Samples right | Least margin (mV) | Where |
|---|---|---|---|---|---|
| 0 | -0.06 | -0.13 | 0 of 30 | -5.37 | sample 10, pixel 9, positive compare |
| 1 | 0.76 | -0.99 | 0 of 30 | -4.50 | sample 10, pixel 9, positive compare |
| 2 | 1.53 | -1.80 | 0 of 30 | -3.97 | sample 11, pixel 9, positive compare |
| 3 | 2.34 | -2.63 | 1 of 30 | -3.05 | sample 11, pixel 9, positive compare |
| 4 | 3.18 | -3.45 | 7 of 30 | -2.21 | sample 11, pixel 9, positive compare |
| 5 | 4.00 | -4.27 | 18 of 30 | -1.28 | sample 11, pixel 9, positive compare |
| 6 | 4.83 | -5.10 | 27 of 30 | -0.45 | sample 11, pixel 9, positive compare |
| 7 | 5.63 | -5.93 | 30 of 30 | 0.48 | sample 11, pixel 9, positive compare |
| 8 | 6.47 | -6.76 | 30 of 30 | 1.32 | sample 11, pixel 9, positive compare |
| 9 | 7.30 | -7.59 | 30 of 30 | 1.16 | sample 19, pixel 7, negative compare |
| 10 | 8.12 | -8.41 | 30 of 30 | 0.41 | sample 19, pixel 7, negative compare |
| 11 | 8.95 | -9.23 | 27 of 30 | -0.43 | sample 19, pixel 7, negative compare |
| 12 | 9.79 | -10.05 | 24 of 30 | -1.30 | sample 19, pixel 7, negative compare |
| 13 | 10.61 | -10.90 | 14 of 30 | -2.14 | sample 19, pixel 7, negative compare |
| 14 | 11.43 | -11.74 | 3 of 30 | -2.89 | sample 19, pixel 7, negative compare |
| 15 | 12.25 | -12.54 | 3 of 30 | -3.73 | sample 19, pixel 7, negative compare |

## Single bright pixel, 100 pA on 10 pA

Right means positive 8, negative 7, 9 and nothing else.

| thr | Positive threshold (mV) | Negative threshold (mV) | Samples right | Least margin (mV) | Where |
|---|---|---|---|---|---|
| 0 | -0.03 | -0.17 | 0 of 30 | -3.82 | sample 19, pixel 6, negative compare |
| 1 | 0.79 | -1.02 | 0 of 30 | -2.98 | sample 19, pixel 6, negative compare |
| 2 | 1.56 | -1.84 | 1 of 30 | -2.23 | sample 19, pixel 6, negative compare |
| 3 | 2.37 | -2.67 | 11 of 30 | -1.39 | sample 19, pixel 6, negative compare |
| 4 | 3.22 | -3.48 | 25 of 30 | -0.51 | sample 19, pixel 6, negative compare |
| 5 | 4.04 | -4.31 | 30 of 30 | 0.33 | sample 19, pixel 6, negative compare |
| 6 | 4.87 | -5.14 | 30 of 30 | 0.86 | sample 29, pixel 7, negative compare |
| 7 | 5.67 | -5.97 | 30 of 30 | 0.02 | sample 29, pixel 7, negative compare |
| 8 | 6.51 | -6.80 | 21 of 30 | -0.87 | sample 19, pixel 7, negative compare |
| 9 | 7.34 | -7.64 | 10 of 30 | -1.72 | sample 19, pixel 7, negative compare |
| 10 | 8.17 | -8.45 | 2 of 30 | -2.46 | sample 19, pixel 7, negative compare |
| 11 | 9.00 | -9.28 | 1 of 30 | -3.31 | sample 19, pixel 7, negative compare |
| 12 | 9.84 | -10.10 | 0 of 30 | -4.18 | sample 19, pixel 7, negative compare |
| 13 | 10.66 | -10.94 | 0 of 30 | -5.02 | sample 19, pixel 7, negative compare |
| 14 | 11.48 | -11.79 | 0 of 30 | -5.81 | sample 11, pixel 7, negative compare |
| 15 | 12.30 | -12.59 | 0 of 30 | -6.62 | sample 15, pixel 7, negative compare |

## Window

| Pattern | thr codes with every sample right |
|---|---|
| 10:1 step on 100 pA | 7 to 10 |
| Single bright pixel, 100 pA on 10 pA | 5 to 7 |
| both | 7 |

At thr 7 the least margin is 0.48 mV for the step and 0.02 mV for the single bright pixel. For the single bright pixel that is within the ladder's largest difference from the direct runs (0.035 mV), so the derived placement at this code is not certain and a direct run must decide it.

## Check of the ladder

The step was also run directly at the codes below, each sample with its own trim and gain. The difference is the derived margin less the direct one, the largest over every compare of every sample.

| thr | Samples | Same verdict | Largest difference (mV) | Where |
|---|---|---|---|---|
| 6 | 30 | 30 | 0.0294 | sample 11, pixel 7, negative compare |
| 12 | 30 | 30 | 0.0345 | sample 7, pixel 3, positive compare |

Written by `tools/threshold_window.py` (`make threshold-window`) from these runs:

```
signoff sim signoff/ocore.toml placement --corner slow --samples 30 -j 2 --at ladder=1 --out build/threshold-window/step
signoff sim signoff/ocore.toml placement --corner slow --samples 30 -j 2 --at iph0=1e-11 --at iph1=1e-11 --at iph2=1e-11 --at iph3=1e-11 --at iph4=1e-11 --at iph5=1e-11 --at iph6=1e-11 --at iph7=1e-11 --at iph9=1e-11 --at iph10=1e-11 --at iph11=1e-11 --at iph12=1e-11 --at iph13=1e-11 --at iph14=1e-11 --at iph15=1e-11 --at iph8=1e-10 --out build/threshold-window/bright
signoff sim signoff/ocore.toml placement --corner slow --samples 30 -j 2 --at thr=6,12 --out build/threshold-window/direct
```
