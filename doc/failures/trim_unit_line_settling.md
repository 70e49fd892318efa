# Trim DAC unit line settling

With every unit gate of the trim DAC on the 6 nA xdacb line, the line held about 1.5 pF and a 6 nA
step from zero took about 150 us to bring the DAC currents to 95 % at tt (a short transient of the
bias block and the first DAC, from the schematic). The controller starts its search 40 cycles
(40 us) after reset release, so a search soon after power-up would run on currents near 10 % of
their final value.

The DAC now copies xdacb once into a pMOS mirror that feeds 48 nA into a local diode of 12 units,
so the unit line slews eight times faster. Each unit carries about 4.5 nA, which also brings the
input-referred LSB to 0.85 to 0.90 mV. Schematic figures from `signoff sim signoff/ocore.toml
trimdac_settle --corner tt` (and `--corner slow`, `--corner fast`), time to 95 % of the code-32
current after the bias current steps on:

| Corner | Settling | Unit current |
|---|---|---|
| tt | 36 us | 4.48 nA |
| slow | 41 us | 4.23 nA |
| fast | 31 us | 4.69 nA |

The slow figure still equals the 40-cycle wait. Sixteen pMOS copies into 24 units made it slower
(45 us at slow), because the 6 nA lines into xdacb and the pMOS diode then dominate. What is left
sits in the bias block (a larger bench current into xdacb with a ratio down to the unit) or in the
wait. The channel bench, which starts from a supply ramp, is the test that covers this.
