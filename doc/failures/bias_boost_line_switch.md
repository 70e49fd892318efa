# Bias boost held back by its own switches

The first bias boost joined its 16 extra isf units to the line through one pMOS switch and fed
its 32 extra isat units through a pMOS switch from the vprb copies, each w=1 l=0.5. In a copy of
the channel's first power-up without the controller (run raised at 28 us, first compare at
52 us, a probe not kept), isf was still 326 mV above its settled value at the first compare at
slow, and isat 2.9 mV above it.

## Cause

At slow the isf line comes down through 1 V, where a pMOS switch with its body on VDD is nearly
off, so the units were cut off from the line for most of the slew (sfunit at 0.54 V with isf at
1.1 V). The pMOS in the isat path had its source near 0.9 V, where it dropped 0.36 V and left the
vprb copies close to the edge of saturation.

With both switches fixed, isat still rose 3 to 6 mV while isf came down between 15 and 28 us,
because the element sinks couple that step into it, and only its own 25 nA was left to bring it
back after park fell. With the boost held on, isat settled to 0.03 mV of its final value by
35 us, so the density matching was not the cause.

## Fix

isf is joined to its units by a transmission gate, and the isat source switch is an nMOS.
The isf boost went from 2 to 4 uA (32 units), so the line is down by about 18 us and the
coupling into isat is over well before park falls. The isat boost went from 0.8 to 1.6 uA
(64 units) for margin.

| Corner | isf at 52 us | isat at 52 us |
|---|---|---|
| tt | -0.14 mV | -0.06 mV |
| slow | 0.16 mV | 0.02 mV |
| fast | -0.50 mV | -0.09 mV |
| fast_low | -0.08 mV | -0.05 mV |
| slow_high | -0.23 mV | -0.06 mV |

The fast figure is the largest because the ird copies there sit at 1.04 V of drain-source
voltage against 0.58 V on the ird diode, so they sink about 1 % more than 32 times the isf
current.
