# OCORE

OCORE is one 16-pixel row of an edge-extraction channel for a retinal-prosthesis chip in SKY130.
Each pixel's light is compressed by an adaptive logarithmic photoreceptor, smoothed by a network of
saturating resistive elements, and compared with its own unsmoothed value. A trimmed read-out
decides the sign of that difference against a threshold, and trims its own offset at every
power-up.

```
make test          # builds everything and runs the tests and signoff
make run           # the channel at the typical corner (not built yet, exits with an error)
```

`signoff` is a tool that this project needs. Its last line is the verdict, and only SIGNOFF PASS is
signed off. The project ends SIGNOFF OPEN today, because most rows are still in `signoff/pending`.

## Block diagram

```
 pd0..pd15 -> receptor x16 -> network (raw and smoothed followers, saturating elements)
                 ^ vsrc                 | raw0..15          | sm0..15
               level loop            mux16 (raw)         mux16 (smooth)
                                          +---- readout <-- trimdac
                                                  |
                                               strongarm -> ocore_ctrl (SystemVerilog)
```

## Status

| Part | State |
|---|---|
| bias reference (`spice/bias.spice`) | first cut |
| network (`spice/network.spice`) | first cut, tt only, flat-field offset 0.37 mV against 0.3 mV |
| readout (`spice/readout.spice`) | first cut, one tt operating point (gain near 3.9), no bench yet |
| receptor, level, mux16, trimdac, strongarm, channel top | not built |
| controller (`rtl/ocore_ctrl.sv`) | written, tested in Icarus with a comparator model and in ngspice d_cosim |
| gm/ID tables (`tools/gmid.py`) | written, four device types at three corners |

## Results

No row of the specification has a figure yet. The network figures below are schematic, from
`signoff sim signoff/ocore.toml network_op --corner tt`; slow and fast were not run.

| Figure | tt | Target |
|---|---|---|
| edge peak at pixel 8, raw minus smoothed | 11.87 mV | 11 to 14 mV |
| dark lobe at pixel 7 | -10.19 mV | -9 to -11 mV |
| tail, 3 or more pixels from the step | 3.02 % | under 10 % |
| lowest element gate | 0.629 V | at least 0.15 V |
| flat-field offset | 0.373 mV | under 0.3 mV (unmet) |

The whole CI time is printed by `.ci/run` on its last line.
