# Controller benches

Two Icarus benches check the controller at its ports. `ocore_ctrl_tb` runs it against a model of
the read-out, the trim DAC and the multiplexers, and `ocore_ctrl_reset_tb` checks that every output
takes its reset value at once, that none is unknown after reset, and that the comparator's gated
clock fires only when it should. Both are compiled with the PDK's functional cell models, which
hold the clock gate (see the controller's README). `tools/logic_bench.py` compiles and runs both in
the run folder (`$SIGNOFF_DIR`, or `build/logic_bench` by hand) and prints the sum of their
failures, which the row logic_bench holds at 0:

```
signoff sim signoff/ocore.toml logic_bench --corner tt --out build/sim-logicbench
```

The whole run takes about 4 s. A compile error, a crash or a missing or unreadable `failures`
line stops the script with a non-zero exit.

## Read-out model

`channel_model.sv` drives rst_n, thr and cmp and reads every output. The comparator fires on each
rising edge of `clk_cmp` alone, with the DAC code of the cycle before, and its output settles
20 ns later and then holds until the next fire, as the SR latch does. In LSBs of
0.8 mV it sees

    level = offset - (dac - 32) + response(addr)        with cal low
    level = offset - (dac - 32)                         with cal high

plus 0.5 while search is high, and cmp is 1 when level is above 0. The half unit is the trim DAC's
own, switched by search, and it makes the search end on the code nearest the offset. Each of the
16 pixels has its own response, and the multiplexers pass the pixel on the controller's addr. For
5.2 us after addr moves the bus is taken as unsettled and the comparator gives the opposite
decision, so a compare taken too early always shows in the flags.

Responses are drawn for each power-up from a fixed seed, and drawn again after each frame pulse,
before pixel 0's first compare. Four pixels lie on each side of code + thr and of code - thr, each
0.05 to 0.95 LSB from its level. In the moving-edge run one pixel lies above code + thr and the
next one below code - thr, each 0.05 to 0.95 LSB from its level, every other pixel lies midway
between the two levels, and the edge moves on by one pixel each frame (pixels 0 to 14 in turn).
The model keeps the maps that the flags on each valid should leave, and clears them when it
asserts reset.

## Runs

| Run | Hold | Cases |
|---|---|---|
| search sweep | 20 | offsets from -35.9 to +35.85 LSB in quarter steps and 64 drawn ones, thr 0 |
| threshold sweep | 20 | thr 0 to 15, each at a drawn offset, one near code 0 and one near code 63, 32 pairs (two frames) each |
| moving edge | 20 | offset -6.8 LSB, thr 4, 16 frames with the edge one pixel further on in each |
| resets in a scan | 20 | 8 resets 17 to 31 pairs into a scan (1 to 15 pairs into its second frame), asserted between clock edges, new offset at least 20 LSB away, then 16 pairs |
| reset in the search | 20 | one reset 48 cycles into a power-up |
| reset in the boost | 20 | one reset 9 cycles into a power-up, run still low |
| product | 1100 | the RTL's own hold, offset 4.3 LSB, thr 7, judged for the whole run |

The 20-cycle hold is a parameter override that keeps the many power-ups short. The product
instance is built without an override and is checked against 1100 cycles. It keeps scanning after
its 32 pairs until the other runs end, so most of the pairs and frames below are its own.

## Checks

| Check | Fails when |
|---|---|
| search_code | the DAC at cal_done is not the code within half an LSB of the offset (0 or 63 beyond the ends) plus thr, saturated |
| search_start | cal does not rise after the release, or the first trial code is not 32 |
| cal_time | cal_done comes more than 100 cycles after the release |
| cal_release, cal_done_held | cal is high with cal_done, or cal_done falls without a reset |
| edge_flags | edge_pos or edge_neg on valid differs from the model for the pixel addressed in the cycle before |
| edge_map | either map differs from the flags of each pixel's last valid since reset, checked on every falling edge, in reset too |
| frame_pulse | frame is high other than with the valid of pixel 15, or that valid comes without it |
| address_idle | addr is not 0 from the release until the first valid |
| address_step | addr moves on an edge without valid, moves by other than one pixel (15 wraps to 0), or stays put on valid |
| address_settle | a compare in the scan comes less than SETTLE_CYCLES + 1 clock periods (7 us) after addr last moved |
| search_line | search is not high exactly from the cycle cal rises to the cycle cal_done rises |
| valid_pulse | valid is high for two cycles |
| valid_before_cal_done, hold_valid | valid comes before cal_done or within the hold after it |
| first_pair, pair_period | the first valid is not hold + 10 cycles after cal_done, or the next ones not 10 apart |
| hold_flags | a flag is high during the hold |
| scan_dac | the DAC is not at code + thr from cal_done and from each valid, and at code - thr in the last two cycles of each pair |
| reset_state | with rst_n low, dac is not 32, addr or either map is not 0, or run, cal, search, cal_done, valid or frame is high |
| run_early, run_release, cal_lead, run_wait | run rises less than RELEASE_CYCLES (16) after the release, is not high from RELEASE_CYCLES + 3 cycles after it until the next reset, cal is not high from three cycles after the release until cal_done, or the search's first compare (the cycle before the code first leaves the mid code) comes less than WAIT_CYCLES - RELEASE_CYCLES (24) cycles after run rose |
| pixel_coverage | 16 pairs do not cover every pixel |
| no_valid | fewer valid pulses come than the run waits for |
| read_without_fire | the controller reads a decision with no fire since the DAC last moved, or reuses the fire of an earlier read |

A decision is read on the rising edge after the falling edge that sampled cmp. The model finds
the reads from the ports alone: in the search each read moves the DAC or raises cal_done, and in
the scan they are the edge_pos capture, SETTLE_CYCLES + 2 edges into a pair, and valid. The fire
that the controller sampled must come after the DAC's last move, so a fire on the edge that moves
the DAC (the old code) does not count.

A compare in the scan comes at E7, seven periods after addr moved at E0 (see the controller's
README), so the six settling cycles lie between the move and the compare. With SETTLE_CYCLES
at 5 the compare comes at 6 periods and address_settle fails. edge_map counts once when a map goes
wrong and again on each valid that leaves it wrong. search_line and address_idle count once a
power-up.

Each check prints its first ten failures with a `FAIL` line that names it. On commit d1cd89f
(`python3 tools/logic_bench.py`) the bench ended with

```
calibrations = 422
pairs = 6742
frames = 417
fires = 16010
reads = 16008
cal_cycles = 54
failures = 0
```

where cal_cycles is the longest time from release to cal_done. A search takes 6 reads and a pair
2, and a reset between a fire and its read leaves one fire unread.

## Reset test

rst_n, thr, cmp and the clock are X at first. Reset is asserted, the clock starts, and thr and cmp
stay X through the reset. Once it is released they are known, and every output is checked on each
falling edge for 300 cycles (hold of 20). Three more resets in the scan then set thr and cmp to X
again, each followed by 300 checked cycles:

| Reset | Asserted |
|---|---|
| second | 137 ns after a rising edge |
| third | 200 ns into the high phase of a fire |
| fourth | in the low phase before a pair's second compare, after its enable was set |
| sweep | 400 resets, the first in the cycle after a release and each next one a cycle later after its own release, 137 ns further into the cycle each time (modulo the period), with thr at 6 |

The sweep puts a reset on every cycle from the release to the end of the second frame, so it
falls in the wait, the search, the hold and on every phase of a pair. After the sweep a last
release runs 300 checked cycles. Each of the 13 outputs that is X or Z in any checked cycle counts
one failure, and so does a run of 300 cycles without cal_done, four valid pulses or a frame.

The comparator in this test also fires on `clk_cmp` alone, with outp above outn below a trip
code. That code is 21 in the search and for pixel 0, and 12 codes higher on pixels 1, 5, 9 and 13
and 12 lower on pixels 3, 7, 11 and 15, so those pixels set bits in edge_pos_map and edge_neg_map.
One nanosecond after each assertion of reset, and on every falling edge while rst_n is low, dac
must be 32 and run, cal, search, cal_done, edge_pos, edge_neg, valid, frame, addr and both maps
must be 0 (reset_value, one failure each time). clk_cmp is left out there, since a fire under way
must finish. The sweep fails if no reset finds both maps holding a set bit.

`clk_cmp` is also checked in the high phase of clk, a quarter period after each rising edge, from
the moment the clock starts. A fire is wanted only in a cycle whose decision the next rising edge
reads. With thr above 0 and the trip code (21) far from both ends of the DAC, those reads are
exactly the rising edges that move the DAC or raise cal_done outside reset. Each of these counts
one failure:

| Check | Fails when |
|---|---|
| stray_fire | clk_cmp is high with rst_n low at the rising edge, or a fire's decision is read by no edge and no reset came in between |
| unfired_read | the DAC moves or cal_done rises with no fire in the cycle before |
| fire_width | a pulse of clk_cmp does not rise and fall with clk (500 ns high), which a reset in its high phase must not change |
| reset_in_fire, reset_before_fire | the third or fourth reset finds no fire or pair to fall on, or no pulse ended with rst_n low |

The first 20 of these print a `FAIL` line, and so do the first 20 reset_value failures. On commit
d1cd89f the test printed

```
checked_cycles = 82925
fires = 12868
sweep_resets = 400
resets_on_maps = 287
reset_checks = 1423
failures = 0
```

where resets_on_maps counts the sweep's resets that found both maps holding a set bit, and
reset_checks the times the reset values were checked.
