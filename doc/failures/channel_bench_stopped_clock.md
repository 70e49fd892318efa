# Channel bench run time under a stopped clock

The channel bench held its clock low for 6996 cycles after each calibration by gating a
free-running pulse source with a behavioural source. The pulse source kept setting a breakpoint at
every edge through the 14 ms of held clock, so ngspice cut its time step there as if the clock
were running, and raising the step limit from 250 ns to 1 or 2 us changed nothing. The bench took
about 40 minutes a corner in CI, and `.ci/run` 47 to 51 minutes.

The clock is now three pulse sources in series, each with its count of pulses, so nothing sets a
breakpoint while the clock is stopped, and the step limit is 1 us. At tt a run with the hold cut to
2000 cycles took 1085 s before and 705 s after, and the full bench 740 s (`signoff sim
signoff/ocore.toml channel`, run one at a time on a loaded machine). Every response printed by the
tt, slow and fast runs matched the old bench's within 1 uV, and `.ci/run` took 1573 s.
