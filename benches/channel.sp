OCORE channel from a supply ramp: calibration, the power-up hold, then one scan of the row, twice
.include spice/channel.spice

* light pattern
.param iph0=100p iph1=100p iph2=100p iph3=100p iph4=100p iph5=100p iph6=100p iph7=100p
.param iph8=1n iph9=1n iph10=1n iph11=1n iph12=1n iph13=1n iph14=1n iph15=1n
* end of light pattern

.param period=1u thr=8

* controller timing
* hold is the product's HOLD_CYCLES. The bench runs a controller built with HOLD_CYCLES = 4
* (build/rtl/ocore_ctrl_bench.vvp) and stops the clock for the other hold - 4 periods, so the
* analog row gets exactly the product's time before the first compare. The row's settling in
* that time is shown by the startup bench.
.param hold=1100 benchhold=4 pair=10
.param gap={(hold-benchhold)*period}

* instants on the 1 us clock grid
* Reset released at 15 us gives cal_done on the edge at 68 us. The clock stops in its low phase
* after the first hold edge and resumes in the same phase. The second power-up starts once the
* first scan is over, and its reset is released 26 us later on the same grid.
.param done1=68u
.param stop1={done1+1.75u}
.param down={done1+hold*period+(16*pair+15)*period}
.param release2={down+26u}
.param done2={release2+53u}
.param stop2={done2+1.75u}
* make run sets powerups=1 and ends the run after the first scan, since the user's pattern needs no
* dimmed second power-up.
.param powerups=2
.param tstop={powerups > 1 ? done2+hold*period+(16*pair+5)*period : done1+hold*period+(16*pair+5)*period}
.csparam hold={hold}
.csparam period={period}
.csparam pair={pair}
.csparam done1={done1}
.csparam down={down}
.csparam release2={release2}
.csparam done2={done2}
.csparam tstop={tstop}
.csparam powerups={powerups}

* supply and bias currents: power-up, then a power cycle at down
* The bias currents ramp with the supply, so no bench source forces an unpowered node.
vdd vdd 0 pwl(0 0 10u {vdd} {down+1u} {vdd} {down+6u} 0 {down+11u} 0 {down+21u} {vdd})
iipr ipr 0 pwl(0 0 10u 200n {down+1u} 200n {down+6u} 0 {down+11u} 0 {down+21u} 200n)
iisf isf 0 pwl(0 0 10u 125n {down+1u} 125n {down+6u} 0 {down+11u} 0 {down+21u} 125n)
iisat vdd isat pwl(0 0 10u 25n {down+1u} 25n {down+6u} 0 {down+11u} 0 {down+21u} 25n)
iird vdd ird pwl(0 0 10u 1u {down+1u} 1u {down+6u} 0 {down+11u} 0 {down+21u} 1u)
iidac vdd idac pwl(0 0 10u 60n {down+1u} 60n {down+6u} 0 {down+11u} 0 {down+21u} 60n)
iilvl ilvl 0 pwl(0 0 10u 3n {down+1u} 3n {down+6u} 0 {down+11u} 0 {down+21u} 3n)

* photocurrents
* While the supply is off the row is dimmed to a 10:1 step on 10 pA for the second power-up.
ipd0 pd0 0 pwl(0 {iph0} {down+6u} {iph0} {down+6.1u} 10p)
ipd1 pd1 0 pwl(0 {iph1} {down+6u} {iph1} {down+6.1u} 10p)
ipd2 pd2 0 pwl(0 {iph2} {down+6u} {iph2} {down+6.1u} 10p)
ipd3 pd3 0 pwl(0 {iph3} {down+6u} {iph3} {down+6.1u} 10p)
ipd4 pd4 0 pwl(0 {iph4} {down+6u} {iph4} {down+6.1u} 10p)
ipd5 pd5 0 pwl(0 {iph5} {down+6u} {iph5} {down+6.1u} 10p)
ipd6 pd6 0 pwl(0 {iph6} {down+6u} {iph6} {down+6.1u} 10p)
ipd7 pd7 0 pwl(0 {iph7} {down+6u} {iph7} {down+6.1u} 10p)
ipd8 pd8 0 pwl(0 {iph8} {down+6u} {iph8} {down+6.1u} 100p)
ipd9 pd9 0 pwl(0 {iph9} {down+6u} {iph9} {down+6.1u} 100p)
ipd10 pd10 0 pwl(0 {iph10} {down+6u} {iph10} {down+6.1u} 100p)
ipd11 pd11 0 pwl(0 {iph11} {down+6u} {iph11} {down+6.1u} 100p)
ipd12 pd12 0 pwl(0 {iph12} {down+6u} {iph12} {down+6.1u} 100p)
ipd13 pd13 0 pwl(0 {iph13} {down+6u} {iph13} {down+6.1u} 100p)
ipd14 pd14 0 pwl(0 {iph14} {down+6u} {iph14} {down+6.1u} 100p)
ipd15 pd15 0 pwl(0 {iph15} {down+6u} {iph15} {down+6.1u} 100p)

