OCORE read-out trim: offset before and after calibration, controller co-simulated
.include ../spice/channel.spice

vdd vdd 0 {vdd}

* bias currents
iipr ipr 0 200n
iisf isf 0 125n
iisat vdd isat 25n
iird vdd ird 1u
iidac vdd idac 60n
iilvl ilvl 0 3n
xbias ipr isf isat ird idac vdd 0 bias

* level block, which sets vref at the corner
* Only the replica receptor hangs on vsrc here. The level's loop holds vsrc at its own target
* whatever the line's load, and vref is the replica follower's output, as in the channel. park is
* low, the replica released, since the bench starts from its operating point.
xlevel vsrc vref ilvl ipr 0 vdd 0 level
cvsrc vsrc 0 64f
cvref vref 0 64f

* pixel inputs
* Pixel 8 carries the ramps and the others sit flat, all riding on vref. The gates draw no DC
* current, so the sources load vref only while bus capacitance charges. 270 kOhm stands in for a
* network follower at 125 nA.
* The coarse ramp runs from -36 to +36 mV during reset, in 3 mV steps within +/-12 mV and 6 mV
* steps outside. The pixel then sits at +20 mV through calibration to show that the trim ignores
* it. The fine ramp runs from -7 to +4 mV, in 0.25 mV steps from -2.5 to +1 mV, where the
* search leaves its residual (within half an LSB of zero).
vraw rawsrc vref pwl(0 -0.018 1u -0.018 5u -0.006 13u 0.006 17u 0.018 18u 0.018 19u 0.01
+ 35u 0.01 36u -0.0035 39u -0.00125 53u 0.0005 55u 0.002)
vsm smsrc vref pwl(0 0.018 1u 0.018 5u 0.006 13u -0.006 17u -0.018 18u -0.018 19u -0.01
+ 35u -0.01 36u 0.0035 39u 0.00125 53u -0.0005 55u -0.002)
rraw rawsrc raw8 270k
rsm smsrc sm8 270k
rflat vref flat 10k

* address 8
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
va3 a3 0 {vdd}

xmuxraw flat flat flat flat flat flat flat flat raw8 flat flat flat flat flat flat flat
+ rawbus a0 a1 a2 a3 vdd 0 mux16
xmuxsm flat flat flat flat flat flat flat flat sm8 flat flat flat flat flat flat flat
+ smbus a0 a1 a2 a3 vdd 0 mux16
crawbus rawbus 0 10f
csmbus smbus 0 10f

* read-out, trim and comparator
xread rawbus smbus vref calin outp outn ird vdd 0 readout
xtrim din0 din1 din2 din3 din4 din5 searchin outp outn idac vdd 0 trimdac
xcmp outp outn clkin q vdd 0 strongarm

* trip detector
* After a long quiet time step the first point of a rising clock edge can flip the SR latch for
* about 1.5 ns before the StrongARM decides, which the controller never samples. The ramps read
* a filtered copy of q so that such a step does not count as a trip.
xbufq q qbuf vdd 0 channel_buffer
rqf qbuf qf 1meg
cqf qf 0 100f

* clock and reset
* Reset is released at 18.2 us, off the clock edge, and the controller's synchroniser aligns it.
vclk clksrc 0 pulse(0 {vdd} 1u 2n 2n 498n 1u)
rclk clksrc clk 1k
* The wiring capacitance keeps every clock edge a resolved point of the transient, also the
* edges at which the comparator does not fire.
cclk clk 0 20f
vrst rst 0 pwl(0 0 18.2u 0 18.202u {vdd})
vthr thr 0 0

* controller
* The bench runs a controller built with a 2-cycle wait and no boost (build/rtl/ocore_ctrl_trim.vvp)
* in place of the product's 40, because it starts from its operating point with every bias line and
* vref settled. The wait itself is shown by the reset_release and channel benches.
* The adc bridge switches at half the supply with 100 ps delays. The dac bridge gives 1 ns edges
* into the channel's buffers, which then drive the kit gates.
aadc [clk rst q thr] [dclk drst dcmp dthr] tologic
* run stays digital: the level's park is tied low, since the bench starts from its operating point.
* The address and the edge maps stay digital: the bench holds pixel 8 on the multiplexers.
actrl [dthr dthr dthr dthr dcmp drst dclk]
+ [dneg15 dneg14 dneg13 dneg12 dneg11 dneg10 dneg9 dneg8 dneg7 dneg6 dneg5 dneg4 dneg3 dneg2 dneg1 dneg0 dpos15 dpos14 dpos13 dpos12 dpos11 dpos10 dpos9 dpos8 dpos7 dpos6 dpos5 dpos4 dpos3 dpos2 dpos1 dpos0
+ dframe da3 da2 da1 da0 dsearch dcmpclk drun dvalid dneg dpos ddone dcal dd5 dd4 dd3 dd2 dd1 dd0] ctrl
adac [dd0 dd1 dd2 dd3 dd4 dd5 dcal dsearch ddone] [d0 d1 d2 d3 d4 d5 cal search done] toanalog

