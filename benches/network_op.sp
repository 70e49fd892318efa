OCORE network operating point, flat field and 10:1 step
.include ../spice/bias.spice
.include ../spice/network.spice

vdd vdd 0 {vdd}
iisf isf 0 125n
iisat vdd isat 25n
xbias ipr isf isat ird idac vdd 0 bias

* receptor outputs
vin0 src0 0 0.84
rin0 src0 in0 10k
vin1 src1 0 0.84
rin1 src1 in1 10k
vin2 src2 0 0.84
rin2 src2 in2 10k
vin3 src3 0 0.84
rin3 src3 in3 10k
vin4 src4 0 0.84
rin4 src4 in4 10k
vin5 src5 0 0.84
rin5 src5 in5 10k
vin6 src6 0 0.84
rin6 src6 in6 10k
vin7 src7 0 0.84
rin7 src7 in7 10k
vin8 src8 0 0.84
rin8 src8 in8 10k
vin9 src9 0 0.84
rin9 src9 in9 10k
vin10 src10 0 0.84
rin10 src10 in10 10k
vin11 src11 0 0.84
rin11 src11 in11 10k
vin12 src12 0 0.84
rin12 src12 in12 10k
vin13 src13 0 0.84
rin13 src13 in13 10k
vin14 src14 0 0.84
rin14 src14 in14 10k
vin15 src15 0 0.84
rin15 src15 in15 10k

xnet in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw11 raw12 raw13 raw14 raw15
+ sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sm9 sm10 sm11 sm12 sm13 sm14 sm15
+ isf isat vdd 0 network

* multiplexer leaf switches, off
xmnraw0 raw0 0 busraw 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpraw0 raw0 vdd busraw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnsm0 sm0 0 bussm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsm0 sm0 vdd bussm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnraw1 raw1 0 busraw 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpraw1 raw1 vdd busraw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnsm1 sm1 0 bussm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsm1 sm1 vdd bussm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnraw2 raw2 0 busraw 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpraw2 raw2 vdd busraw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnsm2 sm2 0 bussm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsm2 sm2 vdd bussm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnraw3 raw3 0 busraw 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpraw3 raw3 vdd busraw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnsm3 sm3 0 bussm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsm3 sm3 vdd bussm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnraw4 raw4 0 busraw 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpraw4 raw4 vdd busraw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnsm4 sm4 0 bussm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsm4 sm4 vdd bussm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnraw5 raw5 0 busraw 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpraw5 raw5 vdd busraw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnsm5 sm5 0 bussm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsm5 sm5 vdd bussm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnraw6 raw6 0 busraw 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpraw6 raw6 vdd busraw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnsm6 sm6 0 bussm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsm6 sm6 vdd bussm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnraw7 raw7 0 busraw 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpraw7 raw7 vdd busraw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnsm7 sm7 0 bussm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsm7 sm7 vdd bussm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnraw8 raw8 0 busraw 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpraw8 raw8 vdd busraw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnsm8 sm8 0 bussm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsm8 sm8 vdd bussm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnraw9 raw9 0 busraw 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpraw9 raw9 vdd busraw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnsm9 sm9 0 bussm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsm9 sm9 vdd bussm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnraw10 raw10 0 busraw 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpraw10 raw10 vdd busraw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnsm10 sm10 0 bussm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsm10 sm10 vdd bussm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnraw11 raw11 0 busraw 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpraw11 raw11 vdd busraw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnsm11 sm11 0 bussm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsm11 sm11 vdd bussm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnraw12 raw12 0 busraw 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpraw12 raw12 vdd busraw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnsm12 sm12 0 bussm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsm12 sm12 vdd bussm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnraw13 raw13 0 busraw 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpraw13 raw13 vdd busraw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnsm13 sm13 0 bussm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsm13 sm13 vdd bussm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnraw14 raw14 0 busraw 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpraw14 raw14 vdd busraw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnsm14 sm14 0 bussm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsm14 sm14 vdd bussm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnraw15 raw15 0 busraw 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpraw15 raw15 vdd busraw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnsm15 sm15 0 bussm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpsm15 sm15 vdd bussm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set target = 1.2
set level = 0.84
set flatmax = 0
set gatemin = 10

* level search
* We trim the common input until sm8 sits at the regulated level, standing in for the level loop.
repeat 6
  foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alter vin$p dc = $level
  end
  op
  let next = $level + $target - v(sm8)
  set level = $&next
end

