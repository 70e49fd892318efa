# Flat-field offset at the end pixels

In the schematic run `signoff sim signoff/ocore.toml network_op --corner tt` the end pixels 0 and 15 show about +0.35 mV of raw minus smoothed in a flat
field, while inner pixels stay under 0.05 mV, so the flat-field offset of 0.37 mV misses the
0.3 mV target. The end nodes' dummy half-element uses two unit sinks in series to draw Ibias/2,
and that stack draws less than half because the upper sink runs with little drain voltage. The fix
to try is a half-element of two diodes sharing one full unit sink, so the current split is set by
matched devices rather than by a series stack. It has not been simulated yet.
