OCORE power-up: the row parked by the start-up, released, and settling on a 10:1 step
.include spice/channel.spice

.param release=64u window=2m background=10p
.csparam release={release}
.csparam window={window}

* supply and bias currents ramped from 0
vdd vdd 0 pwl(0 0 10u {vdd})
iipr ipr 0 pwl(0 0 10u 200n)
iisf isf 0 pwl(0 0 10u 125n)
iisat vdd isat pwl(0 0 10u 25n)
iird vdd ird pwl(0 0 10u 1u)
iidac vdd idac pwl(0 0 10u 60n)
iilvl ilvl 0 pwl(0 0 10u 3n)

* light, dark half at the background
ipd0 pd0 0 {background}
ipd1 pd1 0 {background}
ipd2 pd2 0 {background}
ipd3 pd3 0 {background}
ipd4 pd4 0 {background}
ipd5 pd5 0 {background}
ipd6 pd6 0 {background}
ipd7 pd7 0 {background}
ipd8 pd8 0 {10*background}
ipd9 pd9 0 {10*background}
ipd10 pd10 0 {10*background}
ipd11 pd11 0 {10*background}
ipd12 pd12 0 {10*background}
ipd13 pd13 0 {10*background}
ipd14 pd14 0 {10*background}
ipd15 pd15 0 {10*background}

* start line, released where the logic raises cal_done after a reset release at the end of the
* supply ramp, the earliest, 1 kOhm and 20 fF like a logic line
vdone donesrc 0 pwl(0 0 {release} 0 {release+2n} {vdd})
rdone donesrc caldone 1k
cdone caldone 0 20f

* run line, raised 18 us after the ramp as the logic does after the same reset release, 1 kOhm
* and 20 fF like a logic line
vrun runsrc 0 pwl(0 0 28u 0 28.002u {vdd})
rrun runsrc run 1k
crun run 0 20f

* other logic lines held: mid code, read-out in use, clock low, pixel 8 addressed
vcal cal 0 0
* The search line rides on cal, low as in the scan.
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 pwl(0 0 10u {vdd})
vclk clk 0 0
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
va3 a3 0 pwl(0 0 10u {vdd})

xch pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ a0 a1 a2 a3 cal cal caldone run d0 d1 d2 d3 d4 d5 clk q ipr isf isat ird idac ilvl vdd 0 channel

.options klu

.control
save v(xch.raw0) v(xch.raw1) v(xch.raw2) v(xch.raw3) v(xch.raw4) v(xch.raw5) v(xch.raw6) v(xch.raw7)
+ v(xch.raw8) v(xch.raw9) v(xch.raw10) v(xch.raw11) v(xch.raw12) v(xch.raw13) v(xch.raw14) v(xch.raw15)
+ v(xch.sm0) v(xch.sm1) v(xch.sm2) v(xch.sm3) v(xch.sm4) v(xch.sm5) v(xch.sm6) v(xch.sm7)
+ v(xch.sm8) v(xch.sm9) v(xch.sm10) v(xch.sm11) v(xch.sm12) v(xch.sm13) v(xch.sm14) v(xch.sm15)
+ v(xch.vsrc) v(pd0) v(pd8) v(xch.start)

* The run goes on well past the settling, so its last point is a settled reference.
let tend = release + window
let tstop = tend + 2u
tran 100n $&tstop 0 2u
let tlate = tend - 200u

* vsrc and the dim photodiode node while parked
meas tran vsrcpark find v(xch.vsrc) at=60u
meas tran pdpark find v(pd0) at=60u
echo "vsrc_parked_v = $&vsrcpark"
echo "pd_parked_v = $&pdpark"

* settling of raw minus smoothed after the release
* A pixel is settled once it stays within 0.5 mV of its value at the end of the run. The drift
* over the last 200 us shows whether that value is itself settled.
let settle = 0
let worst = 0
let drift = 0
foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let diff = v(xch.raw$p) - v(xch.sm$p)
  meas tran final find diff at=$&tend
  meas tran late find diff at=$&tlate
  let err = abs(diff - final) - 0.5m
  let last = release
  if vecmax(err) gt 0
    meas tran last when err=0 cross=LAST
  end
  let tp = (last - release) * 1e6
  let finalmv = 1000 * final
  echo "settle pixel $p us $&tp response_mv $&finalmv"
  if $p eq 7
    let lobe7 = -finalmv
  end
  if $p eq 8
    let lobe8 = finalmv
  end
  if tp gt settle
    let settle = tp
    let worst = $p
  end
  let dp = 1000 * abs(final - late)
  if dp gt drift
    let drift = dp
  end
end
echo "settle_us = $&settle"
echo "settle_pixel = $&worst"
echo "final_drift_mv = $&drift"

* the row released
* A row left parked by its start line gives no step response and a settling time of zero, so the
* step pixels' responses and the start line itself are judged at the end of the run. The dark
* side's lobe counts negative, so a lobe of the wrong sign reads below zero.
meas tran startend find v(xch.start) at=$&tend
let startmv = 1000 * startend
let lobe = lobe7
if lobe8 lt lobe
  let lobe = lobe8
end
echo "start_mv = $&startmv"
echo "step_lobe_mv = $&lobe"

.endc
.end
