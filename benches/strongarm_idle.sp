OCORE StrongARM trip point after idle times of 1 us, 8 us and 1.1 ms
.include ../spice/channel.spice

vdd vdd 0 {vdd}

* inputs through the read-out loads, common mode at the read-out's output level at tt
vp psrc 0 1.27
vn nsrc 0 1.27
rp psrc inp 440k
rn nsrc inn 440k
cp inp 0 20f
cn inn 0 20f

* two fires, idle apart
* The first fire sets the latch from the same input, the second is read 400 ns after its edge.
* A point 40 ns ahead of each edge is a breakpoint, so the steps are short when an edge comes
* after a long quiet stretch. Without it the first step of the edge can move the StrongARM's
* decision by several mV at fast.
.param idle=1u fire={1u + idle}
vclk clk 0 pwl(0 0 0.96u 0 1u 0 1.002u {vdd} 1.5u {vdd} 1.502u 0 {fire - 40n} 0 {fire} 0
+ {fire + 2n} {vdd} {fire + 0.5u} {vdd} {fire + 0.502u} 0)
xbufclk clk clkin vdd 0 channel_buffer
xcmp inp inn clkin q vdd 0 strongarm

* A decision this close to the trip point moved by up to 0.1 mV between runs at the default reltol
* of 1e-4, with or without a tighter step. At 1e-5 it agreed with 1e-6 within the bisection's step.
.option reltol=1e-5

* The scan fires the comparator 2 and 8 us apart, and cal_offset's ramps 1 us apart with the
* power-up hold of 1100 cycles between the search and the scan. Each trip point is found by
* bisection, one transient a step, so every step sees exactly the idle time under test.
.control
set num_threads=1
* Results are kept in shell variables, since each tran starts a plot and the vectors of the
* plot before are out of reach.
set common = 1.27
set index = 0
foreach idle 1u 8u 1.1m
  alterparam idle = $idle
  reset
  let tread = 1u + $idle + 0.4u
  let stop = tread + 0.1u
  set readat = "$&tread"
  set stopat = "$&stop"

  * q must be low at the bottom of the span and high at the top
  set low = -0.064
  set high = 0.064
  foreach vin $low $high
    let plus = $common + $vin / 2
    let minus = $common - $vin / 2
    alter vp dc = $&plus
    alter vn dc = $&minus
    tran 10n $stopat 0 1u
    meas tran qend find v(q) at=$readat
    let half = v(vdd)[0] / 2
    if $vin < 0
      if qend gt half
        echo "strongarm_idle: q high at -64 mV after $idle idle, trip point outside the span"
        quit
      end
    else
      if qend lt half
        echo "strongarm_idle: q low at +64 mV after $idle idle, trip point outside the span"
        quit
      end
    end
  end

  * 14 halvings of 128 mV leave 8 uV
  foreach halving 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let vin = ($low + $high) / 2
    set middle = "$&vin"
    let plus = $common + vin / 2
    let minus = $common - vin / 2
    alter vp dc = $&plus
    alter vn dc = $&minus
    tran 10n $stopat 0 1u
    meas tran qend find v(q) at=$readat
    let half = v(vdd)[0] / 2
    if qend gt half
      set high = $middle
    else
      set low = $middle
    end
  end
  let trip = 500 * ($low + $high)
  set trip{$index} = "$&trip"
  let next = $index + 1
  set index = "$&next"
end

let trip_1us = $trip0
let trip_8us = $trip1
let trip_hold = $trip2
let shift = abs(trip_8us - trip_1us)
if abs(trip_hold - trip_1us) gt shift
  let shift = abs(trip_hold - trip_1us)
end
echo "trip_1us_mv = $&trip_1us"
echo "trip_8us_mv = $&trip_8us"
echo "trip_hold_mv = $&trip_hold"
echo "idle_shift_mv = $&shift"
.endc
.end
