OCORE edge placement of one mismatch sample, decisions at the sample's own trim and threshold
.include spice/channel.spice

vdd vdd 0 {vdd}
iipr ipr 0 200n
iisf isf 0 125n
iisat vdd isat 25n
iird vdd ird 1u
iidac vdd idac 6n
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

* logic lines, set by the search below
vcal cal 0 0
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 {vdd}
vclk clk 0 0
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0

xch pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ a0 a1 a2 a3 cal d0 d1 d2 d3 d4 d5 clk q ipr isf isat ird idac ilvl vdd 0 channel

* The controller's search and compares are repeated here on operating points, with the sign of
* outp - outn standing in for the StrongARM. Its own offset is trimmed out by the same search in
* the channel, so leaving it out of both steps changes the residual only by its common-mode shift.
.control
op
let supply = v(vdd)
let thr = 7

* trim search, MSB first, inputs on vref
alter vcal dc = $&supply
let code = 0
foreach bit 5 4 3 2 1 0
  let trial = code + 2^$bit
  foreach line 0 1 2 3 4 5
    let level = supply * (floor(trial / 2^$line) - 2 * floor(trial / 2^($line + 1)))
    alter vd$line dc = $&level
  end
  op
  if v(xch.outp) gt v(xch.outn)
    let code = trial
  end
end
echo "trim_code = $&code"
alter vcal dc = 0

* compares at code + thr and code - thr for every address
let high = code + thr
let low = code - thr
if high gt 63
  let high = 63
end
if low lt 0
  let low = 0
end
foreach pixel 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach line 0 1 2 3
    let level = supply * (floor($pixel / 2^$line) - 2 * floor($pixel / 2^($line + 1)))
    alter va$line dc = $&level
  end
  foreach line 0 1 2 3 4 5
    let level = supply * (floor(high / 2^$line) - 2 * floor(high / 2^($line + 1)))
    alter vd$line dc = $&level
  end
  op
  let pos = v(xch.outp) gt v(xch.outn)
  let resp = 1000 * (v(xch.rawbus) - v(xch.smbus))
  foreach line 0 1 2 3 4 5
    let level = supply * (floor(low / 2^$line) - 2 * floor(low / 2^($line + 1)))
    alter vd$line dc = $&level
  end
  op
  let neg = v(xch.outp) lt v(xch.outn)
  echo "decision pixel $pixel pos $&pos neg $&neg response_mv $&resp"
end
.endc
.end
