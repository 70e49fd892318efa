# StrongARM hysteresis from the SR latch load

The first StrongARM drove its SR latch (a NAND pair) straight from the latch nodes op and on. With
the inputs alternating between +1 mV and -1 mV on each clock, q stayed low at tt: the held
latch state put a different gate load on op and on, and that imbalance outweighed a 1 mV input. Two
inverters now sit between the latch nodes and a NOR-type SR latch. Their input load does not depend
on the held state, and both inverter outputs are low in reset, so the SR latch holds q through the
low clock phase. With them the +1 mV and -1 mV decisions come out right at every corner, and
`signoff sim signoff/ocore.toml strongarm_offset --corner slow` gives a decision time of 1.05 ns
on the edge that flips q (schematic).
