# Edge peak against contrast, model and transistors

The model bench fits the Verilog-A blocks at each corner, then runs the Verilog-A row and the transistor row (extracted network) on steps of 1.2:1 to 1000:1 on 10 pA between pixels 7 and 8. peak_cR_mv is the transistors' edge peak at contrast R (p for the decimal point) and model_peak_cR_mv the model's.

Written by `tools/record.py` from the runs below (schematic blocks, network from its extraction).

## model_contrast at tt

`signoff sim records/model.toml model_contrast --corner tt -j 1 --out build/records/model_contrast/model_contrast-tt` exited with status 0.

| Figure | tt |
|---|---|
| peak_error_pct | 2.559 |
| element_k | 1.908 |
| element_ibias_na | 26.45 |
| element_n | 1.619 |
| receptor_slope_mv | 72.2 |
| peak_c1p2_mv | 1.093 |
| model_peak_c1p2_mv | 1.089 |
| peak_c1p5_mv | 2.451 |
| model_peak_c1p5_mv | 2.443 |
| peak_c2_mv | 4.227 |
| model_peak_c2_mv | 4.218 |
| peak_c3_mv | 6.756 |
| model_peak_c3_mv | 6.755 |
| peak_c5_mv | 9.936 |
| model_peak_c5_mv | 9.969 |
| peak_c10_mv | 14.13 |
| model_peak_c10_mv | 14.25 |
| peak_c30_mv | 20.1 |
| model_peak_c30_mv | 20.46 |
| peak_c100_mv | 25.14 |
| model_peak_c100_mv | 25.78 |
| peak_c300_mv | 28.2 |
| model_peak_c300_mv | 29.01 |
| peak_c1000_mv | 30.21 |
| model_peak_c1000_mv | 30.99 |

## model_contrast at slow

`signoff sim records/model.toml model_contrast --corner slow -j 1 --out build/records/model_contrast/model_contrast-slow` exited with status 0.

| Figure | slow |
|---|---|
| peak_error_pct | 2.859 |
| element_k | 1.884 |
| element_ibias_na | 26.96 |
| element_n | 1.704 |
| receptor_slope_mv | 65.62 |
| peak_c1p2_mv | 1.026 |
| model_peak_c1p2_mv | 1.012 |
| peak_c1p5_mv | 2.299 |
| model_peak_c1p5_mv | 2.271 |
| peak_c2_mv | 3.959 |
| model_peak_c2_mv | 3.92 |
| peak_c3_mv | 6.322 |
| model_peak_c3_mv | 6.283 |
| peak_c5_mv | 9.299 |
| model_peak_c5_mv | 9.289 |
| peak_c10_mv | 13.25 |
| model_peak_c10_mv | 13.33 |
| peak_c30_mv | 19.02 |
| model_peak_c30_mv | 19.33 |
| peak_c100_mv | 24.15 |
| model_peak_c100_mv | 24.76 |
| peak_c300_mv | 27.47 |
| model_peak_c300_mv | 28.3 |
| peak_c1000_mv | 29.78 |
| model_peak_c1000_mv | 30.68 |

## model_contrast at fast

`signoff sim records/model.toml model_contrast --corner fast -j 1 --out build/records/model_contrast/model_contrast-fast` exited with status 0.

| Figure | fast |
|---|---|
| peak_error_pct | 4.543 |
| element_k | 1.95 |
| element_ibias_na | 25.94 |
| element_n | 1.499 |
| receptor_slope_mv | 81.56 |
| peak_c1p2_mv | 1.084 |
| model_peak_c1p2_mv | 1.21 |
| peak_c1p5_mv | 2.461 |
| model_peak_c1p5_mv | 2.715 |
| peak_c2_mv | 4.303 |
| model_peak_c2_mv | 4.685 |
| peak_c3_mv | 6.988 |
| model_peak_c3_mv | 7.498 |
| peak_c5_mv | 10.44 |
| model_peak_c5_mv | 11.04 |
| peak_c10_mv | 15.03 |
| model_peak_c10_mv | 15.71 |
| peak_c30_mv | 21.51 |
| model_peak_c30_mv | 22.27 |
| peak_c100_mv | 26.7 |
| model_peak_c100_mv | 27.55 |
| peak_c300_mv | 29.62 |
| model_peak_c300_mv | 30.46 |
| peak_c1000_mv | 31.45 |
| model_peak_c1000_mv | 32.08 |
