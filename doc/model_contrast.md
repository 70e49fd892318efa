# Edge peak against contrast, model and transistors

The model bench fits the Verilog-A blocks at each corner, then runs the Verilog-A row and the transistor row (extracted network) on steps of 1.2:1 to 1000:1 on 10 pA between pixels 7 and 8. peak_cR_mv is the transistors' edge peak at contrast R (p for the decimal point) and model_peak_cR_mv the model's.

Written by `tools/record.py` from the runs below (schematic blocks, network from its extraction).

## model_contrast at tt

`signoff sim records/model.toml model_contrast --corner tt -j 1 --out build/records/model_contrast/model_contrast-tt` exited with status 0.

| Figure | tt |
|---|---|
| peak_error_pct | 3.084 |
| element_k | 1.914 |
| element_ibias_na | 26.6 |
| element_n | 1.618 |
| receptor_slope_mv | 71.74 |
| peak_c1p2_mv | 1.104 |
| model_peak_c1p2_mv | 1.094 |
| peak_c1p5_mv | 2.475 |
| model_peak_c1p5_mv | 2.455 |
| peak_c2_mv | 4.269 |
| model_peak_c2_mv | 4.237 |
| peak_c3_mv | 6.823 |
| model_peak_c3_mv | 6.788 |
| peak_c5_mv | 10.04 |
| model_peak_c5_mv | 10.02 |
| peak_c10_mv | 14.29 |
| model_peak_c10_mv | 14.34 |
| peak_c30_mv | 20.39 |
| model_peak_c30_mv | 20.64 |
| peak_c100_mv | 25.61 |
| model_peak_c100_mv | 26.1 |
| peak_c300_mv | 28.82 |
| model_peak_c300_mv | 29.45 |
| peak_c1000_mv | 30.95 |
| model_peak_c1000_mv | 31.55 |

## model_contrast at slow

`signoff sim records/model.toml model_contrast --corner slow -j 1 --out build/records/model_contrast/model_contrast-slow` exited with status 0.

| Figure | slow |
|---|---|
| peak_error_pct | 3.444 |
| element_k | 1.875 |
| element_ibias_na | 26.76 |
| element_n | 1.709 |
| receptor_slope_mv | 65.67 |
| peak_c1p2_mv | 1.024 |
| model_peak_c1p2_mv | 1.006 |
| peak_c1p5_mv | 2.294 |
| model_peak_c1p5_mv | 2.257 |
| peak_c2_mv | 3.951 |
| model_peak_c2_mv | 3.896 |
| peak_c3_mv | 6.309 |
| model_peak_c3_mv | 6.242 |
| peak_c5_mv | 9.279 |
| model_peak_c5_mv | 9.226 |
| peak_c10_mv | 13.22 |
| model_peak_c10_mv | 13.24 |
| peak_c30_mv | 18.97 |
| model_peak_c30_mv | 19.17 |
| peak_c100_mv | 24.07 |
| model_peak_c100_mv | 24.53 |
| peak_c300_mv | 27.37 |
| model_peak_c300_mv | 28 |
| peak_c1000_mv | 29.66 |
| model_peak_c1000_mv | 30.33 |

## model_contrast at fast

`signoff sim records/model.toml model_contrast --corner fast -j 1 --out build/records/model_contrast/model_contrast-fast` exited with status 0.

| Figure | fast |
|---|---|
| peak_error_pct | 3.993 |
| element_k | 1.971 |
| element_ibias_na | 26.44 |
| element_n | 1.496 |
| receptor_slope_mv | 80.32 |
| peak_c1p2_mv | 1.108 |
| model_peak_c1p2_mv | 1.227 |
| peak_c1p5_mv | 2.514 |
| model_peak_c1p5_mv | 2.754 |
| peak_c2_mv | 4.396 |
| model_peak_c2_mv | 4.754 |
| peak_c3_mv | 7.141 |
| model_peak_c3_mv | 7.614 |
| peak_c5_mv | 10.67 |
| model_peak_c5_mv | 11.23 |
| peak_c10_mv | 15.42 |
| model_peak_c10_mv | 16.03 |
| peak_c30_mv | 22.21 |
| model_peak_c30_mv | 22.88 |
| peak_c100_mv | 27.85 |
| model_peak_c100_mv | 28.57 |
| peak_c300_mv | 31.13 |
| model_peak_c300_mv | 31.82 |
| peak_c1000_mv | 33.23 |
| model_peak_c1000_mv | 33.71 |
