* bias smoke test
.include ../spice/bias.spice
vdd vdd 0 {vdd}
ipr ipr 0 200n
.param iph=1e-11
rdummy ipr 0 {1/iph}
isf isf 0 125n
isat vdd isat 25n
ird vdd ird 1u
idac vdd idac 6n
x1 ipr isf isat ird idac vdd 0 bias
.control
op
print v(ipr) v(isf) v(isat) v(ird) v(idac)
let vprb = v(ipr)
echo "vprb = $&vprb"
.endc
.end
