OCORE edge placement of one mismatch sample, decisions at the sample's own trim and threshold
.include spice/channel.spice

vdd vdd 0 {vdd}
iipr ipr 0 200n
iisf isf 0 125n
iisat vdd isat 25n
iird vdd ird 1u
iidac vdd idac 60n
iilvl ilvl 0 300p

* 10:1 step on 100 pA between pixels 7 and 8
ipd0 pd0 0 100p
ipd1 pd1 0 100p
ipd2 pd2 0 100p
ipd3 pd3 0 100p
ipd4 pd4 0 100p
ipd5 pd5 0 100p
ipd6 pd6 0 100p
ipd7 pd7 0 100p
ipd8 pd8 0 1n
ipd9 pd9 0 1n
ipd10 pd10 0 1n
ipd11 pd11 0 1n
ipd12 pd12 0 1n
ipd13 pd13 0 1n
ipd14 pd14 0 1n
ipd15 pd15 0 1n

* logic lines
* During the search cal is high and the DAC holds the trial code. In the compare run each address
* holds for 4 us, 2 us at code + thr and then 2 us at code - thr, as the controller does.
.param code=32 thr=7 search=1
.func bit(value, index) {floor(value / 2^index) - 2 * floor(value / 2^(index + 1))}
.func pixel(t) {floor(t / 4u)}
.func trim(t) {search > 0.5 ? code : (t - 4u * pixel(t) < 2u ? min(code + thr, 63) : max(code - thr, 0))}
vcal cal 0 {vdd * search}
bd0 d0 0 v = {vdd} * bit(trim(time), 0)
bd1 d1 0 v = {vdd} * bit(trim(time), 1)
bd2 d2 0 v = {vdd} * bit(trim(time), 2)
bd3 d3 0 v = {vdd} * bit(trim(time), 3)
bd4 d4 0 v = {vdd} * bit(trim(time), 4)
bd5 d5 0 v = {vdd} * bit(trim(time), 5)
ba0 a0 0 v = {vdd} * bit(pixel(time), 0)
ba1 a1 0 v = {vdd} * bit(pixel(time), 1)
ba2 a2 0 v = {vdd} * bit(pixel(time), 2)
ba3 a3 0 v = {vdd} * bit(pixel(time), 3)
vclk clk 0 0

xch pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ a0 a1 a2 a3 cal vdd d0 d1 d2 d3 d4 d5 clk q ipr isf isat ird idac ilvl vdd 0 channel

* The controller's search and compares are repeated on the analog channel alone, with the sign
* of outp - outn standing in for the StrongARM. Its own offset is trimmed out by the same search
* in the channel, so leaving it out of both steps changes the residual only by its common-mode
* shift.
.control
save v(xch.outp) v(xch.outn) v(xch.rawbus) v(xch.smbus)

* trim search, MSB first, read-out inputs on vref
set code = 0
foreach weight 32 16 8 4 2 1
  let trialv = $code + $weight
  set trial = $&trialv
  alterparam code = $trial
  reset
  op
  if v(xch.outp) gt v(xch.outn)
    set code = $trial
  end
end
echo "trim_code = $code"

* compares at code + thr and code - thr for every address
alterparam code = $code
alterparam search = 0
reset
tran 50n 64u
foreach pixel 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let thigh = 4u * $pixel + 1.9u
  let tlow = 4u * $pixel + 3.9u
  meas tran plushigh find v(xch.outp) at=$&thigh
  meas tran minushigh find v(xch.outn) at=$&thigh
  meas tran pluslow find v(xch.outp) at=$&tlow
  meas tran minuslow find v(xch.outn) at=$&tlow
  meas tran raw find v(xch.rawbus) at=$&thigh
  meas tran smooth find v(xch.smbus) at=$&thigh
  let pos = plushigh gt minushigh
  let neg = pluslow lt minuslow
  let resp = 1000 * (raw - smooth)
  echo "decision pixel $pixel pos $&pos neg $&neg response_mv $&resp"
end
.endc
.end
