* OCORE level loop: replica receptor and follower, reference, amplifier, vsrc line driver

* replica of the network follower
* A copy, because a block may only use listed cells and its own subcircuits. Keep it device for
* device equal to network_follower.
.subckt level_follower in out vsfb VDD VSS
xin VSS in out out sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=2 ad=14.5 as=14.5 pd=51.16 ps=101.16
xload out vsfb VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=16 nf=2 ad=6.96 as=6.96 pd=25.16 ps=49.16
.ends

* level devices with the line driver's gate on its own pin, so a bench can break the loop there
.subckt level_open vsrc vref ilvl vprb vsfb vsatb amp drvg VDD VSS

* replica receptor, lit by the bench current sunk from ilvl, which is its photodiode node
* Its start-up switch stays off, so the loop regulates vsrc while the row is parked.
xrep ilvl rout vsrc vprb VSS VDD VSS receptor

* replica network follower, its node wired as a pixel's
xfol rout node vsfb VDD VSS level_follower
cnode node VSS 4f

* reference, 800 nA from four copies of the receptor load into res_high_po
* The bench currents are exact, so vref spreads only with the resistor's corner.
xref1 vref vprb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref2 vref vprb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref3 vref vprb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref4 vref vprb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrref vref VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1580

* amplifier, symmetric OTA with 25 nA tail
* nMOS lvt pair, gm/ID 28 at 12.5 nA a side; 40 um2 for 0.9 mV sigma
xin1 d1 vref tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin2 d2 node tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* tail, 1:1 from the xsatb diode
xtail tail vsatb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt pMOS diodes and mirrors leave the pair's drains above its tail at slow
xp1 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1m m1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 d2 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2m amp d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 m1 m1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1m amp m1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller capacitor across the line driver, about 4 pF of MiM
* The loop gain is near 1e4, so a capacitor to ground would have to be hundreds of pF.
xcc vsrc drvg sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* line driver, sinks the row's 3.4 uA; W/L 40 keeps it saturated with vsrc at 0.1 V
xdrv vsrc drvg VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends

.subckt level vsrc vref ilvl vprb vsfb vsatb VDD VSS
xcore vsrc vref ilvl vprb vsfb vsatb drvg drvg VDD VSS level_open
.ends
