OCORE channel from a supply ramp: calibration, then one scan of the row
.include spice/channel.spice

* light pattern
.param iph0=100p iph1=100p iph2=100p iph3=100p iph4=100p iph5=100p iph6=100p iph7=100p
.param iph8=1n iph9=1n iph10=1n iph11=1n iph12=1n iph13=1n iph14=1n iph15=1n
* end of light pattern

.param period=1u thr=7

* supply and bias currents: power-up, then a power cycle at 572 us
* The bias currents ramp with the supply, so no bench source forces an unpowered node.
vdd vdd 0 pwl(0 0 10u {vdd} 573u {vdd} 578u 0 583u 0 593u {vdd})
iipr ipr 0 pwl(0 0 10u 200n 573u 200n 578u 0 583u 0 593u 200n)
iisf isf 0 pwl(0 0 10u 125n 573u 125n 578u 0 583u 0 593u 125n)
iisat vdd isat pwl(0 0 10u 25n 573u 25n 578u 0 583u 0 593u 25n)
iird vdd ird pwl(0 0 10u 1u 573u 1u 578u 0 583u 0 593u 1u)
iidac vdd idac pwl(0 0 10u 60n 573u 60n 578u 0 583u 0 593u 60n)
iilvl ilvl 0 pwl(0 0 10u 300p 573u 300p 578u 0 583u 0 593u 300p)

* photocurrents
* Pixel 0, addressed during calibration, is dimmed to 10 pA for the second power-up.
ipd0 pd0 0 pwl(0 {iph0} 572u {iph0} 572.1u 10p)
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
* The clock is held low from 74.75 us to 500.75 us, in its low phase, while the row settles
* from the supply ramp. The controller and comparator only wait, and the run is cut by two thirds.
vclk clkfree 0 pulse(0 {vdd} 12u 2n 2n {period/2-2n} {period})
bclk clksrc 0 v = (time < 74.75u || time > 500.75u) ? v(clkfree) : 0
rclk clksrc clk 1k
vrst rstsrc 0 pwl(0 0 15u 0 15.002u {vdd} 572u {vdd} 572.002u 0 598u 0 598.002u {vdd})
rrst rstsrc rst 1k

xch pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ a0 a1 a2 a3 cal d0 d1 d2 d3 d4 d5 clk q ipr isf isat ird idac ilvl vdd 0 channel

* controller, co-simulated
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model toanalog dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ocore_ctrl.vvp"]
vthr3 thr3 0 {vdd*floor(thr/8)}
vthr2 thr2 0 {vdd*(floor(thr/4)-2*floor(thr/8))}
vthr1 thr1 0 {vdd*(floor(thr/2)-2*floor(thr/4))}
vthr0 thr0 0 {vdd*(thr-2*floor(thr/2))}
ain [thr3 thr2 thr1 thr0 q rst clk] [dthr3 dthr2 dthr1 dthr0 dcmp drst dclk] tologic
actrl [dthr3 dthr2 dthr1 dthr0 dcmp drst dclk] [dvalid dneg dpos ddone dcal dd5 dd4 dd3 dd2 dd1 dd0] ctrl
aout [dcal dd5 dd4 dd3 dd2 dd1 dd0] [calsrc d5src d4src d3src d2src d1src d0src] toanalog
aflags [dvalid dneg dpos ddone] [valid edgeneg edgepos caldone] toanalog

* logic lines into the channel, 1 kOhm and 20 fF of wiring each
rcal calsrc cal 1k
rd0 d0src d0 1k
rd1 d1src d1 1k
rd2 d2src d2 1k
rd3 d3src d3 1k
rd4 d4src d4 1k
rd5 d5src d5 1k
ccal cal 0 20f
cd0 d0 0 20f
cd1 d1 0 20f
cd2 d2 0 20f
cd3 d3 0 20f
cd4 d4 0 20f
cd5 d5 0 20f

* address counter, stepped by valid
* The user's side of the port: the address moves in the cycle after each valid pulse.
aone one pullup
.model pullup d_pullup
aadr0 one dvalid null null dadr0 nadr0 toggle
aadr1 one nadr0 null null dadr1 nadr1 toggle
aadr2 one nadr1 null null dadr2 nadr2 toggle
aadr3 one nadr2 null null dadr3 nadr3 toggle
.model toggle d_tff clk_delay=5n set_delay=5n reset_delay=5n ic=0 rise_delay=5n fall_delay=5n
aadr [dadr0 dadr1 dadr2 dadr3] [a0src a1src a2src a3src] toanalog
ra0 a0src a0 10k
ra1 a1src a1 10k
ra2 a2src a2 10k
ra3 a3src a3 10k

* KLU takes about a third off the run time here.
.options klu

.control
save v(vdd) v(caldone) v(valid) v(edgepos) v(edgeneg) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) i(vdd)
+ v(xch.rawbus) v(xch.smbus) v(xch.vsrc) v(xch.vref)
* The receptors can discharge their photodiode nodes only by the photocurrent after the supply
* ramp, so the row needs about 400 us at 100 pA (tt) and about 500 us at slow before it is read.
tran 20n 656u
let half = v(vdd)[length(v(vdd)) - 1] / 2

* trim codes of both power-ups
* The DAC holds code + thr for the two cycles after cal_done, then code - thr.
foreach start 0 590u
  meas tran tdone when v(caldone)=$&half rise=1 td=$start
  let thigh = tdone + 0.5u
  let tlow = tdone + 2.5u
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
  if $start = 0
    let cycles = (tdone - 15u) / 1u
    let code = (high + low) / 2
  else
    let code2 = (high + low) / 2
  end
end
echo "cal_cycles = $&cycles"
echo "trim_code = $&code"

* second power-up with the addressed pixel at 10 pA
* Calibration runs on vref, so the dim pixel must not move the trim code.
let shift = abs(code2 - code)
echo "trim_code_dim = $&code2"
echo "code_shift = $&shift"

* decisions of the scan after the clock resumes, read on each valid
* Valid 1 ends the first pair before the pause, and the pair of valid 2 straddles it, so valids
* 3 to 18 give one fresh scan, from pixel 2 round to pixel 1.
foreach pulse 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let pixelv = $pulse - 1 - 16 * floor(($pulse - 1) / 16)
  set pixel = $&pixelv
  meas tran tvalid when v(valid)=$&half rise=$pulse
  if $pulse = 3
    let tscan = tvalid
  end
  let tread = tvalid + 100n
  let tinput = tvalid - 100n
  meas tran pos find v(edgepos) at=$&tread
  meas tran neg find v(edgeneg) at=$&tread
  meas tran resp find v(xch.rawbus) at=$&tinput
  meas tran base find v(xch.smbus) at=$&tinput
  let respmv = 1000 * (resp - base)
  let posbit = pos gt half
  let negbit = neg gt half
  echo "decision pixel $pixel pos $&posbit neg $&negbit response_mv $&respmv"
end
let scanus = tscan * 1e6
echo "scan_start_us = $&scanus"

* supply current over ten cycles of that scan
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
