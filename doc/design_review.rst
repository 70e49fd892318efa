Design review
=============

The plan of the channel was read against its specification before design work, a second time
after that, and once more with the first cuts of the bias, network, read-out and controller in
hand, a fourth time on the whole channel on schematics (R19 to R25), and a fifth time on the steps beyond the specification (R26 to R32), of which R26, R28, R29, R30, R31 (the receptor's load) and R32 are built and R27 is not yet. A sixth reading took the power-up sequence and the per-pixel start (R33 to R35), and a seventh the response map and the read-out core's layout (R36 to R39). Of those, R33, R34 and R35 are built with their covering runs, and R36 to R39 are not built yet. An eighth reading took the power-up boost and the row's release (R40 to R42), of which R40 and R41 are built and R42 waits for the receptor's layout. A ninth took the comparator's clock fired only on the compares (R43, R44), and both are built. Each finding below is a failing case that was worked through by hand or shown in a short
run, with the fix that the plan now carries and the bench or row that keeps it covered. Rows named
here are rows of ``signoff/ocore.toml`` and its locked limits. Where the covering bench is not
built yet, the case stands in ``signoff/pending``. Rows marked P are the project's own findings.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The level stack of three gate-source voltages falls about 0.6 V from slow to fast, so at
       fast and 10 pA the network sits near 0.3 to 0.5 V and the read-out tails starve.
     - serious
     - Replica level loop on the receptors' shared source line vsrc, holding the network level.
     - level_stability (level_loop), edge_light and channel at every corner
   * - R2
     - Element diodes as regular pMOS need about 1 V of source-gate voltage, so G sits at ground
       and the element barely conducts.
     - serious
     - M1, M2 and MDM are lvt pMOS in one common well. G stays at least 0.15 V.
     - project row gate_min (edge_light.gate_min_v), edge_decisions_tt
   * - R3
     - Placement judged on the largest responses passes a channel whose thresholded decisions
       are wrong on about 10% of samples.
     - serious
     - Placement is judged on the decisions at the sample's own threshold, with the receptor's
       mismatch in the budget.
     - placement
   * - R4
     - Edge lobes are smaller than first budgeted, so a threshold of 10 LSB leaves 1 to 2 mV of
       dark-lobe margin at slow.
     - moderate
     - Threshold about 7 LSB, K at 2 or below.
     - edge_decisions, placement
   * - R5
     - Raw and network followers biased by different mirrors put a flat-field offset on every far
       pixel and fill the falloff margin.
     - serious
     - Both followers carry the same load current, the raw follower gets a dummy of Ibias, and the
       end nodes a dummy half-element.
     - project row flat_offset (edge_light.flat_offset_mv, under 0.3 mV)
   * - R6
     - With an amplifier gain near 10 the receptor loop's poles cross near 10 nA with 41 to 44
       degrees of margin at slow.
     - serious
     - The output pole stays at least three times above the 10 nA input pole at every corner.
     - receptor_stability (receptor_loop at 10 pA and 10 nA)
   * - R7
     - A single voltage injection at the feedback gate over-reads the phase margin by 12 to 23
       degrees.
     - serious
     - Voltage and current injections combined by Tian's method, confirmed by a small transient
       step, with a known-answer test of the calculation on a two-pole loop.
     - receptor_stability, level_stability, tests/test_loopgain.py
   * - R8
     - A search that starts at reset release decides every bit before the DAC line has charged.
     - serious
     - The controller waits 56 cycles after reset release (40 at first, lengthened for the
       replica's start-up at slow_high, R26).
     - cal_settle and edge_decisions in the channel bench, which releases reset 5 us after the
       supply ramp
   * - R9
     - A read-out gain set by gm falls to about 3.1 at fast.
     - moderate
     - Load and degeneration resistors carry the gain.
     - project row readout_gain (readout_dc, 3.7 to 4.9)
   * - R10
     - CI time was undercounted.
     - moderate
     - A CPU table per bench, faults aimed at short benches.
     - CI's own time, printed on the last line of ``.ci/run`` and kept in the README
   * - R11
     - Calibration on the addressed pixel after a dim power-up can run with the pair cut off and
       keep a wrong code.
     - serious
     - In calibration both multiplexer outputs are opened and both read-out inputs are tied to
       the level block's reference vref.
     - project row cal_code_dim (channel: a second power-up with pixel 0 at 10 pA must reach the
       same trim code)
   * - R12
     - Without a valid signal an address change just before a compare loses an edge.
     - serious
     - The controller pulses valid after each pair of compares. Flags are read on valid and the
       address moves only in the cycle after it.
     - tests/test_ctrl.py, logic_bench, and the channel bench, whose address counter steps on
       valid
   * - R13
     - The receptors' load on vsrc changes about fivefold with light, so a margin taken at one
       light can hide ringing at the other.
     - serious
     - level_loop runs with the whole row at 10 pA and at 10 nA and reports the lower margin.
     - level_stability
   * - R14
     - At slow with a 60 mV decade, 30 seeds of the network leave a 0.4 mV threshold window.
     - serious
     - More signal per decade and less pixel mismatch, chosen with figures in the network sizing
       note.
     - placement, and the window figures of network_op
   * - R15
     - At W/L = 2 the level stack needs vsrc below 0 V at slow.
     - serious
     - Wider amplifier and feedback devices, level kept under about 1.35 V.
     - vsrc_v in level_loop and edge_light at slow
   * - R16
     - Read-out gain is 3.54 at fast.
     - moderate
     - Mended at its cause in the read-out.
     - project row readout_gain
   * - R17
     - The end half-element's series sinks draw less than Ibias/2, giving the end pixels up to
       0.43 mV of flat-field offset.
     - moderate
     - The end load is built from the inner element's own devices.
     - project row flat_offset, network_op
   * - R18
     - The edge peak follows the step up to one decade, so the saturation acts only above it.
     - moderate
     - The datasheet gives the peak at 3:1, 10:1 and 100:1 and the receptor's decade step.
     - edge_light figures peak_3to1_mv, peak_10to1_mv, peak_100to1_mv, decade_10p_mv,
       decade_10n_mv
   * - R19
     - The simulator's default gmin (1e-12 S) across each junction on the photodiode node adds
       about 1 pA that silicon does not have, and biases every dim-light figure.
     - serious
     - gmin = 1e-15 S in the configuration's spice options, every bench converging at every
       corner. The feedback device has two fingers around one shared source on pd, which brings
       the node's dark current at fast from 2.85 to 1.33 pA. The 1 pA aim stays open after three
       recorded attempts.
     - pd_dark_pa in receptor_loop at every corner, edge_spread, the receptor_dark_current row
       of ``signoff/pending``
   * - R20
     - Placement met 28 of 30 at slow with no margin. The one-sided trim residual moved both
       compare thresholds towards the weaker dark lobe.
     - serious
     - Half a DAC unit on outn during the search centres the residual. Followers at four times
       the area (window 3.39 mV over 30 samples at slow), threshold 8 LSB. A per-sample margin
       figure with a project row of 1 mV, still open at 0.64 mV after four recorded attempts.
     - placement (30 of 30), project row placement_margin, cal_offset, ``make placement-yield``
   * - R21
     - cal_offset held vref at 1.25 V at every corner, so the pair was never trimmed at the low
       common mode of fast.
     - moderate
     - cal_offset takes vref from the level block with its bench currents at the corner.
     - trim_offset, offset_before_trim
   * - R22
     - After power-up the row needs milliseconds at 10 pA, and the first scans decide wrongly.
     - moderate
     - A start-up switch parks each receptor's output on vsrc until cal_done, and the controller
       holds valid and both flags low for 7000 cycles after cal_done. The row settles within
       5.3 ms at 10 pA at every corner, inside the hold. A start-up that settles it within 1 ms
       was not reached, because the level block's replica charges high during the ramp
       (doc/failures/power_up_replica.md).
     - startup bench with project row startup_settle, early_valids in the channel bench,
       doc/power_up.md (10 pA and 100 pA at each corner)
   * - R23
     - The level block carries a hand copy of the network follower.
     - moderate
     - tests/test_follower.py fails when the two differ device for device.
     - tests/test_follower.py
   * - R24
     - make run on a 10:1 step on 10 pA reported an unsettled row and a false edge at pixel 9.
     - serious
     - The channel flags nothing before the hold ends, and make run reads the scan after it.
     - make run on tests/cases/light_step_10p.txt (within 0.03 mV of edge_light at tt, extracted
       network), the
       channel bench's second power-up (wrong_decisions_dim, early_valids)
   * - R25
     - The deciding compare came 0.9 us after the address change, while the charge left on the
       buses and read-out gates pulls the new pixel's followers and, through their gate
       capacitance, its receptor output.
     - serious
     - Six settling cycles after each address change, so the compare comes 7 us after it against
       5.2 us of measured settling at fast. A pair takes 10 cycles and a scan 160.
     - tests/ctrl_tb.sv, logic_bench, the channel bench's decisions, placement at the
       controller's instants
   * - P1
     - On a new machine CI would fail late, or pass wrongly, when iverilog, the d_cosim code model
       or signoff is missing.
     - moderate
     - ``.ci/run`` installs iverilog and the Python packages, and stops with the tool's name when
       ngspice cannot load d_cosim, or signoff, OpenROAD, Yosys or the stock flow is missing.
     - ``.ci/run`` on a clean clone with an empty HOME
   * - P2
     - CI took 47 to 51 minutes, against the 30 that the specification aims at. The channel bench
       stopped its clock by gating a free-running pulse, whose edges still cut every time step
       in the 14 ms of held clock, so it took about 40 minutes a corner.
     - moderate
     - The clock is three pulse trains in series, each with its count of pulses, so the stopped
       clock sets no breakpoints, and the step limit is 1 us. The responses agree with the old
       bench within 1 uV at every corner, in about 12 minutes a corner.
     - the run time of ``.ci/run`` in the README
   * - P3
     - At ss, 1.62 V and 0 C with the resistors and capacitors at their low corner, vref (800 nA
       into res_high_po) is too low for the slow follower. The level loop drives vsrc to 0.3 mV,
       below the 0.1 V of vsrc_headroom, and level_loop finds no crossover.
     - serious
     - The level loop holds vsrc at its own target, UT ln 320 from two weak-inversion devices on
       one gate (about 0.15 to 0.18 V over the corners), and vref is the replica follower's
       output, so the level follows the receptor and follower stack (0.81 V at fast, 1.35 V at
       slow) and no resistor sets it.
     - edge_light, level_loop and startup at slow_rc_low in make crossings; vsrc_headroom and
       follower_headroom at every corner
   * - R26
     - Once vref comes from the replica follower, the replica must be settled at the search's
       first compare. The supply ramp charges the replica's photodiode node high and only its
       300 pA brings it down, in about 0.5 ms.
     - serious
     - The replica's output is parked on vsrc from the ramp until reset release, through a new
       logic output run (high from reset release) and the channel's own buffer and inverter, so
       it comes up from below inside the wait, 56 cycles since the replica's start-up at slow_high
       took 40 (doc/failures/replica_start_slow_high.md). cal rises in the first cycle of the
       wait, so the charge that the read-out's gates take from vref is made up by the search.
       The replica is lit by 3 nA instead of 300 pA, so it settles about 10 us after run.
     - vref_first_compare (channel, every corner); at slow_high 0.32 mV with the 56-cycle wait,
       then 2.48 mV once the receptor load went to strong inversion (R31), and 0.13 mV with the
       replica on 3 nA (doc/attempts/crossing_vref_first_compare_3.md, make crossings);
       run_release, cal_lead and run_wait in logic_bench; the reset test on run
   * - R27
     - Parking the receptor outputs at the operating level opens each receptor loop, so a dim and
       a bright pixel differ by about 15 mV through their park switches and a per-pixel search
       would store the scene.
     - serious
     - Not built yet: the per-pixel trim mode, with the follower gates switched to a common node.
     - nothing yet; the per-pixel mode's channel run is still to be built
   * - R28
     - The DAC's half unit is switched by cal, so a per-pixel search with cal low would lose it.
     - serious
     - The half unit is switched by the logic's own search line, a register beside cal that is
       high from the start of the wait to cal_done in the specification's calibration and reaches
       the DAC through the channel's buffer.
     - cal_offset, whose DAC takes the logic's search line (offsets before and after trim equal to
       those of the build with the half unit on cal in the samples compared at tt); search_line in
       logic_bench; the reset test on search
   * - R29
     - The threshold's half-width spread comes from the whole ratio chain, not the pMOS mirror
       alone.
     - moderate
     - The chain is sized as a whole: 20 idac diode units and 32 copies at 3 nA, a pMOS mirror of
       64 um2 devices at W/L 1/4 and 96 nA, a 96-unit local diode; the mean of the two
       half-widths spreads by 0.175 mV sigma at slow (from 0.238), trimdac_settle 35 us at slow.
       Each one-sided half-width still spreads by about 0.4 mV, mostly the read-out's trim
       residual and its offset between the calibration's and the scan's common mode.
     - placement at slow, whose margin script prints half_width_positive_mv and
       half_width_negative_mv (doc/attempts/threshold_half_width_1 to 3)
   * - R30
     - With the logic driving the address, a0..a3 would meet the pass gates straight from a
       bridge.
     - moderate
     - The logic drives addr[3:0], and a0..a3 each pass through the channel's two kit inverters
       before the two multiplexers' decoders, like every other logic line.
     - channel (address from the co-simulated logic through 1 kOhm and 20 fF, wrong_decisions and
       edge_map at every corner); address_idle, address_step and address_settle in logic_bench
   * - R31
     - The receptors put about 0.85 mV sigma into raw minus smoothed at slow, shared by the
       receptor's load and feedback device.
     - serious
     - The receptor's load runs in strong inversion (w=2 l=8 on the w=1 l=8 xprb diode), so the
       vprb line still settles within the supply ramp. The feedback device is four times longer
       (w=20 l=4), which leaves its source junction on pd as it was, and the amplifier twice
       wider (w=80 l=2) gives the follower loads their headroom back. The flat-field sigma of raw
       minus smoothed at slow over CI's 30 samples is 0.947 mV at 100 pA and 0.948 mV at 1 nA
       (make flat-field, doc/flat_field.md), where the review's probe had 1.17 mV. A longer load
       (w=2 l=16) slowed the dim row past the hold at tt, and was not kept.
     - make flat-field (doc/flat_field.md) and doc/attempts/receptor_share_1 to 3;
       placement_margin at slow; the larger load in doc/attempts/crossing_placement_3.md
   * - R32
     - A vsrc target of about 0.25 V made as a current into res_high_po puts the slow level near
       1.45 to 1.50 V, which leaves the 10 nA pixels' follower loads 0.07 V or less to VDD at
       1.62 V, against the 0.15 V of the level budget.
     - serious
     - The target is about 0.15 V (0.150 V at slow, 0.160 V at tt, 0.179 V at fast in
       level_loop) and follows the line driver's weak-inversion saturation over temperature.
     - vsrc_headroom and follower_headroom (edge_light) at every corner, and at slow_rc_low and
       fast_low in make crossings
   * - R33
     - A per-pixel search started straight after the specification's search would compare pixels
       while the follower-load line and the element sink line are still rising, about 300 us
       after the ramp.
     - serious
     - A start-up boost (bias_boost) drives extra diode units at the lines' own current density
       while park is high, and the controller keeps run low for 16 cycles after reset release to
       give it time. The lines are within 1 mV by 21 to 26 us after the ramp.
     - bias_settle in reset_release at tt, slow and fast (at most 42 us, the first compare);
       the per-pixel channel run is still to be built
   * - R34
     - With reset released at the end of the supply ramp, run rises while vsrc is still far
       above its target, and on 300 pA the replica was 160 to 185 mV short at the first compare.
     - serious
     - The replica is lit by 3 nA, so it recovers about ten times faster after vsrc settles, and
       it is released 18 cycles after reset release, once vsrc has settled.
     - reset_vref_first in reset_release at tt, slow and fast (reset released at the ramp's end,
       at most 1 mV), and reset_release at fast_low and slow_high in make crossings
   * - R35
     - The receptor loop at 10 nA has 46.45 deg at slow_rc_low, where the MiM capacitor is at
       its low corner, with 23.6% overshoot.
     - serious
     - The receptor's load is W/L 2/8 (about 280 nA), which moves the output pole up, and the Miller
       capacitor is 4 x 4 um, with 50 fF of estimated wiring on out. The start line releases the
       row over about 30 us, so the pd nodes do not overshoot. The dim settling after the
       release is at most 538 us (fast_rc_high), and the power-up hold of 1100 cycles is sized
       from it (doc/attempts/first_valid_time_1 to 3).
     - receptor_stability at tt, slow and fast; receptor_loop at slow_rc_low and fast_rc_high in
       make crossings (50.39 deg at 10 nA at slow_rc_low in signoff sim, before the record);
       startup at fast_rc_high and slow_rc_low in make crossings
   * - R36
     - The search reaches codes 0 to 63 only, so in the response-map mode a pixel near a
       saturated code is never flagged.
     - serious
     - Not built yet: the response-map mode.
     - nothing yet
   * - R37
     - With the read-out's trim alone no thr code falls inside the map mode's window on every
       part.
     - serious
     - Not built yet: the map mode only with the per-pixel trim.
     - nothing yet
   * - R38
     - The built search takes two cycles a bit, so a map pixel takes 19 cycles and a frame 304.
     - moderate
     - Not built yet: the map mode's timing.
     - nothing yet
   * - R39
     - Leaves drawn alone lose the wire loads between them, and the threshold's ratio starts at
       the bias block's idac diode.
     - moderate
     - Not built yet: the read-out core's layout.
     - nothing yet
   * - R40
     - At ff, 1.98 V and 70 C the start inverter's minimum-length pull-up leaked about 21 nA
       against the 6.8 nA that the starved sink can take, so the released start line sat at
       0.6 V and every start switch stayed partly on between out and vsrc.
     - serious
     - The pull-up is l=0.5 (xstartp in start_driver), which leaks picoamps, and the slow
       release on the starved sink stays. The start_line bench, an operating point of the
       start driver with the bias, level loop and 16 receptors on their start switches, puts
       the released line at 0.0022 to 0.0026 mV at tt, 0.0006 to 0.0008 mV at slow and 0.0070
       to 0.0081 mV at fast over 30 mismatch samples (signoff sim on the schematic). With the
       pull-up back at minimum length the same bench gives 436 to 819 mV at fast.
     - start_line at tt, slow and fast over 30 samples (at most 50 mV), and the planted fault
       start_pullup_min_length, which fails it at fast; startup_start_line at the end of the
       startup run; start_line at fast_low and fast_rc_high in make crossings
   * - R41
     - startup measured its settling against each pixel's own final value and reset_release
       both of its rows against the run's own end, so a row that never left park, or a run
       line that never rose, passed every row.
     - serious
     - startup also judges the start line at the end of its run and the smaller of the step
       pixels' final responses (pixels 7 and 8, at least 5 mV), and reset_release judges the
       time at which run rises (18 us after the ramp: two synchroniser cycles and the 16-cycle
       release from the first clock edge) and vref's rise between run and the first compare,
       the replica's release step (at least 300 mV; 643 mV at tt, 749 mV at slow, 500 mV at
       fast in signoff sim). Two probes on copies of the project, not kept: with the start
       pull-up at w=1.68 l=0.15 (twice the width, minimum length) startup at fast gave
       settle_us = 0, which its settling row still passes, but the start line at 897 mV and the
       step lobes at 0.0018 mV, which fail startup_start_line and startup_lobes. With the
       channel's run pin held low while the controller's run line rose, reset_release at tt
       gave a release step of 2.7 mV, which fails replica_release_step, while reset_vref_first
       (0.018 mV) and bias_settle (11.3 us) still passed. With the bench's run line itself held
       low, the run-time measure finds no rise and every reset_release row fails as not
       measured. startup with run held low still passed at tt, since the row's release does not
       depend on run; reset_release is the bench that judges run.
     - startup_start_line, startup_lobes, reset_run_time and replica_release_step at tt, slow
       and fast
   * - R42
     - The kit's photodiode cell as drawn (441 um2, 84 um of perimeter) leaks 18 pA at ff,
       0.4 V of reverse bias and 70 C, against the 10 pA background, so edge_spread at fast
       would fail on the drawn pixel.
     - serious
     - Not built yet: it belongs to the receptor's layout, which keeps a small junction at the
       least area that the kit's rules allow or cancels the dark current with a covered
       reference junction, and states the dark current against temperature in the datasheet.
     - nothing yet; pd_dark_pa and edge_spread at fast on the extracted receptor once it is drawn
   * - R43
     - With the comparator's clock gated by the logic, cal_offset's ramps, which read a fire at
       every whole microsecond, would find no trip during reset and none inside the hold, and
       read in the scan its trip arithmetic would be biased by up to 1.9 mV.
     - serious
     - The search in cal_offset fires the comparator from the controller's gated clock. The two
       ramps, which run in reset and in the hold where the controller fires nothing, get a bench
       clock on the comparator at every edge, as the deck says beside it. The strongarm_idle
       bench finds the comparator's trip point by bisection after idle times of 1 us, 8 us and
       1.1 ms, and the project row comparator_idle holds the shift at 0.1 mV or less over 10
       mismatch samples at each corner.
     - trim_offset, trim_offset_stretch, offset_before_trim and comparator_idle at tt, slow and
       fast (clean-clone CI of 859cc5e: -1.04 to 0.64 mV after trim at worst, idle shift at most
       0.055 mV)
   * - R44
     - The logic's behavioural comparator fires on every rising edge, so an enable one cycle late
       would pass logic_bench, and the reset test samples only on falling edges.
     - serious
     - The behavioural comparator fires on the gated clock alone and holds its output between
       fires, and the self-checking bench fails any decision read without a fire since the last
       DAC change. The reset test samples the gated clock in every high phase of clk and fails a
       fire outside the sampled cycles, in reset, or cut short. The channel bench counts the
       StrongARM's fires against the controller's decisions (project row comparator_fires).
     - logic_bench, with the planted fault logic_late_enable failing it (15676 failures);
       comparator_fires at tt, slow and fast, 38 fires for 38 decisions in each power-up
       (clean-clone CI of 859cc5e)
   * - P4
     - At ff, 1.62 V and 70 C, 25 of 30 mismatch samples place the edge right, against the 28
       that the placement row asks at slow, and the least margin is -0.42 mV.
     - serious
     - The level now sits at 0.80 V at fast_low, the trim chain is sized for the threshold's
       spread (0.33 mV sigma of the half-width at slow, from 0.67) and the default threshold is
       thr 9. make crossings then placed 30 of 30 right at fast_low and at slow_high.
     - make crossings (fast_low, slow_high); the margin row is met at fast_low (1.71 mV) and
       still missed at slow_high (0.60 mV, from runs whose operating points did not converge,
       P5), listed in ``signoff/pending`` with doc/attempts/crossing_placement_1 to 4
   * - P5
     - With the bias boost off, the isf half's 32 diode units hang on picoamps of leakage between
       two off switches, and the channel's DC operating points fail to converge (gmin and source
       stepping) in 69 of 100 placement samples at slow and at slow_high; ngspice's transient
       op then stands in with unsettled photodiode nodes, which gave both wrong samples of
       make placement-yield and an edge spread of 34% in edge_light at slow_high.
     - serious
     - The units are clamped to VDD while the boost is off (xsfclamp) and the transmission
       gate's pMOS is l=0.5, so the off boost leaks 0.065 pA into isf at fast and 70 C. A keeper
       tried before it left the benches that start from a supply at 0 V with no operating point
       at slow, and was taken out. tools/opcheck.py fails any deck bench's run whose log holds a
       transient op.
     - signoff sim placement at slow, 30 samples: all 210 operating points converged; startup,
       reset_release and channel at slow start from 0 V supply
       (doc/failures/bias_boost_floating_unit_node.md); CI runs opcheck on every deck bench
   * - P6
     - receptor_loop's 10 nA phase margin, taken with no network on the smoothed follower, read
       as a receptor's in the row, where the network lowers it.
     - minor
     - Datasheet and README name the bench's configuration.
     - none; no run measures the row's margin
