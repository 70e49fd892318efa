OCORE edge placement of one mismatch sample, decisions at the sample's own trim and threshold
.include spice/channel.spice

vdd vdd 0 {vdd}
iipr ipr 0 200n
iisf isf 0 125n
iisat vdd isat 25n
iird vdd ird 1u
iidac vdd idac 60n
iilvl ilvl 0 3n

* light pattern, a 10:1 step on 100 pA between pixels 7 and 8
* Records set other patterns with signoff's --at on iph0 to iph15, or through tools/light.py.
.param iph0=100p iph1=100p iph2=100p iph3=100p iph4=100p iph5=100p iph6=100p iph7=100p
.param iph8=1n iph9=1n iph10=1n iph11=1n iph12=1n iph13=1n iph14=1n iph15=1n
* end of light pattern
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

* logic lines
* Each pixel takes 4 + settle clock periods of 1 us, counted from the rising edge E0 after which
* the address changes. The DAC sits at code + thr from E0 and at code - thr from E(2 + settle).
* Lines switch 5 ns after their edge with 2 ns ramps, as the controller's registers would.
.param thr=8 settle=6 ladder=0
.param period=1u skew=5n edge=2n
.param slot={(4 + settle) * period}
.csparam supply={vdd} thr={thr} settle={settle} period={period} ladder={ladder}
* The control script sets the DAC lines' levels and takes cal low for the compares. The channel's
* search line, which switches the DAC's half unit, rides on cal here, as the logic's search line
* does in the specification's calibration.
vcal cal 0 {vdd}
vd0 d0 0 pulse(0 0 {(2 + settle) * period + skew} {edge} {edge} {2 * period - edge} {slot})
vd1 d1 0 pulse(0 0 {(2 + settle) * period + skew} {edge} {edge} {2 * period - edge} {slot})
vd2 d2 0 pulse(0 0 {(2 + settle) * period + skew} {edge} {edge} {2 * period - edge} {slot})
vd3 d3 0 pulse(0 0 {(2 + settle) * period + skew} {edge} {edge} {2 * period - edge} {slot})
vd4 d4 0 pulse(0 0 {(2 + settle) * period + skew} {edge} {edge} {2 * period - edge} {slot})
vd5 d5 0 pulse(0 0 {(2 + settle) * period + skew} {edge} {edge} {2 * period - edge} {slot})
va0 a0 0 pulse(0 {vdd} {slot + skew} {edge} {edge} {slot - edge} {2 * slot})
va1 a1 0 pulse(0 {vdd} {2 * slot + skew} {edge} {edge} {2 * slot - edge} {4 * slot})
va2 a2 0 pulse(0 {vdd} {4 * slot + skew} {edge} {edge} {4 * slot - edge} {8 * slot})
va3 a3 0 pulse(0 {vdd} {8 * slot + skew} {edge} {edge} {8 * slot - edge} {16 * slot})
vclk clk 0 0

xch pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ a0 a1 a2 a3 cal cal vdd vdd d0 d1 d2 d3 d4 d5 clk q ipr isf isat ird idac ilvl vdd 0 channel

* The controller's search and compares are repeated on the analog channel alone, with the sign
* of outp - outn standing in for the StrongARM. Its own offset is trimmed out by the same search
* in the channel, so leaving it out of both steps changes the residual only by its common-mode
* shift.
.control
set num_threads=1
save v(xch.outp) v(xch.outn) v(xch.rawbus) v(xch.smbus)

* DAC line levels
* Each step alters only the two levels of the line pulses, so the extracted network is parsed once.
let levels = @vd0[pulse]

* trim search, MSB first, read-out inputs on vref
set code = 0
foreach weight 32 16 8 4 2 1
  let trialv = $code + $weight
  set trial = $&trialv
  foreach index 0 1 2 3 4 5
    let levels[0] = supply * (floor($trial / 2^$index) - 2 * floor($trial / 2^($index + 1)))
    let levels[1] = levels[0]
    alter vd$index pulse = levels
  end
  op
  if v(xch.outp) gt v(xch.outn)
    set code = $trial
  end
end
echo "trim_code = $code"

* compares at the controller's instants
* The bench reads outp - outn in place of the StrongARM at E(1 + settle) and E(3 + settle).
let high = $code + thr
if high gt 63
  let high = 63
end
let low = $code - thr
if low lt 0
  let low = 0
end
foreach index 0 1 2 3 4 5
  let levels[0] = supply * (floor(high / 2^$index) - 2 * floor(high / 2^($index + 1)))
  let levels[1] = supply * (floor(low / 2^$index) - 2 * floor(low / 2^($index + 1)))
  alter vd$index pulse = levels
end
alter vcal dc = 0
* The address and DAC edges are breakpoints, so a 1 us step limit still resolves them. Against a
* 50 ns limit it moved margin_mv by at most 0.004 mV and each compare by at most 0.01 mV at the
* read-out input over 30 samples at slow, and took a third less time.
let stop = 16 * (4 + settle) * period
tran 50n $&stop 0 1u
let slot = (4 + settle) * period
foreach pixel 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let tpos = slot * $pixel + (1 + settle) * period
  let tneg = slot * $pixel + (3 + settle) * period
  meas tran plushigh find v(xch.outp) at=$&tpos
  meas tran minushigh find v(xch.outn) at=$&tpos
  meas tran pluslow find v(xch.outp) at=$&tneg
  meas tran minuslow find v(xch.outn) at=$&tneg
  meas tran rawhigh find v(xch.rawbus) at=$&tpos
  meas tran smoothhigh find v(xch.smbus) at=$&tpos
  meas tran rawlow find v(xch.rawbus) at=$&tneg
  meas tran smoothlow find v(xch.smbus) at=$&tneg
  let pos = plushigh gt minushigh
  let neg = pluslow lt minuslow
  let resp = 1000 * (rawhigh - smoothhigh)
  let outhigh = 1000 * (plushigh - minushigh)
  let outlow = 1000 * (pluslow - minuslow)
  let inlow = 1000 * (rawlow - smoothlow)
  echo "decision pixel $pixel pos $&pos neg $&neg response_mv $&resp"
  echo "compare pixel $pixel positive_out_mv $&outhigh positive_in_mv $&resp negative_out_mv $&outlow negative_in_mv $&inlow"
end

* DAC output ladder, only for the threshold window record (ladder=1)
* The read-out inputs go back on vref and outp - outn is read at every code within 15 of the trim
* code, so the record can move each compare to any thr from this run's own. The loop keeps its
* counters in shell variables because each op opens a new plot.
if ladder gt 0
  alter vcal dc = $&supply
  echo "ladder thr $&thr"
  foreach step -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let rungv = $code + $step
    set rung = $&rungv
    if $rung ge 0
      if $rung le 63
        foreach index 0 1 2 3 4 5
          let levels[0] = supply * (floor($rung / 2^$index) - 2 * floor($rung / 2^($index + 1)))
          let levels[1] = levels[0]
          alter vd$index pulse = levels
        end
        op
        let rungout = 1000 * (v(xch.outp) - v(xch.outn))
        echo "ladder code $rung out_mv $&rungout"
      end
    end
  end
end
.endc
.end
