# Placement search from one DC sweep, slower than six operating points

## What was seen

The placement bench repeats the controller's trim search on the analog channel: six operating
points, MSB first, each keeping its trial bit when outp is above outn. To make the search cheaper
we built it as one DC sweep over the 64 codes, with the DAC lines as B sources of one swept source
(each bit a function of floor(v + 0.5)) and the MSB-first path then walked through the table. On
slow sample 1 the sweep gave the right table and trim code, but the sweep alone took 104 s and
47011 Newton iterations, against about 10 s for the six operating points. With the B sources the
transient after it also took about 12 s longer and its compares moved by up to 0.003 mV.

## Cause

Every point of the sweep fell back to dynamic gmin stepping, about 800 iterations each, which is
what one operating point from scratch costs. That happened even where the lines did not change at
all (a sweep from code 33 to 33.4), and also for a one-point sweep of cal at its own value, so
plain Newton does not converge on this circuit even from a converged solution. Raising itl2 to 200
or 1000 made the sweep take 586 to 596 s with the same fallback, and a sweep from 63 down to 0
behaved the same. Taking the StrongARM out of the deck left the fallback in place (780 iterations),
so the comparator's bistable latch is not the cause. We have not found the node that holds Newton
back.

## Fix

The search stays six operating points, and they now skip the re-parse instead: the DAC lines are
pulse sources whose two levels the control script sets with `alter` for each trial and for the
compares, so the deck and its extracted network are parsed once. Over the 30 samples at slow every
printed line (trim code, decisions, compares, margin) was byte-identical to the deck that re-parsed
for each trial, on the circuit of commit c24dbcf. Finding the node that defeats Newton would make
both the operating points and a sweep much cheaper, and is the next step.