* clock and reset, 1 kOhm drivers with 2 ns edges
* Three pulse trains in series, so the stopped clock sets no breakpoints in the gaps. A gated
* free-running pulse cut every step there to its edges and took two thirds of the run time.
.param start2={stop1+gap+period/4} start3={stop2+gap+period/4}
vclk1 clksrc clk12 pulse(0 {vdd} 12u 2n 2n {period/2-2n} {period} {floor(0.5+(stop1-12u)/period)})
vclk2 clk12 clk23 pulse(0 {vdd} {start2} 2n 2n {period/2-2n} {period} {floor(0.5+(stop2-start2)/period)})
vclk3 clk23 0 pulse(0 {vdd} {start3} 2n 2n {period/2-2n} {period})
rclk clksrc clk 1k
* The clock's wiring capacitance keeps every clock edge a resolved point of the transient. Without
* it the solver stepped over edges at which the comparator did not fire, and the logic saw them up
* to 23 ns late.
cclk clk 0 20f
vrst rstsrc 0 pwl(0 0 15u 0 15.002u {vdd} {down} {vdd} {down+2n} 0 {release2} 0 {release2+2n} {vdd})
rrst rstsrc rst 1k

xch pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ a0 a1 a2 a3 cal search caldone run d0 d1 d2 d3 d4 d5 clkcmp q ipr isf isat ird idac ilvl vdd 0 channel

* controller, co-simulated
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model toanalog dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ocore_ctrl_bench.vvp"]
vthr3 thr3 0 {vdd*floor(thr/8)}
vthr2 thr2 0 {vdd*(floor(thr/4)-2*floor(thr/8))}
vthr1 thr1 0 {vdd*(floor(thr/2)-2*floor(thr/4))}
vthr0 thr0 0 {vdd*(thr-2*floor(thr/2))}
ain [thr3 thr2 thr1 thr0 q rst clk] [dthr3 dthr2 dthr1 dthr0 dcmp drst dclk] tologic
actrl [dthr3 dthr2 dthr1 dthr0 dcmp drst dclk]
+ [dneg15 dneg14 dneg13 dneg12 dneg11 dneg10 dneg9 dneg8 dneg7 dneg6 dneg5 dneg4 dneg3 dneg2 dneg1 dneg0
+ dpos15 dpos14 dpos13 dpos12 dpos11 dpos10 dpos9 dpos8 dpos7 dpos6 dpos5 dpos4 dpos3 dpos2 dpos1 dpos0
+ dframe da3 da2 da1 da0 dsearch dclkcmp drun dvalid dneg dpos ddone dcal dd5 dd4 dd3 dd2 dd1 dd0] ctrl
aout [da3 da2 da1 da0 dsearch dclkcmp drun ddone dcal dd5 dd4 dd3 dd2 dd1 dd0]
+ [a3src a2src a1src a0src searchsrc clkcmpsrc runsrc donesrc calsrc d5src d4src d3src d2src d1src d0src] toanalog
aflags [dframe dvalid dneg dpos] [frame valid edgeneg edgepos] toanalog
amaps [dneg15 dneg14 dneg13 dneg12 dneg11 dneg10 dneg9 dneg8 dneg7 dneg6 dneg5 dneg4 dneg3 dneg2 dneg1 dneg0
+ dpos15 dpos14 dpos13 dpos12 dpos11 dpos10 dpos9 dpos8 dpos7 dpos6 dpos5 dpos4 dpos3 dpos2 dpos1 dpos0]
+ [mapneg15 mapneg14 mapneg13 mapneg12 mapneg11 mapneg10 mapneg9 mapneg8 mapneg7 mapneg6 mapneg5 mapneg4
+ mapneg3 mapneg2 mapneg1 mapneg0 mappos15 mappos14 mappos13 mappos12 mappos11 mappos10 mappos9 mappos8
+ mappos7 mappos6 mappos5 mappos4 mappos3 mappos2 mappos1 mappos0] toanalog

