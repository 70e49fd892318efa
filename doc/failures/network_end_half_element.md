# Flat-field offset at the end pixels

The end nodes of the network carry only one element, so each gets a dummy half-element that must
draw Ibias/2, exactly what one element half draws from an inner node in a flat field. The first
cut built that half sink from two unit sinks (w=2 l=8) in series. The upper device runs with little
drain voltage and the longer composite channel carries less than half, so the end node drew about
14% too little and pixels 0 and 15 showed a raw-minus-smoothed offset of 0.35 mV (slow), 0.37 mV
(tt) and 0.43 mV (fast) against the 0.3 mV limit, while inner pixels stayed under 0.1 mV.

A narrower single sink (w=1 l=8) is no cure either. The kit's narrow nMOS carry 10 to 18% less per
um than the w=2 reference diode, so the sink would again be short. The fix splits every element's
Mbias into two identical half units (w=2 l=16, 13.1 nA each at every corner) and gives the end
half-element one of them. The raw-side dummies use the same pair. The end load is then made of the
same devices as an inner load, at the same current density and drain voltage.

| Corner | flat_offset_mv before | flat_offset_mv after |
|---|---|---|
| slow | 0.35 | 0.0011 |
| tt | 0.37 | 0.0015 |
| fast | 0.43 | 0.0021 |

The figures are from the schematic, measured with
`signoff sim signoff/ocore.toml network_op --corner tt` (and `--corner slow`, `--corner fast`),
over flat fields at the regulated level and 100 mV either side of it, on the netlist of the
repair with the first-cut followers.
