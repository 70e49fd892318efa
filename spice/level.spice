* OCORE level loop: vsrc target, amplifier and line driver, and the replica pixel that gives vref

* replica of the network follower
* The follower device is a copy of network_follower's, because a block may only use listed cells
* and its own subcircuits; keep the two equal. Its load hangs on the receptor load reference
* instead of the isf line: the isf line carries the gates of all 32 follower loads and takes about
* 300 us after the supply ramp to settle, while vref must be settled at the search's first compare,
* 57 us after the ramp. 100 nA is what a network follower carries in a flat field, its load's 125 nA
* less the 25 nA that its element halves draw.
.subckt level_follower in out vprb VDD VSS
xin VSS in out out sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=2 ad=14.5 as=14.5 pd=51.16 ps=101.16
* 100 nA, half the xprb diode's W/L by twice its length, since a narrower device carries more than
* half in strong inversion (142 nA at w=0.5 l=8); about 98 nA with the 0.26 V that it has at slow
xload out vprb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
* vsrc target, vtgt = UT ln(K) from the gate-source voltages of two weak-inversion devices on one gate
* The line driver sinks the row's 3.4 uA in weak inversion, where it stays saturated above about
* 4 UT. xtb and xtsnk carry the same current from the gate ga, so vtgt = UT ln of their W/L ratio,
* 40 / (1/8) = 320, about 5.8 UT: it follows the driver's saturation over temperature and holds no
* resistor. Every device hangs on the receptor load reference, which is up within the supply ramp.
.subckt level_target vtgt vprb VDD VSS
* 200 nA, 1:1 from the receptor load reference
xtsrc ga vprb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* diode that sets ga, W/L 1 at 200 nA
xta ga ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sink, W/L 1/8 on ga for about 25 nA; saturated above about 0.1 V
xtsnk vtgt ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* follower, W/L 40 at the sink's current, deep weak inversion; its source is the target
xtb VDD ga vtgt VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends

* level devices with the line driver's gate on its own pin, so a bench can break the loop there
.subckt level_open vsrc vref ilvl vprb park amp drvg VDD VSS

* replica receptor, lit by the bench current sunk from ilvl, which is its photodiode node
* Its output is parked on vsrc while park is high, through the supply ramp and until reset
* release, so its photodiode node never charges high and it comes up from below as the pixels do.
xrep ilvl rout vsrc vprb park VDD VSS receptor

* replica network follower; its output is vref, the pixels' common mode at the replica light
* vref follows the receptor and follower stack over process, so the read-out is trimmed where
* the row sits.
xfol rout vref vprb VDD VSS level_follower

* target for vsrc
xtgt vtgt vprb VDD VSS level_target

* amplifier, symmetric OTA with a 200 nA tail, comparing vsrc with vtgt
* Regular pMOS pair in its own n-well: its gate-source voltage keeps the tail 0.8 V or more above
* ground with inputs near 0.15 V, so the nMOS diodes leave the pair saturated at every corner.
* gm/ID about 20 at 100 nA a side; 40 um2 for about 1 mV sigma on a 150 mV target.
xin1 d1 vtgt ptail ptail sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin2 d2 vsrc ptail ptail sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* tail, 200 nA, 1:1 from the xprb diode
* The supply ramp leaves vsrc near 0.45 V, and the tail over the Miller capacitor sets how fast the
* loop brings it down: 200 nA over 2 pF is 0.1 V/us, about 4 us where 50 nA over 4 pF took 35 us.
xtail ptail vprb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nMOS diodes and mirrors at 100 nA
xn1 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1m m1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 d2 d2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2m amp d2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pMOS mirror, vtgt's side sourced into amp: vsrc above vtgt raises the driver's gate
xp1 m1 m1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1m amp m1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller capacitor across the line driver, about 2 pF of MiM
xcc vsrc drvg sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* line driver, sinks the row's 3.4 uA; W/L 40 keeps it saturated with vsrc at 0.1 V
xdrv vsrc drvg VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends

.subckt level vsrc vref ilvl vprb park VDD VSS
xcore vsrc vref ilvl vprb park drvg drvg VDD VSS level_open
.ends
