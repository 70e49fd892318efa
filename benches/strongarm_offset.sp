OCORE StrongARM offset and decision time
.include ../spice/channel.spice

vdd vdd 0 {vdd}

* inputs through the read-out loads
* A ramp from -30 to +30 mV in 1 mV steps finds the trip point, and the edge that flips q has
* at most 1 mV of overdrive. The common mode is the read-out's output level at tt.
vp psrc 0 pwl(0 1.255 4u 1.255 64u 1.285)
vn nsrc 0 pwl(0 1.285 4u 1.285 64u 1.255)
rp psrc inp 440k
rn nsrc inn 440k
cp inp 0 20f
cn inn 0 20f

vclk clk 0 pulse(0 {vdd} 1u 2n 2n 498n 1u)
xbufclk clk clkin vdd 0 channel_buffer
xcmp inp inn clkin q vdd 0 strongarm

.control
set num_threads=1
* The step stays under 20 ns. After a longer quiet step the first point of a clock
* edge can land the SR latch in its other state before the clock has moved.
save v(q) v(clkin) v(psrc) v(nsrc) v(vdd) vdd#branch
tran 100n 64u 0 20n

let vin = v(psrc) - v(nsrc)
let half = v(vdd)[0] / 2

* trip point, mean of the input at the flipping edge and the edge before
meas tran trip_s when v(q)=half rise=1 from=4.5u to=64u
let edge_before = trip_s - 1u
meas tran above_v find vin at=trip_s
meas tran below_v find vin at=$&edge_before
let offset = 500 * (above_v + below_v)

* decision time on the flipping edge
let edge_from = trip_s - 0.5u
meas tran delay_s trig v(clkin) val=half rise=1 td=$&edge_from targ v(q) val=half rise=1 td=$&edge_from
let delay = 1e9 * delay_s

meas tran idd_a avg i(vdd) from=10u to=60u
let idd = -1e6 * idd_a

echo "offset_mv = $&offset"
echo "delay_ns = $&delay"
echo "idd_ua = $&idd"
.endc
.end
