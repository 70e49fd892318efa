OCORE start line after the row's release: the start driver and the 16 receptors' start switches
.include spice/channel.spice

* supply and bias currents
vdd vdd 0 {vdd}
iipr ipr 0 200n
iisf isf 0 125n
iisat vdd isat 25n
iird vdd ird 1u
iidac vdd idac 60n
iilvl ilvl 0 3n

* light, a 10:1 step on 10 pA
ipd0 pd0 0 10p
ipd1 pd1 0 10p
ipd2 pd2 0 10p
ipd3 pd3 0 10p
ipd4 pd4 0 10p
ipd5 pd5 0 10p
ipd6 pd6 0 10p
ipd7 pd7 0 10p
ipd8 pd8 0 100p
ipd9 pd9 0 100p
ipd10 pd10 0 100p
ipd11 pd11 0 100p
ipd12 pd12 0 100p
ipd13 pd13 0 100p
ipd14 pd14 0 100p
ipd15 pd15 0 100p

* in operation: cal_done high through the channel's buffer, run high, so park low
vdone caldone 0 {vdd}
xbufdone caldone donein vdd 0 channel_buffer
vpark park 0 0

* the channel's bias, level loop, receptors and start driver
* The receptors and the level loop set out and vsrc, the levels that each start switch sits
* between. The network and read-out only load these lines with gates.
xbias ipr isf isat ird idac vdd 0 bias
xboost park ipr isf isat ird vdd 0 bias_boost
xlevel vsrc vref ilvl ipr park vdd 0 level
xdrv donein start isat vdd 0 start_driver
xrec0 pd0 out0 vsrc ipr start vdd 0 receptor
xrec1 pd1 out1 vsrc ipr start vdd 0 receptor
xrec2 pd2 out2 vsrc ipr start vdd 0 receptor
xrec3 pd3 out3 vsrc ipr start vdd 0 receptor
xrec4 pd4 out4 vsrc ipr start vdd 0 receptor
xrec5 pd5 out5 vsrc ipr start vdd 0 receptor
xrec6 pd6 out6 vsrc ipr start vdd 0 receptor
xrec7 pd7 out7 vsrc ipr start vdd 0 receptor
xrec8 pd8 out8 vsrc ipr start vdd 0 receptor
xrec9 pd9 out9 vsrc ipr start vdd 0 receptor
xrec10 pd10 out10 vsrc ipr start vdd 0 receptor
xrec11 pd11 out11 vsrc ipr start vdd 0 receptor
xrec12 pd12 out12 vsrc ipr start vdd 0 receptor
xrec13 pd13 out13 vsrc ipr start vdd 0 receptor
xrec14 pd14 out14 vsrc ipr start vdd 0 receptor
xrec15 pd15 out15 vsrc ipr start vdd 0 receptor

.options klu

.control
op
let startmv = 1000 * v(start)
let outmin = v(out0)
foreach p 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if v(out$p) lt outmin
    let outmin = v(out$p)
  end
end
echo "start_mv = $&startmv"
echo "isat_v = $&v(isat)"
echo "vsrc_v = $&v(vsrc)"
echo "out_min_v = $&outmin"
.endc
.end