* comparator clock
* The search fires the comparator from the controller's gated clock, as in the channel. The two
* ramps run while the controller fires nothing (in reset, and in the power-up hold after
* cal_done), so the bench clocks the comparator itself there, on every edge, and each trip is
* bracketed by two fires 1 us apart. The strongarm_idle bench shows that the trip point does not
* depend on the idle time between fires.
ainv drst drstn inverter
aramps [drstn ddone] dramps either
abench [dclk dramps] dbenchclk both
afire [dcmpclk dbenchclk] dfire either
aclk [dfire] [clkcmp] toanalog
xbufclk clkcmp clkin vdd 0 channel_buffer
.model inverter d_inverter rise_delay=100p fall_delay=100p
.model either d_or rise_delay=100p fall_delay=100p
.model both d_and rise_delay=100p fall_delay=100p
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model toanalog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ocore_ctrl_trim.vvp"]

xbufcal cal calin vdd 0 channel_buffer
xbufsearch search searchin vdd 0 channel_buffer
xbufd0 d0 din0 vdd 0 channel_buffer
xbufd1 d1 din1 vdd 0 channel_buffer
xbufd2 d2 din2 vdd 0 channel_buffer
xbufd3 d3 din3 vdd 0 channel_buffer
xbufd4 d4 din4 vdd 0 channel_buffer
xbufd5 d5 din5 vdd 0 channel_buffer

* Device bypass saves about a third of the run.
* Trip points and code match a run without it. Do not loosen chgtol instead: at 1e-13 the SR
* latch flips for a time step at some clock edges.
.option bypass=1
.options klu

.control
set num_threads=1
save v(q) v(qf) v(vref) v(rawsrc) v(smsrc) v(rst) v(done) v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(vdd)
tran 100n 55u

let vin = v(rawsrc) - v(smsrc)
let half = v(vdd)[0] / 2

* trip points
* The first clock edge above the offset flips q, so each offset is the mean of the input at that
* edge and at the edge before. Clock edges fall on whole microseconds.
meas tran trip_before_s when v(qf)=half rise=1 from=1u to=17u
meas tran trip_after_s when v(qf)=half rise=1 from=36u to=55u
let above_before_s = 1u * floor(trip_before_s / 1u)
let below_before_s = above_before_s - 1u
let above_after_s = 1u * floor(trip_after_s / 1u)
let below_after_s = above_after_s - 1u
meas tran above_before_v find vin at=$&above_before_s
meas tran below_before_v find vin at=$&below_before_s
meas tran above_after_v find vin at=$&above_after_s
meas tran below_after_v find vin at=$&below_after_s
let offset_before = 500 * (above_before_v + below_before_v)
let offset_after = 500 * (above_after_v + below_after_v)

* calibration time and code
meas tran release_s when v(rst)=half rise=1
meas tran done_s when v(done)=half rise=1
let cycles = ceil((done_s - release_s) / 1u)
meas tran bit0_v find v(din0) at=54u
meas tran bit1_v find v(din1) at=54u
meas tran bit2_v find v(din2) at=54u
meas tran bit3_v find v(din3) at=54u
meas tran bit4_v find v(din4) at=54u
meas tran bit5_v find v(din5) at=54u
meas tran vref_v find v(vref) at=54u
let code = floor(0.5 + (bit0_v + 2 * bit1_v + 4 * bit2_v + 8 * bit3_v + 16 * bit4_v + 32 * bit5_v) / v(vdd)[0])

echo "offset_before_mv = $&offset_before"
echo "offset_after_mv = $&offset_after"
echo "cal_cycles = $&cycles"
echo "code = $&code"
echo "vref_v = $&vref_v"
.endc
.end
