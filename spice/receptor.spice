* OCORE photoreceptor, source-follower feedback loop

* receptor devices with the feedback gate on its own pin, so a bench can break the loop there
.subckt receptor_open pd out fbg vsrc vprb start VDD VSS

* photodiode, n-well on substrate, 1 x 1 um
* Kept small because its perimeter leaks about 0.17 pA/um at 70 C, and 10 x 10 um leaked 8 pA.
xpd VSS pd sky130_fd_pr__photodiode area=1 perim=4

* amplifier, W/L 40, weak inversion; two fingers around one drain strip on out
* Twice the width of w=40 gives back to the follower loads about 20 mV of the feedback device's
* higher gate-source voltage. Four times the width slowed the dim row past the hold, since the gate
* sits on pd (doc/failures/receptor_amplifier_width_settling.md).
xmn out pd vsrc VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16

* load, W/L 2/8 against the xprb diode's 1/8: 281 nA at tt, 293 nA at slow and 271 nA at fast,
* since the kit's models bin w=1 and w=2 apart, so the ratio is about 1.4 and not 2 (an op of one
* receptor on its own xprb diode; w=1 gives 200 nA). Two w=1 units would make it a true 2:1.
* gm/ID 8.5 against 14 at W/L 1/2 (tt) takes about 40% off its current mismatch. The larger
* current raises the amplifier's gm, which moves the output pole up, so that a Miller capacitor
* of 16 um2 in place of 25 keeps the loop's margin at the low capacitor corner, and the dim row's
* settling at fast_rc_high fell from 681 to 481 us. The channel's supply current at tt rose from
* 12.3 to 13.7 uA. The vprb line's gate area doubles with it and still settles within 22 us of the
* ramp at slow; four times the area at 1:1 delayed that line past the replica's release, and twice
* the length at w=2 l=16 slowed the dim row to 1114 us at tt (doc/attempts/receptor_share_3.md).
xload out vprb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* feedback, W/L 5, weak inversion from 10 pA to 10 nA; two fingers around one shared source on pd
* The source junction's gate-edge perimeter is what leaks at 70 C, and sharing it cuts the pd node's
* dark current from 2.85 to 1.33 pA at fast. Its threshold goes straight into the output, so the
* gate is four times longer than at l=1 for half the offset sigma, which keeps the source's width
* and its leakage. l=8 gained no more than the draws resolve and slowed the dim row to 953 us at
* fast (doc/attempts/receptor_share_2.md).
xfb VDD fbg pd VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58

* start-up switch, out to vsrc while start is high
* Parking out on vsrc keeps the feedback device off through the supply ramp, so pd never charges
* high, and the load current keeps flowing into vsrc as it will in operation. A switch to VSS
* would take about 4.5 uA off the level loop and hand it back as a step at release, and the bump on
* vsrc would leave every pd node high again. Long and narrow for little leakage into out.
xstart out start vsrc VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Miller capacitor across the amplifier, about 35 fF of MiM (29 to 41 fF over the cap corners)
* It makes pd the dominant pole at every light level, so the crossover follows the photocurrent
* and stays under the output pole up to 10 nA. It also sets the dim row's settling, whose time
* constant is about this capacitance over the feedback device's gm at 10 pA. It was sized on the
* receptor before its amplifier, load and feedback device were sized for mismatch: 4 x 4 um kept
* 50.4 deg at 10 nA and slow_rc_low there (5 x 5 um gave 58.8, 3.5 x 3.5 um 46.4). On the devices
* above the loop keeps 65.8 deg at 10 nA and slow_rc_low (make crossings at 95a7370), and with
* this capacitor wired to vsrc instead it still keeps 55 to 57 deg at 10 nA at tt, slow and fast
* (the receptor_miller_node fault run), so the loop now leans on it little; it was not resized.
xcm out pd sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* output wiring to the two follower inputs, at 0.1 fF/um
* The receptor row is 640 um and the network 1220 um, so an end pixel's out runs about 300 um
* along the row and 200 um across to the followers. Every pixel gets the end pixel's 50 fF.
cout out VSS 50f
.ends

.subckt receptor pd out vsrc vprb start VDD VSS
xcore pd out out vsrc vprb start VDD VSS receptor_open
.ends
