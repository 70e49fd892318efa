# Receptor dark current at the fast corner

The pd node leaked 4.57 pA at fast (ff, 1.98 V, 70 C) with no photocurrent, against the 1 pA aim and the 10 pA lowest background. It was measured from the schematic with `signoff sim signoff/ocore.toml receptor_loop --corner fast` (pd_dark_pa). At tt it is 1.30 pA and at slow 0.93 pA.

The photodiode junction is no longer the main term. The kit's photodiode model takes area in um2 and perimeter in um, and its sidewall leaks about 0.17 pA/um at 70 C, so a 10 x 10 um junction leaked about 8 pA on its own. It was cut to 1 x 1 um, which leaks about 0.7 pA. What is left comes from two sources:

- The feedback transistor's source junction sits on pd (W = 20 um), about 2 pA at 70 C.
- ngspice's gmin of 1e-12 S across each junction on pd, about 0.9 pA each at 0.86 V. This is a simulator artifact, not silicon, but it shows in every bench.

To try next: split the feedback device into two fingers around a shared source (nf = 2), which about halves the source junction on pd, and run the dark-current figure with a smaller gmin to separate the artifact. A smaller feedback device would leak less but costs stack headroom at slow and mismatch.

## Since then

The simulator's gmin is now 1e-15 S in the configuration's spice options, which removed the
artifact and left 2.85 pA at fast and 0.0015 pA at slow. The feedback device now has two fingers around one
shared source on pd, which gives 1.33 pA at fast. The three attempts at the 1 pA aim are in
doc/attempts/ (receptor_dark_current_1 to 3); the aim is still open.
