OCORE network alone, flat-field offset
.include ../spice/network.spice

vdd vdd 0 {vdd}

* bias lines through the kit diodes of the bias cell
iisf isf 0 125n
xsfb isf isf vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
iisat vdd isat 25n
xsatb isat isat 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

.control
set target = 1.2
set level = 0.84
set flatmax = 0

* level search
* We move the common input until sm8 sits at the regulated level, as the level loop would.
repeat 6
  foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alter vin$p dc = $level
  end
  op
  let next = $level + $target - v(sm8)
  set level = $&next
end

* flat fields about the level
foreach shift -0.1 0 0.1
  let vflat = $level + $shift
  set vf = $&vflat
  foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alter vin$p dc = $vf
  end
  op
  foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let d = 1000 * abs(v(raw$p) - v(sm$p))
    if d > $flatmax
      set flatmax = $&d
    end
  end
end

echo "flat_offset_mv = $flatmax"
echo "level_in_v = $level"
.endc
.end