* flat field
set shiftlist = ( -0.1 0 0.1 )
foreach shift $shiftlist
  let vflat = $level + $shift
  set vf = $&vflat
  foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alter vin$p dc = $vf
  end
  op
  if $shift = 0
    let idd = -1e6 * i(vdd)
    set iddflat = $&idd
  end
  foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let d = 1000 * abs(v(raw$p) - v(sm$p))
    if d > $flatmax
      set flatmax = $&d
    end
  end
  foreach e 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let g = v(xnet.xe{$e}_g)
    if g < $gatemin
      set gatemin = $&g
    end
  end
  foreach p 0 15
    let g = v(xnet.xhalf{$p}_g)
    if g < $gatemin
      set gatemin = $&g
    end
  end
end

* step between pixels 7 and 8, 60 mV for a decade, at the light ends
foreach shift -0.1 0.1
  let vdark = $level + $shift
  let vbright = vdark + 0.06
  set vd = $&vdark
  set vb = $&vbright
  foreach p 0 1 2 3 4 5 6 7
    alter vin$p dc = $vd
  end
  foreach p 8 9 10 11 12 13 14 15
    alter vin$p dc = $vb
  end
  op
  foreach e 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let g = v(xnet.xe{$e}_g)
    if g < $gatemin
      set gatemin = $&g
    end
  end
  foreach p 0 15
    let g = v(xnet.xhalf{$p}_g)
    if g < $gatemin
      set gatemin = $&g
    end
  end
end

* steps at the regulated level
* The step stands for one receptor decade step, so each size is one receptor slope (or a 3:1
* step at 20 mV and a 100:1 step at 180 mV on the present 60 mV slope). 60 mV runs last, so
* the node voltages left for the per-pixel responses are its own.
foreach mv 20 80 100 120 180 60
  let vbright = $level + $mv / 1000
  set vb = $&vbright
  foreach p 0 1 2 3 4 5 6 7
    alter vin$p dc = $level
  end
  foreach p 8 9 10 11 12 13 14 15
    alter vin$p dc = $vb
  end
  op
  foreach e 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let g = v(xnet.xe{$e}_g)
    if g < $gatemin
      set gatemin = $&g
    end
  end
  foreach p 0 15
    let g = v(xnet.xhalf{$p}_g)
    if g < $gatemin
      set gatemin = $&g
    end
  end

  * weakest lobe against the largest response elsewhere
  let bright = 1000 * (v(raw8) - v(sm8))
  let darklobe = 1000 * (v(sm7) - v(raw7))
  let weak = bright
  if darklobe < bright
    let weak = darklobe
  end
  set nonedge = 0
  foreach p 0 1 2 3 4 5 6 9 10 11 12 13 14 15
    let t = 1000 * abs(v(raw{$p}) - v(sm{$p}))
    if t > $nonedge
      set nonedge = $&t
    end
  end
  let window = weak - $nonedge
  set peak_$mv = $&bright
  set weak_$mv = $&weak
  set nonedge_$mv = $nonedge
  set window_$mv = $&window

  set tailmax = 0
  foreach p 0 1 2 3 4 11 12 13 14 15
    let t = 1000 * abs(v(raw{$p}) - v(sm{$p}))
    if t > $tailmax
      set tailmax = $&t
    end
  end
  let tail = 100 * $tailmax / bright
  set tail_$mv = $&tail
  let dk = -darklobe
  set dark_$mv = $&dk
end

* figures
* idd_ua counts the isf and isat reference branches (0.15 uA) with the 32 follower loads.
* The placement window over many samples is the least lobe_min less the greatest nonedge_max.
echo "flat_offset_mv = $flatmax"
echo "gate_min_v = $gatemin"
echo "peak_mv = $peak_60"
echo "dark_mv = $dark_60"
echo "tail_pct = $tail_60"
echo "lobe_min_60_mv = $weak_60"
echo "nonedge_max_60_mv = $nonedge_60"
echo "window_60_mv = $window_60"
echo "lobe_min_80_mv = $weak_80"
echo "nonedge_max_80_mv = $nonedge_80"
echo "window_80_mv = $window_80"
echo "lobe_min_100_mv = $weak_100"
echo "nonedge_max_100_mv = $nonedge_100"
echo "window_100_mv = $window_100"
echo "lobe_min_120_mv = $weak_120"
echo "nonedge_max_120_mv = $nonedge_120"
echo "window_120_mv = $window_120"
echo "peak_20_mv = $peak_20"
echo "peak_60_mv = $peak_60"
echo "peak_120_mv = $peak_120"
echo "peak_180_mv = $peak_180"
echo "tail_20_pct = $tail_20"
echo "idd_ua = $iddflat"
echo "level_in_v = $level"
foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let r = 1000 * (v(raw{$p}) - v(sm{$p}))
  echo "resp{$p}_mv = $&r"
end
.endc
.end
