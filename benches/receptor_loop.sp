OCORE receptor loop gain at the feedback gate, decade steps, dark current and step response
.include ../spice/bias.spice
.include ../spice/network.spice
.include ../spice/receptor.spice
.include ../spice/level.spice

.param iph = 1e-10
* time scale of the step, about UT Cpd/Iph with the amplifier gate on pd
.param tscale = {5e-15/iph}

vdd vdd 0 {vdd}

* bias currents, sunk from or fed into the bias diodes
iipr ipr 0 200n
iisf isf 0 125n
iisat vdd isat 25n
iird vdd ird 1u
iidac vdd idac 60n
xbias ipr isf isat ird idac vdd 0 bias

* vsrc line, the level driver stood in by a source behind 10 kOhm and the row's wire
* The source is set to the level's own target at the corner, from a copy of the target generator
* that hangs on nothing else.
xtgt vtgt ipr vdd 0 level_target
vline line 0 0.15
rline line vsrc 10k
cline vsrc 0 64f

* light, and a 25 % step for the transient
ilight pd 0 {iph}
istep pd 0 pwl(0 0 {10*tscale} 0 {10.1*tscale} {0.25*iph})

* receptor, loop broken at the feedback gate
xrec pd out fbg vsrc ipr 0 vdd 0 receptor_open
vinj fbg out dc 0 ac 0
iinj 0 fbg dc 0 ac 0

* its two followers, each output wired to its next stage
xraw out raw isf vdd 0 network_follower
xsm out sm isf vdd 0 network_follower
craw raw 0 20f
csm sm 0 20f

* dark copy, feedback off, with its photodiode held at the receptor's pd
* The source current is the leakage of the pd node, photodiode and feedback source junction.
edark pdcopy 0 pd 0 1
esrc srccopy 0 vsrc 0 1
xdark pdcopy outcopy 0 srccopy ipr 0 vdd 0 receptor_open

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let light = @ilight[dc]

* the line at the level's target, with the replica light
alter ilight dc = 3e-10
op
alter vline dc = $&v(vtgt)
op
echo "vsrc_v = $&v(vsrc)"

* decade steps
* Each op opens a new plot, so the outputs are kept in shell variables.
foreach current 1e-11 1e-10 1e-9 1e-8
  alter ilight dc = $current
  op
  set out_$current = $&v(out)
end
let step_low = 1000 * ($out_1e-10 - $out_1e-11)
let step_high = 1000 * ($out_1e-8 - $out_1e-9)
echo "decade_10p_mv = $&step_low"
echo "decade_10n_mv = $&step_high"

* operating point at the bench light
alter ilight dc = $&light
op
let dark = -1e12 * i(edark)
echo "pd_dark_pa = $&dark"
echo "out_v = $&v(out)"
echo "pd_v = $&v(pd)"
echo "sm_v = $&v(sm)"

* voltage injection, then current injection
alter vinj ac = 1
ac dec 20 0.1 1g
set voltage_plot = $curplot
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 0.1 1g
let va = {$voltage_plot}.v(out)
let vb = {$voltage_plot}.v(fbg)
let iv = i(vinj)
wrdata loopgain_receptor.txt va vb iv
alter iinj ac = 0

* light step
let scale = 5e-15 / light
let tstep = scale / 50
let tstop = 40 * scale
tran $&tstep $&tstop
let before = v(out)[0]
let after = v(out)[length(v(out)) - 1]
let peak = vecmax(v(out))
let overshoot = 100 * (peak - after) / (after - before)
let step = 1000 * (after - before)
echo "step_mv = $&step"
echo "step_overshoot_pct = $&overshoot"
.endc
.end
