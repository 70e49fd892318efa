# Flat-field spread

Written by tools/flat_field.py (`make flat-field`).

In a flat field every pixel's raw minus smoothed would be zero, so what the placement bench reads there (response_mv of its decision lines) is the mismatch of the receptors, followers and elements that the trim cannot remove. The figures pool the 16 pixels of every sample at the slow corner (1.62 V, 0 C), with the network simulated from its extraction and every other block from its schematic.

| Light, every pixel | Samples | Mean | Sigma | Largest |
|---|---|---|---|---|
| 100 pA | 30 | -0.030 mV | 0.947 mV | 2.897 mV |
| 1 nA | 30 | -0.039 mV | 0.948 mV | 2.913 mV |

The runs were:

```
signoff sim signoff/ocore.toml placement --corner slow --samples 30 -j 3 --at iph0=1e-10 --at iph1=1e-10 --at iph2=1e-10 --at iph3=1e-10 --at iph4=1e-10 --at iph5=1e-10 --at iph6=1e-10 --at iph7=1e-10 --at iph8=1e-10 --at iph9=1e-10 --at iph10=1e-10 --at iph11=1e-10 --at iph12=1e-10 --at iph13=1e-10 --at iph14=1e-10 --at iph15=1e-10 --out build/flat-field/100p
signoff sim signoff/ocore.toml placement --corner slow --samples 30 -j 3 --at iph0=1e-9 --at iph1=1e-9 --at iph2=1e-9 --at iph3=1e-9 --at iph4=1e-9 --at iph5=1e-9 --at iph6=1e-9 --at iph7=1e-9 --at iph8=1e-9 --at iph9=1e-9 --at iph10=1e-9 --at iph11=1e-9 --at iph12=1e-9 --at iph13=1e-9 --at iph14=1e-9 --at iph15=1e-9 --out build/flat-field/1n
```
