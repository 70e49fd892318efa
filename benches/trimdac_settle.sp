OCORE trim DAC settling after its bias current turns on
vdd vdd 0 {vdd}

* bias currents, the DAC's own stepping up from zero as after power-up
iipr ipr 0 200n
iisf isf 0 125n
iisat vdd isat 25n
iird vdd ird 1u
iidac vdd idac pwl(0 0 100n 60n)
xbias ipr isf isat ird idac vdd 0 bias

* outputs held at the read-out's output level, code 32
vp outp 0 1.3
vn outn 0 1.3
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 {vdd}
xtrim d0 d1 d2 d3 d4 d5 0 outp outn idac vdd 0 trimdac

.ic v(idac)=0 v(xtrim.pref)={vdd} v(xtrim.vunit)=0

.control
set num_threads=1
save vp#branch
tran 100n 200u uic
let iout = -i(vp)
meas tran final_a find iout at=199u
let near = 0.95 * final_a
meas tran settle_s when iout=near cross=last
let settle = 1e6 * settle_s
let unit = 1e9 * final_a / 32
echo "settle_us = $&settle"
echo "unit_na = $&unit"
.endc
.end
