* OCORE read-out, degenerated nMOS pair
.subckt readout rawin smin cal outp outn vrdb VDD VSS

* cal buffer
xcalbp calb cal VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcalbn calb cal VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcalop calon calb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcalon calon calb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* smoothed input, open in calibration
* pMOS carries the gate at 1.1 to 1.45 V, where the nMOS is nearly off at slow
xsmn smin calb gatep VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsmp smin calon gatep VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* calibration short to rawin
xshn rawin calon gatep VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshp rawin calb gatep VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* gm/ID about 22 at 1 uA, weak inversion; 10 um2 for 1.7 mV sigma
xinn outn rawin srcn VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp outp gatep srcp VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* degeneration, about 80 kOhm
xrdeg srcn srcp VSS sky130_fd_pr__res_high_po w=0.35 l=80

* tails, 1:1 from the ird diode
xtailn srcn vrdb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailp srcp vrdb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loads, about 350 kOhm
xrlp VDD outp VSS sky130_fd_pr__res_high_po w=0.35 l=350
xrln VDD outn VSS sky130_fd_pr__res_high_po w=0.35 l=350

* output wiring, about 200 um at 0.1 fF/um
coutp outp VSS 20f
coutn outn VSS 20f
.ends
