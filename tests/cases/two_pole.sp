Two-pole loop of ideal elements, broken between a resistive driver and a capacitive load
* T = g1 r1 g2 / ((1 + s r1 c1) (1/rd + 1/rl + s cl)), so the driver resistance rd is
* comparable with the load's reactance near the crossover and the voltage injection alone over-reads.

* first stage, pole at 1 kHz
g1 m 0 b 0 1u
r1 m 0 10meg
c1 m 0 15.9155p

* second stage, driver side of the break
g2 0 a m 0 10u
rd a 0 100k

* break
vinj b a dc 0 ac 0
iinj 0 b dc 0 ac 0

* load side, pole of the output node at 10 kHz with rd
rl b 0 1meg
cl b 0 175.07p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vinj ac = 1
ac dec 40 1 100meg
set voltage_plot = $curplot
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1 100meg
let va = {$voltage_plot}.v(a)
let vb = {$voltage_plot}.v(b)
let iv = i(vinj)
wrdata loopgain_two_pole.txt va vb iv
.endc
.end
