* OCORE bias reference diodes
.subckt bias ipr isf isat ird idac VDD VSS

* receptor load reference, 200 nA, mirrored 1:1
* W/L 1/8, strong inversion, as the receptor loads that it sets
xprb ipr ipr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower load reference, 125 nA, mirrored 1:1
* 96 um2 so the load mismatch stays below the follower's own
xsfb isf isf VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* element and level-amplifier reference, 25 nA, mirrored 1:1
xsatb isat isat VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* read-out tail reference, 1 uA, mirrored 1:1
xrdb ird ird VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim unit reference, 60 nA into ten unit copies, so each DAC unit mirrors 6 nA
* The 63 unit gates load this line with about 1.5 pF. At 6 nA it took about 145 us after the
* supply ramp to settle, far past the 40-cycle wait. Ten times the current settles it ten times
* sooner for the same unit.
xdacb0 idac idac VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdacb1 idac idac VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdacb2 idac idac VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdacb3 idac idac VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdacb4 idac idac VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdacb5 idac idac VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdacb6 idac idac VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdacb7 idac idac VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdacb8 idac idac VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdacb9 idac idac VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias line wiring, about 200 um each at 0.1 fF/um
cpr ipr VSS 20f
csf isf VSS 20f
csat isat VSS 20f
crd ird VSS 20f
cdac idac VSS 20f
.ends
