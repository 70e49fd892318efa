OCORE multiplexer on resistance over the regulated level
vdd vdd 0 {vdd}

* pixel 8 addressed, the others at the level
vin src 0 1.2
rin src in8 10k
vflat flatsrc 0 1.2
rflat flatsrc flat 10k
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
va3 a3 0 {vdd}

xmux flat flat flat flat flat flat flat flat in8 flat flat flat flat flat flat flat
+ out a0 a1 a2 a3 vdd 0 mux16

* 1 uA drawn from the output, sensed against the input pin
iload out 0 0

.control
set num_threads=1
set worst = 0
* The level runs from about 0.8 V at fast to 1.35 V at slow (edge_light's vref), with the
* 10 nA pixels up to about 0.1 V above it.
foreach level 0.75 0.9 1.05 1.2 1.35 1.5
  alter vin dc = $level
  alter vflat dc = $level
  alter iload dc = 0
  op
  let idle = v(in8) - v(out)
  set idle = $&idle
  alter iload dc = 1u
  op
  let ron = (v(in8) - v(out) - $idle) / 1u
  if ron > $worst
    set worst = $&ron
  end
end
echo "ron_max_ohm = $worst"
.endc
.end
