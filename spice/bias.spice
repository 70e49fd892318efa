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

* trim chain reference, 60 nA into 20 units, 3 nA each
* The DAC copies this diode at the same density, and the area of both banks sets the copy's share of
* the threshold's spread (doc/attempts/threshold_half_width_2.md).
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
xdacb10 idac idac VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdacb11 idac idac VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdacb12 idac idac VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdacb13 idac idac VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdacb14 idac idac VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdacb15 idac idac VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdacb16 idac idac VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdacb17 idac idac VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdacb18 idac idac VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdacb19 idac idac VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias line wiring, about 200 um each at 0.1 fF/um
cpr ipr VSS 20f
csf isf VSS 20f
csat isat VSS 20f
crd ird VSS 20f
cdac idac VSS 20f
.ends


* start-up boost for the isf and isat lines, on while park is high
* Each line gets extra diode units equal to its own diode, fed a whole multiple of its own current,
* so the current density and hence the line voltage are those of operation while the boost is on.
* The extra currents are copies of ird and vprb, which are up within the supply ramp.
* Off at fast and 70 C, it leaks 0.07 pA into isf (xsflinep, with the units clamped to VDD by
* xsfclamp) and 2 pA out of isat (xsatline), and the settled lines agree with those of the bias
* block alone within 0.1 uV (isf) and 4.1 uV (isat), in an op of the bias block and the boost alone.
.subckt bias_boost park ipr isf isat ird VDD VSS

* park inverse, minimum size since park only moves twice a power-up
xparkbn parkb park VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xparkbp parkb park VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* isf boost, 4 uA into 32 units
* Four copies of the ird diode sink 32 times the isf current. The line must come down about 0.9 V
* on 35 pF after the ramp, which 4 uA does in about 8 us.
xsfsink0 sfsink ird VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsfsink1 sfsink ird VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsfsink2 sfsink ird VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsfsink3 sfsink ird VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* series switch, w=1 l=0.5, whose drop at 4 uA the copies' drain-source headroom absorbs
xsfsw sfunit park sfsink VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* units equal to xsfb, diode-connected on their own node so that they leave the line when off
* Four devices of eight 12/8 fingers stand for the 32 units, whose mismatch does not matter.
xsfu0 sfunit sfunit VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=8 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
xsfu1 sfunit sfunit VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=8 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
xsfu2 sfunit sfunit VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=8 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
xsfu3 sfunit sfunit VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=8 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
* The line comes down through 1 V at slow, where a pMOS switch alone is nearly off, so a
* transmission gate joins the units to it. w=2 keeps its drop small while it carries the slew.
* Its pMOS is l=0.5, w=4: with the units clamped to VDD while off, it stands the whole drop from
* VDD to isf at zero gate drive, where l=0.15 leaked 5.7 nA into isf at fast and 70 C.
xsflinen isf park sfunit VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsflinep isf parkb sfunit VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* clamp, on while the boost is off, so that the units sit at VDD and carry nothing instead of
* hanging between two off switches on picoamps of leakage, where the channel's DC operating point
* did not converge at slow with gmin at 1e-15 S (doc/failures/bias_boost_floating_unit_node.md).
* Minimum width and l=1, since it only holds a node that carries leakage.
xsfclamp sfunit park VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* isat boost, 1.6 uA into 64 units
* Eight copies of the xprb diode source 64 times the isat current. The boost must outlast the isf
* slew, since the element sinks couple that step into isat.
xsatsrc0 satsrc ipr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsatsrc1 satsrc ipr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsatsrc2 satsrc ipr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsatsrc3 satsrc ipr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsatsrc4 satsrc ipr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsatsrc5 satsrc ipr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsatsrc6 satsrc ipr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsatsrc7 satsrc ipr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nMOS series switch, because a pMOS one with its source near 0.9 V is nearly off at slow
xsatsw satsrc park satunit VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* units equal to xsatb
* Four devices of 16 parallel 2/8 units stand for the 64. Fingers would not do: ngspice bins
* the model on the total width, and eight 2 um fingers set the line 5 mV low at tt.
xsatu0 satunit satunit VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xsatu1 satunit satunit VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xsatu2 satunit satunit VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xsatu3 satunit satunit VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
* line switch, sized as the series switches
xsatline isat park satunit VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* local wiring, about 100 um each
csfunit sfunit VSS 10f
csatunit satunit VSS 10f
cparkb parkb VSS 10f
.ends
