* OCORE read-out, degenerated nMOS pair
.subckt readout rawin smin vref cal outp outn vrdb VDD VSS

* cal buffer
xcalbp calb cal VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcalbn calb cal VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcalop calon calb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcalon calon calb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input switches
* Both pair gates get the same switches, so charge injection and kickback stay balanced.
* The pMOS carries the gate at 1.1 to 1.45 V, where the nMOS is nearly off at slow.
* In calibration both multiplexer outputs are opened and both gates go to vref.
xrawn rawin calb gateraw VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrawp rawin calon gateraw VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsmn smin calb gatesm VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsmp smin calon gatesm VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefrn vref calon gateraw VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefrp vref calb gateraw VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefsn vref calon gatesm VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefsp vref calb gatesm VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* gm/ID about 24 at 1 uA (0.1 uA/um), weak inversion; 10 um2 for 1.7 mV sigma
xinn outn gateraw srcn VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp outp gatesm srcp VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* degeneration, about 100 kOhm
* With the body effect each side sees about 63 kOhm of it against 1/gm of 40 kOhm, so
* the resistors carry about 60 % of 1/Gm. The resistor and gm corners move the gain the same way,
* so a larger share flattens it and the loads bring it back to about 4.3.
xrdeg srcn srcp VSS sky130_fd_pr__res_high_po w=0.35 l=100

* tails, 1:1 from the ird diode
xtailn srcn vrdb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailp srcp vrdb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loads, about 440 kOhm
* 0.57 V drop at slow with the DAC's share, which leaves the pair 0.2 V of drain-source voltage
* at a 1.45 V input
xrlp VDD outp VSS sky130_fd_pr__res_high_po w=0.35 l=440
xrln VDD outn VSS sky130_fd_pr__res_high_po w=0.35 l=440

* output wiring, about 200 um at 0.1 fF/um
coutp outp VSS 20f
coutn outn VSS 20f
.ends