* logic lines into the channel, 1 kOhm and 20 fF of wiring each
* The channel's clk pin takes the controller's gated comparator clock.
rclkcmp clkcmpsrc clkcmp 1k
rrun runsrc run 1k
rdone donesrc caldone 1k
rcal calsrc cal 1k
rsearch searchsrc search 1k
rd0 d0src d0 1k
rd1 d1src d1 1k
rd2 d2src d2 1k
rd3 d3src d3 1k
rd4 d4src d4 1k
rd5 d5src d5 1k
ra0 a0src a0 1k
ra1 a1src a1 1k
ra2 a2src a2 1k
ra3 a3src a3 1k
cclkcmp clkcmp 0 20f
crun run 0 20f
cdone caldone 0 20f
ccal cal 0 20f
csearch search 0 20f
cd0 d0 0 20f
cd1 d1 0 20f
cd2 d2 0 20f
cd3 d3 0 20f
cd4 d4 0 20f
cd5 d5 0 20f
ca0 a0 0 20f
ca1 a1 0 20f
ca2 a2 0 20f
ca3 a3 0 20f

* KLU takes about a third off the run time here. The 1 us step limit keeps the 14 ms run short,
* since ngspice would otherwise cap every step at the 20 ns print step. The clock and logic edges
* are breakpoints, so the compares are still resolved. The earlier bench, with a gated clock and a
* 250 ns limit, gave the same responses within 1 uV at every corner.
.options klu

.control
save v(vdd) v(clkcmp) v(cal) v(run) v(caldone) v(valid) v(edgepos) v(edgeneg) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) i(vdd)
+ v(a0) v(a1) v(a2) v(a3) v(search) v(frame) v(xch.rawbus) v(xch.smbus) v(xch.vsrc) v(xch.vref)
+ v(mappos0) v(mappos1) v(mappos2) v(mappos3) v(mappos4) v(mappos5) v(mappos6) v(mappos7)
+ v(mappos8) v(mappos9) v(mappos10) v(mappos11) v(mappos12) v(mappos13) v(mappos14) v(mappos15)
+ v(mapneg0) v(mapneg1) v(mapneg2) v(mapneg3) v(mapneg4) v(mapneg5) v(mapneg6) v(mapneg7)
+ v(mapneg8) v(mapneg9) v(mapneg10) v(mapneg11) v(mapneg12) v(mapneg13) v(mapneg14) v(mapneg15)
tran 20n $&tstop 0 1u
let half = v(vdd)[length(v(vdd)) - 1] / 2

