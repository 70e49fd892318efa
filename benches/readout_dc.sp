OCORE read-out DC gain with its trim DAC and comparator
.include ../spice/channel.spice

vdd vdd 0 {vdd}

* bias currents
iipr ipr 0 200n
iisf isf 0 125n
iisat vdd isat 25n
iird vdd ird 1u
iidac vdd idac 60n
xbias ipr isf isat ird idac vdd 0 bias

* level block, whose vref sets the common mode at the corner; park low, the replica released
iilvl ilvl 0 3n
xlevel vsrc level ilvl ipr 0 vdd 0 level

* inputs through the multiplexer's on resistance, moved to the level below
vraw rawsrc 0 1.25
rraw rawsrc rawin 15k
vsm smsrc 0 1.25
rsm smsrc smin 15k
vref refsrc 0 1.25
rref refsrc vref 10k

* logic lines through the channel's buffers
vcal calsrc 0 0
xbufcal calsrc calin vdd 0 channel_buffer
vd0 dsrc0 0 0
vd1 dsrc1 0 0
vd2 dsrc2 0 0
vd3 dsrc3 0 0
vd4 dsrc4 0 0
vd5 dsrc5 0 {vdd}
xbufd0 dsrc0 din0 vdd 0 channel_buffer
xbufd1 dsrc1 din1 vdd 0 channel_buffer
xbufd2 dsrc2 din2 vdd 0 channel_buffer
xbufd3 dsrc3 din3 vdd 0 channel_buffer
xbufd4 dsrc4 din4 vdd 0 channel_buffer
xbufd5 dsrc5 din5 vdd 0 channel_buffer

* comparator in reset
vclk clksrc 0 0
xbufclk clksrc clkin vdd 0 channel_buffer

xread rawin smin vref calin outp outn ird vdd 0 readout
xtrim din0 din1 din2 din3 din4 din5 calin outp outn idac vdd 0 trimdac
xcmp outp outn clkin q vdd 0 strongarm

.control
set num_threads=1
op
set cm = $&v(level)
echo "cm_v = $cm"
alter vref dc = $cm

* gain, +/-4 mV about the common mode
let vhi = $cm + 0.002
let vlo = $cm - 0.002
set hi = $&vhi
set lo = $&vlo
alter vraw dc = $hi
alter vsm dc = $lo
op
let diff = v(outp) - v(outn)
set outhi = $&diff
alter vraw dc = $lo
alter vsm dc = $hi
op
let diff = v(outp) - v(outn)
set outlo = $&diff

* offset at mid code and output level
alter vraw dc = $cm
alter vsm dc = $cm
op
let mid = v(outp) - v(outn)
let gain = ($outhi - $outlo) / 0.008
let offset = -1000 * mid / gain
let outcm = (v(outp) + v(outn)) / 2
let vds = v(outp) - v(xread.srcp)
echo "gain = $&gain"
echo "offset_mid_mv = $&offset"
echo "out_cm_v = $&outcm"
echo "pair_vds_v = $&vds"
set gain = $&gain
set mid = $&mid

* trim step and range, codes 0 and 63
alter vd5 dc = 0
op
let low = v(outp) - v(outn)
set low = $&low
let supply = v(vdd)
alter vd0 dc = supply
alter vd1 dc = supply
alter vd2 dc = supply
alter vd3 dc = supply
alter vd4 dc = supply
alter vd5 dc = supply
op
let span = 1000 * ($low - (v(outp) - v(outn))) / $gain
let lsb = span / 63
let range = span / 2
echo "lsb_mv = $&lsb"
echo "trim_range_mv = $&range"
.endc
.end
