# Edge peak against contrast, model and transistors

The model bench fits the Verilog-A blocks at each corner, then runs the Verilog-A row and the transistor row (extracted network) on steps of 1.2:1 to 1000:1 on 10 pA between pixels 7 and 8. peak_cR_mv is the transistors' edge peak at contrast R (p for the decimal point) and model_peak_cR_mv the model's.

Written by `tools/record.py` from the runs below (schematic blocks, network from its extraction).

## model_contrast at tt

`signoff sim records/model.toml model_contrast --corner tt -j 1 --out build/records/model_contrast/model_contrast-tt` exited with status 0.

| Figure | tt |
|---|---|
| peak_error_pct | 4.104 |
| element_k | 1.908 |
| element_ibias_na | 26.44 |
| element_n | 1.62 |
| receptor_slope_mv | 68.23 |
| peak_c1p2_mv | 1.023 |
| model_peak_c1p2_mv | 1.028 |
| peak_c1p5_mv | 2.293 |
| model_peak_c1p5_mv | 2.306 |
| peak_c2_mv | 3.953 |
| model_peak_c2_mv | 3.979 |
| peak_c3_mv | 6.32 |
| model_peak_c3_mv | 6.371 |
| peak_c5_mv | 9.306 |
| model_peak_c5_mv | 9.408 |
| peak_c10_mv | 13.27 |
| model_peak_c10_mv | 13.48 |
| peak_c30_mv | 19.05 |
| model_peak_c30_mv | 19.46 |
| peak_c100_mv | 24.16 |
| model_peak_c100_mv | 24.8 |
| peak_c300_mv | 27.46 |
| model_peak_c300_mv | 28.22 |
| peak_c1000_mv | 29.74 |
| model_peak_c1000_mv | 30.48 |

## model_contrast at slow

`signoff sim records/model.toml model_contrast --corner slow -j 1 --out build/records/model_contrast/model_contrast-slow` exited with status 0.

| Figure | slow |
|---|---|
| peak_error_pct | 4.756 |
| element_k | 1.882 |
| element_ibias_na | 26.93 |
| element_n | 1.705 |
| receptor_slope_mv | 62.26 |
| peak_c1p2_mv | 0.961 |
| model_peak_c1p2_mv | 0.959 |
| peak_c1p5_mv | 2.152 |
| model_peak_c1p5_mv | 2.15 |
| peak_c2_mv | 3.706 |
| model_peak_c2_mv | 3.711 |
| peak_c3_mv | 5.919 |
| model_peak_c3_mv | 5.946 |
| peak_c5_mv | 8.716 |
| model_peak_c5_mv | 8.792 |
| peak_c10_mv | 12.45 |
| model_peak_c10_mv | 12.64 |
| peak_c30_mv | 18 |
| model_peak_c30_mv | 18.4 |
| peak_c100_mv | 23.13 |
| model_peak_c100_mv | 23.78 |
| peak_c300_mv | 26.65 |
| model_peak_c300_mv | 27.44 |
| peak_c1000_mv | 29.23 |
| model_peak_c1000_mv | 30.05 |

## model_contrast at fast

`signoff sim records/model.toml model_contrast --corner fast -j 1 --out build/records/model_contrast/model_contrast-fast` exited with status 0.

| Figure | fast |
|---|---|
| peak_error_pct | 5.06 |
| element_k | 1.95 |
| element_ibias_na | 25.95 |
| element_n | 1.499 |
| receptor_slope_mv | 76.77 |
| peak_c1p2_mv | 1.014 |
| model_peak_c1p2_mv | 1.139 |
| peak_c1p5_mv | 2.301 |
| model_peak_c1p5_mv | 2.555 |
| peak_c2_mv | 4.022 |
| model_peak_c2_mv | 4.409 |
| peak_c3_mv | 6.534 |
| model_peak_c3_mv | 7.055 |
| peak_c5_mv | 9.77 |
| model_peak_c5_mv | 10.4 |
| peak_c10_mv | 14.12 |
| model_peak_c10_mv | 14.84 |
| peak_c30_mv | 20.42 |
| model_peak_c30_mv | 21.21 |
| peak_c100_mv | 25.76 |
| model_peak_c100_mv | 26.59 |
| peak_c300_mv | 28.97 |
| model_peak_c300_mv | 29.78 |
| peak_c1000_mv | 31.07 |
| model_peak_c1000_mv | 31.71 |
