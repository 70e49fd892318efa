OCORE level loop gain at the line driver gate, row at 10 pA and at 10 nA
.include ../spice/bias.spice
.include ../spice/network.spice
.include ../spice/receptor.spice
.include ../spice/level.spice

vdd vdd 0 {vdd}

* bias currents, sunk from or fed into the bias diodes
iipr ipr 0 200n
iisf isf 0 125n
iisat vdd isat 25n
iird vdd ird 1u
iidac vdd idac 60n
xbias ipr isf isat ird idac vdd 0 bias

* replica light
iilvl ilvl 0 3n

* level block, loop broken at the line driver gate
xlevel vsrc vref ilvl ipr 0 amp drvg vdd 0 level_open
vinj drvg amp dc 0 ac 0
iinj 0 drvg dc 0 ac 0

* row wiring as in the channel
cvsrc vsrc 0 64f
cvref vref 0 64f

* row of receptors, all lit alike
ilight0 pd0 0 1e-11
xrec0 pd0 out0 vsrc ipr 0 vdd 0 receptor
ilight1 pd1 0 1e-11
xrec1 pd1 out1 vsrc ipr 0 vdd 0 receptor
ilight2 pd2 0 1e-11
xrec2 pd2 out2 vsrc ipr 0 vdd 0 receptor
ilight3 pd3 0 1e-11
xrec3 pd3 out3 vsrc ipr 0 vdd 0 receptor
ilight4 pd4 0 1e-11
xrec4 pd4 out4 vsrc ipr 0 vdd 0 receptor
ilight5 pd5 0 1e-11
xrec5 pd5 out5 vsrc ipr 0 vdd 0 receptor
ilight6 pd6 0 1e-11
xrec6 pd6 out6 vsrc ipr 0 vdd 0 receptor
ilight7 pd7 0 1e-11
xrec7 pd7 out7 vsrc ipr 0 vdd 0 receptor
ilight8 pd8 0 1e-11
xrec8 pd8 out8 vsrc ipr 0 vdd 0 receptor
ilight9 pd9 0 1e-11
xrec9 pd9 out9 vsrc ipr 0 vdd 0 receptor
ilight10 pd10 0 1e-11
xrec10 pd10 out10 vsrc ipr 0 vdd 0 receptor
ilight11 pd11 0 1e-11
xrec11 pd11 out11 vsrc ipr 0 vdd 0 receptor
ilight12 pd12 0 1e-11
xrec12 pd12 out12 vsrc ipr 0 vdd 0 receptor
ilight13 pd13 0 1e-11
xrec13 pd13 out13 vsrc ipr 0 vdd 0 receptor
ilight14 pd14 0 1e-11
xrec14 pd14 out14 vsrc ipr 0 vdd 0 receptor
ilight15 pd15 0 1e-11
xrec15 pd15 out15 vsrc ipr 0 vdd 0 receptor

* network on the receptor outputs
xnet out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw11 raw12 raw13 raw14 raw15
+ sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sm9 sm10 sm11 sm12 sm13 sm14 sm15
+ isf isat vdd 0 network

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set vsrc_low = 10

foreach light 1e-11 1e-8
  foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alter ilight$p dc = $light
  end
  if $light < 1e-10
    set tag = row10p
  else
    set tag = row10n
  end

  * operating point
  op
  set reference = $&v(vref)
  if v(vsrc) < $vsrc_low
    set vsrc_low = $&v(vsrc)
  end
  if $light < 1e-10
    echo "vsrc_10p_v = $&v(vsrc)"
    echo "level_10p_v = $&v(vref)"
    echo "sm8_10p_v = $&v(sm8)"
  else
    echo "vsrc_10n_v = $&v(vsrc)"
    echo "level_10n_v = $&v(vref)"
    echo "sm8_10n_v = $&v(sm8)"
  end

  * voltage injection, then current injection
  alter vinj ac = 1
  ac dec 20 0.01 100meg
  set voltage_plot = $curplot
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 20 0.01 100meg
  let va = {$voltage_plot}.v(amp)
  let vb = {$voltage_plot}.v(drvg)
  let iv = i(vinj)
  wrdata loopgain_{$tag}.txt va vb iv
  alter iinj ac = 0
end

* the lower line voltage of the two light ends
echo "vsrc_v = $vsrc_low"
echo "vref_v = $reference"
.endc
.end