foreach run 1 2
  let over = $run gt powerups
  if over
    break
  end
  if $run = 1
    let from = done1 - 5u
    let calfrom = 0
    let release = 15u
    set label = decision
    set maplabel = map
  else
    let from = done2 - 5u
    let calfrom = down
    let release = release2
    set label = decision_dim
    set maplabel = map_dim
  end

  * trim code, from code + thr on the hold and code - thr before the first valid
  meas tran tdone when v(caldone)=$&half rise=1 td=$&from
  meas tran tfirst when v(valid)=$&half rise=1 td=$&tdone
  let thigh = tdone + 0.5u
  let tlow = tfirst - 0.5u
  let high = 0
  let low = 0
  foreach bit 0 1 2 3 4 5
    meas tran dbit find v(d{$bit}) at=$&thigh
    if dbit gt half
      let high = high + 2^$bit
    end
    meas tran dbit find v(d{$bit}) at=$&tlow
    if dbit gt half
      let low = low + 2^$bit
    end
  end

  * vref at the search's first compare, and vref settled at the end of the hold
  * cal rises two cycles after the release and 40 before the search. The search's first decision moves the code
  * off the mid code and always raises d4, one period after that compare's clock edge.
  meas tran tcal when v(cal)=$&half rise=1 td=$&calfrom
  meas tran tmove when v(d4)=$&half rise=1 td=$&tcal
  let tcompare = tmove - period - 20n
  meas tran vreffirst find v(xch.vref) at=$&tcompare
  meas tran vrefsettled find v(xch.vref) at=$&tlow
  echo "vref_settling power_up $run first_v $&vreffirst settled_v $&vrefsettled"

  * valid pulses inside the hold, each one clock period wide
  let tholdend = tdone + hold * 1u
  meas tran validarea integ v(valid) from=$&tdone to=$&tholdend
  let early = floor(0.5 + validarea / (2 * half * 1u))

  * the first full scan after the hold, read on each valid
  * The pixel is the address on the lines just before valid, since the address moves with it.
  foreach pulse 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    meas tran tvalid when v(valid)=$&half rise=$pulse td=$&tdone
    let tread = tvalid + 100n
    let tinput = tvalid - 100n
    let pixelv = 0
    foreach bit 0 1 2 3
      meas tran abit find v(a{$bit}) at=$&tinput
      if abit gt half
        let pixelv = pixelv + 2^$bit
      end
    end
    set pixel = $&pixelv
    meas tran pos find v(edgepos) at=$&tread
    meas tran neg find v(edgeneg) at=$&tread
    meas tran resp find v(xch.rawbus) at=$&tinput
    meas tran base find v(xch.smbus) at=$&tinput
    let respmv = 1000 * (resp - base)
    let posbit = pos gt half
    let negbit = neg gt half
    echo "$label pixel $pixel pos $&posbit neg $&negbit response_mv $&respmv"
  end

  * edge maps at the frame pulse after the first scan
  * The frame pulse should rise with the 16th valid, and the maps then hold every pixel's pair.
  meas tran tframe when v(frame)=$&half rise=1 td=$&tholdend
  let gapns = 1e9 * (tframe - tvalid)
  echo "frame power_up $run valid_gap_ns $&gapns"
  let tmap = tframe + 100n
  foreach pixel 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran pos find v(mappos{$pixel}) at=$&tmap
    meas tran neg find v(mapneg{$pixel}) at=$&tmap
    let posbit = pos gt half
    let negbit = neg gt half
    echo "$maplabel pixel $pixel pos $&posbit neg $&negbit"
  end

  * comparator fires against the controller's decisions, from the release to the 16th valid
  * Each fire is one high phase of clkcmp. The controller decides on each of the search's six
  * trials and on both compares of a pair, one pair a valid.
  let tcount = tvalid + 1u
  meas tran clockarea integ v(clkcmp) from=$&release to=$&tcount
  let fires = floor(0.5 + clockarea / (2 * half * 0.5u))
  meas tran validcount integ v(valid) from=$&release to=$&tcount
  let decisions = 6 + 2 * floor(0.5 + validcount / (2 * half * 1u))
  echo "comparator_fires power_up $run fires $&fires decisions $&decisions"

  if $run = 1
    let fires1 = fires
    let decisions1 = decisions
    let cycles = (tdone - 15u) / 1u
    let code = (high + low) / 2
    let early1 = early
    let tscan = tfirst
  else
    let fires2 = fires
    let decisions2 = decisions
    let code2 = (high + low) / 2
    let early2 = early
    let tscan2 = tfirst
  end
end

echo "cal_cycles = $&cycles"
echo "trim_code = $&code"
let scanus = tscan * 1e6
echo "scan_start_us = $&scanus"

* second power-up on the dim row
* Calibration runs on vref, so the dim row must not move the trim code.
if powerups gt 1
  let shift = abs(code2 - code)
  echo "trim_code_dim = $&code2"
  echo "code_shift = $&shift"

  let firesoff = abs(fires1 - decisions1) + abs(fires2 - decisions2)
  echo "fires_off_decisions = $&firesoff"

  let earlyvalids = early1 + early2
  echo "early_valids = $&earlyvalids"

  * first valid of the second power-up, counted from the start of its supply ramp
  let scandimus = (tscan2 - down - 11u) * 1e6
  echo "scan_start_dim_us = $&scandimus"
end

* supply current over ten cycles of the first scan
let tfrom = tscan
let tto = tscan + 10u
meas tran idd avg i(vdd) from=$&tfrom to=$&tto
let iddua = -1e6 * idd
echo "idd_ua = $&iddua"
meas tran vsrcv find v(xch.vsrc) at=$&tscan
meas tran vrefv find v(xch.vref) at=$&tscan
echo "vsrc_v = $&vsrcv"
echo "vref_v = $&vrefv"

.endc
.end
