# Trim DAC line too slow after power-up

In the first whole-channel run at slow (`signoff sim signoff/ocore.toml channel --corner slow`,
schematic) the first power-up calibrated to code 4 while a second power-up of the same run found
code 31, and 15 of 16 decisions were wrong.

The 63 unit sinks of the trim DAC hang on one bias line, about 1.5 pF of gate, and the bias block
charged it from the 6 nA reference alone. A throwaway transient of the bias block and the DAC from
the supply ramp, not kept in the project (outputs held at 1.5 V, mid code), showed the line within 5 mV of its final value only 143 us (tt) to 147 us (slow) after the
start, while the search begins 57 us after it. A unit current that is still rising makes the search
settle on a code for a smaller LSB.

The reference now takes 60 nA into ten copies of the unit, so each unit still mirrors 6 nA and the
line settles within 5 mV in 20 us at tt and slow (same transient). The supply pays 54 nA.
