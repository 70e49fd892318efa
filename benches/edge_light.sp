OCORE edge response over the light range, channel operating points without the logic
.include spice/channel.spice

vdd vdd 0 {vdd}
iipr ipr 0 200n
iisf isf 0 125n
iisat vdd isat 25n
iird vdd ird 1u
iidac vdd idac 60n
iilvl ilvl 0 3n

ipd0 pd0 0 100p
ipd1 pd1 0 100p
ipd2 pd2 0 100p
ipd3 pd3 0 100p
ipd4 pd4 0 100p
ipd5 pd5 0 100p
ipd6 pd6 0 100p
ipd7 pd7 0 100p
ipd8 pd8 0 100p
ipd9 pd9 0 100p
ipd10 pd10 0 100p
ipd11 pd11 0 100p
ipd12 pd12 0 100p
ipd13 pd13 0 100p
ipd14 pd14 0 100p
ipd15 pd15 0 100p

* logic lines held: mid code, read-out in use, clock low, pixel 0 addressed
vcal cal 0 0
* The search line rides on cal, low as in the scan.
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
+ a0 a1 a2 a3 cal cal vdd vdd d0 d1 d2 d3 d4 d5 clk q ipr isf isat ird idac ilvl vdd 0 channel

.control
set gatemin = 10
set vsrcmin = 10
set headroom = 10

* flat fields
set level = 0
foreach background 1e-11 1e-10 1e-9 1e-8
  foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alter ipd$p dc = $background
  end
  op
  foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let d = v(xch.raw$p) - v(xch.sm$p)
    echo "flat $background $p $&d"
  end
  let out0 = v(xch.out0)
  set out$level = $&out0
  let level = $level + 1
  set level = $&level
  let vs = v(xch.vsrc)
  if vs lt $vsrcmin
    set vsrcmin = $&vs
  end
  foreach e 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let g = v(xch.xnet.xe{$e}_g)
    if g lt $gatemin
      set gatemin = $&g
    end
  end
  foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let room = v(vdd) - v(xch.raw$p)
    if room lt $headroom
      set headroom = $&room
    end
    let room = v(vdd) - v(xch.sm$p)
    if room lt $headroom
      set headroom = $&room
    end
  end
end

* receptor decade step at both ends of the range
let decade10p = 1000 * ($out1 - $out0)
let decade10n = 1000 * ($out3 - $out2)
echo "decade_10p_mv = $&decade10p"
echo "decade_10n_mv = $&decade10n"

* steps between pixels 7 and 8
* 10:1 on each background for the spread, then 3:1 and 100:1 on 100 pA for saturation
set backgrounds = ( 1e-11 1e-10 1e-9 1e-10 1e-10 )
set ratios = ( 10 10 10 3 100 )
foreach index 1 2 3 4 5
  set background = $backgrounds[$index]
  set ratio = $ratios[$index]
  let bright = $background * $ratio
  set brightness = $&bright
  foreach p 0 1 2 3 4 5 6 7
    alter ipd$p dc = $background
  end
  foreach p 8 9 10 11 12 13 14 15
    alter ipd$p dc = $brightness
  end
  op
  foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let d = v(xch.raw$p) - v(xch.sm$p)
    echo "edge $background $ratio $p $&d"
  end
  let vs = v(xch.vsrc)
  if vs lt $vsrcmin
    set vsrcmin = $&vs
  end
  foreach e 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let g = v(xch.xnet.xe{$e}_g)
    if g lt $gatemin
      set gatemin = $&g
    end
  end
  foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let room = v(vdd) - v(xch.raw$p)
    if room lt $headroom
      set headroom = $&room
    end
    let room = v(vdd) - v(xch.sm$p)
    if room lt $headroom
      set headroom = $&room
    end
  end
end

echo "gate_min_v = $gatemin"
echo "vsrc_v = $vsrcmin"
echo "follower_headroom_v = $headroom"
let vref = v(xch.vref)
echo "vref_v = $&vref"
.endc
.end
