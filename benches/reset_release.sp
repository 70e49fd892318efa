OCORE power-up with reset released at the end of the supply ramp, through calibration
.include spice/channel.spice

* light pattern, a 10:1 step on 100 pA
.param iph0=100p iph1=100p iph2=100p iph3=100p iph4=100p iph5=100p iph6=100p iph7=100p
.param iph8=1n iph9=1n iph10=1n iph11=1n iph12=1n iph13=1n iph14=1n iph15=1n

* instants
* Reset is released as the supply reaches its level, the earliest a power-on reset can. The clock
* starts on the next whole microsecond. It stops in its low phase two cycles after cal_done, since
* nothing after calibration is judged here, and the rest of the run only lets every line settle for
* the settled values. The row stays parked after cal_done (the channel's caldone pin is held low),
* because its start-up would only delay those values. The channel and startup benches run the
* row's release, the hold and the scan.
.param ramp=10u settled=200u
.csparam ramp={ramp}
.csparam settled={settled}

* supply and bias currents
vdd vdd 0 pwl(0 0 {ramp} {vdd})
iipr ipr 0 pwl(0 0 {ramp} 200n)
iisf isf 0 pwl(0 0 {ramp} 125n)
iisat vdd isat pwl(0 0 {ramp} 25n)
iird vdd ird pwl(0 0 {ramp} 1u)
iidac vdd idac pwl(0 0 {ramp} 60n)
iilvl ilvl 0 pwl(0 0 {ramp} 3n)

* photocurrents
ipd0 pd0 0 {iph0}
ipd1 pd1 0 {iph1}
ipd2 pd2 0 {iph2}
ipd3 pd3 0 {iph3}
ipd4 pd4 0 {iph4}
ipd5 pd5 0 {iph5}
ipd6 pd6 0 {iph6}
ipd7 pd7 0 {iph7}
ipd8 pd8 0 {iph8}
ipd9 pd9 0 {iph9}
ipd10 pd10 0 {iph10}
ipd11 pd11 0 {iph11}
ipd12 pd12 0 {iph12}
ipd13 pd13 0 {iph13}
ipd14 pd14 0 {iph14}
ipd15 pd15 0 {iph15}

* clock and reset, 1 kOhm drivers with 2 ns edges
* The clock gives 55 rising edges from 11 us, two past cal_done.
vclk clksrc 0 pulse(0 {vdd} 11u 2n 2n 498n 1u 55)
rclk clksrc clk 1k
* The clock's wiring capacitance keeps every clock edge a resolved point of the transient. Without
* it the solver stepped over edges at which the comparator did not fire, and the logic saw them up
* to 23 ns late.
cclk clk 0 20f
vrst rstsrc 0 pwl(0 0 {ramp} 0 {ramp+2n} {vdd})
rrst rstsrc rst 1k

* thr 0, so the trim lines carry the code itself after cal_done
vthr thr 0 0

xch pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ a0 a1 a2 a3 cal search parked run d0 d1 d2 d3 d4 d5 clkcmp q ipr isf isat ird idac ilvl vdd 0 channel

* controller, co-simulated, the product build
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model toanalog dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ocore_ctrl.vvp"]
ain [thr thr thr thr q rst clk] [dthr3 dthr2 dthr1 dthr0 dcmp drst dclk] tologic
actrl [dthr3 dthr2 dthr1 dthr0 dcmp drst dclk]
+ [dneg15 dneg14 dneg13 dneg12 dneg11 dneg10 dneg9 dneg8 dneg7 dneg6 dneg5 dneg4 dneg3 dneg2 dneg1 dneg0 dpos15 dpos14 dpos13 dpos12 dpos11 dpos10 dpos9 dpos8 dpos7 dpos6 dpos5 dpos4 dpos3 dpos2 dpos1 dpos0
+ dframe da3 da2 da1 da0 dsearch dclkcmp drun dvalid dneg dpos ddone dcal dd5 dd4 dd3 dd2 dd1 dd0] ctrl
aout [da3 da2 da1 da0 dsearch dclkcmp drun ddone dcal dd5 dd4 dd3 dd2 dd1 dd0]
+ [a3src a2src a1src a0src searchsrc clkcmpsrc runsrc donesrc calsrc d5src d4src d3src d2src d1src d0src] toanalog

* logic lines into the channel, 1 kOhm and 20 fF of wiring each
* The channel's clk pin takes the controller's gated comparator clock.
rclkcmp clkcmpsrc clkcmp 1k
rrun runsrc run 1k
rdone donesrc caldone 1k
rcal calsrc cal 1k
rsearch searchsrc search 1k
ra0 a0src a0 1k
ra1 a1src a1 1k
ra2 a2src a2 1k
ra3 a3src a3 1k
rd0 d0src d0 1k
rd1 d1src d1 1k
rd2 d2src d2 1k
rd3 d3src d3 1k
rd4 d4src d4 1k
rd5 d5src d5 1k
cclkcmp clkcmp 0 20f
crun run 0 20f
cdone caldone 0 20f
vparked parked 0 0
ccal cal 0 20f
csearch search 0 20f
ca0 a0 0 20f
ca1 a1 0 20f
ca2 a2 0 20f
ca3 a3 0 20f
cd0 d0 0 20f
cd1 d1 0 20f
cd2 d2 0 20f
cd3 d3 0 20f
cd4 d4 0 20f
cd5 d5 0 20f

.options klu

.control
save v(vdd) v(cal) v(run) v(caldone) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
+ v(xch.vref) v(xch.vsrc) v(ipr) v(isf) v(isat) v(ird) v(idac)
tran 20n $&settled 0 1u
let half = v(vdd)[length(v(vdd)) - 1] / 2
let last = length(v(vdd)) - 1

* calibration time and trim code
meas tran tdone when v(caldone)=$&half rise=1
let cycles = ceil((tdone - ramp) / 1u)
let tcode = tdone + 0.5u
let code = 0
foreach bit 0 1 2 3 4 5
  meas tran dbit find v(d{$bit}) at=$&tcode
  if dbit gt half
    let code = code + 2^$bit
  end
end

* the search's first compare
* Its decision always raises d4, one period after that compare's clock edge.
meas tran tcal when v(cal)=$&half rise=1
meas tran tmove when v(d4)=$&half rise=1 td=$&tcal
let tcompare = tmove - 1u - 20n
let comparus = (tcompare - ramp) * 1e6
meas tran trun when v(run)=$&half rise=1
let runus = (trun - ramp) * 1e6

* the replica's release
* vref follows the parked replica on vsrc until run rises, then climbs to its operating level. A
* run line that never rose would leave vref parked, equal at the first compare and at the end.
meas tran vrefparked find v(xch.vref) at=$&trun

* vref at the first compare against its settled value
meas tran vreffirst find v(xch.vref) at=$&tcompare
let vrefsettled = v(xch.vref)[last]
let vrefmv = 1000 * abs(vreffirst - vrefsettled)
echo "vref_settling first_v $&vreffirst settled_v $&vrefsettled"
let releasemv = 1000 * (vreffirst - vrefparked)

* bias lines, each against its settled value
* A line's settling time is its last crossing of a 1 mV band around its settled value before
* cal_done, counted from the end of the supply ramp, or its last crossing of all if it is still
* outside the band at cal_done. The read-out's tail line takes a short kick when cal falls, which is
* operation, not settling. A line that never leaves the band after the ramp gives zero.
let latest = 0
let worstmv = 0
foreach line ipr isf isat ird idac
  let error = abs(v($line) - v($line)[last])
  meas tran lineerror find error at=$&tcompare
  let linemv = 1000 * lineerror
  let settle = 0
  let tband = 0
  meas tran doneerror find error at=$&tdone
  if doneerror gt 1e-3
    meas tran tband when error=1e-3 cross=last
  else
    meas tran tband when error=1e-3 cross=last from=$&ramp to=$&tdone
  end
  if tband gt ramp
    let settle = (tband - ramp) * 1e6
  end
  echo "bias_line $line first_mv $&linemv settle_us $&settle"
  if settle gt latest
    let latest = settle
  end
  if linemv gt worstmv
    let worstmv = linemv
  end
end

echo "cal_cycles = $&cycles"
echo "trim_code = $&code"
echo "run_us = $&runus"
echo "vref_release_mv = $&releasemv"
echo "first_compare_us = $&comparus"
echo "vref_first_mv = $&vrefmv"
echo "bias_first_mv = $&worstmv"
echo "bias_settle_us = $&latest"
.endc
.end
