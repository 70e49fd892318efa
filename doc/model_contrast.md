# Edge peak against contrast, model and transistors

The model bench fits the Verilog-A blocks at each corner, then runs the Verilog-A row and the transistor row (extracted network) on steps of 1.2:1 to 1000:1 on 10 pA between pixels 7 and 8. peak_cR_mv is the transistors' edge peak at contrast R (p for the decimal point) and model_peak_cR_mv the model's.

Written by `tools/record.py` from the runs below (schematic blocks, network from its extraction).

## model_contrast at tt

`signoff sim records/model.toml model_contrast --corner tt -j 1 --out build/records/model_contrast/model_contrast-tt` exited with status 0.

| Figure | tt |
|---|---|
| peak_error_pct | 2.56 |
| element_k | 1.907 |
| element_ibias_na | 26.42 |
| element_n | 1.62 |
| receptor_slope_mv | 72.26 |
| peak_c1p2_mv | 1.092 |
| model_peak_c1p2_mv | 1.088 |
| peak_c1p5_mv | 2.449 |
| model_peak_c1p5_mv | 2.441 |
| peak_c2_mv | 4.223 |
| model_peak_c2_mv | 4.213 |
| peak_c3_mv | 6.748 |
| model_peak_c3_mv | 6.748 |
| peak_c5_mv | 9.924 |
| model_peak_c5_mv | 9.958 |
| peak_c10_mv | 14.11 |
| model_peak_c10_mv | 14.23 |
| peak_c30_mv | 20.07 |
| model_peak_c30_mv | 20.42 |
| peak_c100_mv | 25.09 |
| model_peak_c100_mv | 25.73 |
| peak_c300_mv | 28.13 |
| model_peak_c300_mv | 28.93 |
| peak_c1000_mv | 30.13 |
| model_peak_c1000_mv | 30.9 |

## model_contrast at slow

`signoff sim records/model.toml model_contrast --corner slow -j 1 --out build/records/model_contrast/model_contrast-slow` exited with status 0.

| Figure | slow |
|---|---|
| peak_error_pct | 2.908 |
| element_k | 1.882 |
| element_ibias_na | 26.92 |
| element_n | 1.706 |
| receptor_slope_mv | 65.67 |
| peak_c1p2_mv | 1.025 |
| model_peak_c1p2_mv | 1.011 |
| peak_c1p5_mv | 2.296 |
| model_peak_c1p5_mv | 2.269 |
| peak_c2_mv | 3.954 |
| model_peak_c2_mv | 3.917 |
| peak_c3_mv | 6.313 |
| model_peak_c3_mv | 6.277 |
| peak_c5_mv | 9.286 |
| model_peak_c5_mv | 9.279 |
| peak_c10_mv | 13.23 |
| model_peak_c10_mv | 13.32 |
| peak_c30_mv | 18.98 |
| model_peak_c30_mv | 19.3 |
| peak_c100_mv | 24.09 |
| model_peak_c100_mv | 24.71 |
| peak_c300_mv | 27.4 |
| model_peak_c300_mv | 28.23 |
| peak_c1000_mv | 29.69 |
| model_peak_c1000_mv | 30.59 |

## model_contrast at fast

`signoff sim records/model.toml model_contrast --corner fast -j 1 --out build/records/model_contrast/model_contrast-fast` exited with status 0.

| Figure | fast |
|---|---|
| peak_error_pct | 4.504 |
| element_k | 1.949 |
| element_ibias_na | 25.92 |
| element_n | 1.5 |
| receptor_slope_mv | 81.62 |
| peak_c1p2_mv | 1.083 |
| model_peak_c1p2_mv | 1.209 |
| peak_c1p5_mv | 2.459 |
| model_peak_c1p5_mv | 2.713 |
| peak_c2_mv | 4.3 |
| model_peak_c2_mv | 4.681 |
| peak_c3_mv | 6.984 |
| model_peak_c3_mv | 7.491 |
| peak_c5_mv | 10.43 |
| model_peak_c5_mv | 11.03 |
| peak_c10_mv | 15.02 |
| model_peak_c10_mv | 15.7 |
| peak_c30_mv | 21.48 |
| model_peak_c30_mv | 22.24 |
| peak_c100_mv | 26.66 |
| model_peak_c100_mv | 27.5 |
| peak_c300_mv | 29.56 |
| model_peak_c300_mv | 30.39 |
| peak_c1000_mv | 31.39 |
| model_peak_c1000_mv | 32 |
