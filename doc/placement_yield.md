# Placement yield

100 of 100 mismatch samples placed the 10:1 edge on 100 pA at the right pixel with the right sign at the slow corner (1.62 V, 0 C), with the network simulated from its extraction and every other block from its schematic. The figure was written by `make placement-yield`, which ran

```
signoff sim signoff/ocore.toml placement --corner slow --samples 100 -j 3 --out build/placement-yield
```
