# CI's core-minutes, attempt 2: the placement bench's search without alterparam

In the placement bench each step of the trim search sets the code with `alterparam` and a
`reset`. Timestamps printed around each command in a copy of one slow sample's deck showed that
each `alterparam` takes about 3 s (it parses the deck again), each `op` about 0.75 s, and the
transient about 55 s, with seven `alterparam` calls in all.

The change set the d lines' two levels with `alter @vdK[pulse] = [ ... ]`, which needs no new
parse, and left out the `reset` (a `reset` undoes every `alter`).

| Figure, slow sample 1, the two decks run side by side | alterparam and reset | alter, no reset |
|---|---|---|
| Whole run | 86 s | 105 s |
| Six search ops | about 4.5 s | 22 s |
| Transient | about 55 s | 93 s |
| trim_code, margin of the two samples | 28 and 39, 3.35344 and 4.2357 mV | 28 and 39, 3.35343 and 4.2357 mV |

Without a `reset` each op and the transient start from the state that the last analysis left
and take longer, so the change costs more than the parses that it saves. It was reverted.

Runs: `signoff sim signoff/ocore.toml placement --corner slow --samples 2`, and the two run decks
under ngspice with signoff's start-up file, schematic blocks and the extracted network.
