* OCORE channel top: one 16-pixel row, photodiode to edge decision
* The leaf blocks come from their own files, which the decks get from signoff.

* logic input buffer
* Every line from the co-simulated logic or the bench meets two kit inverters first, so no bridge
* drives an analog gate directly and the block sees kit edges.
.subckt channel_buffer in out VDD VSS
xn1 mid in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 mid in VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 out mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 out mid VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

* receptor start line driver
* Its fall is starved by a copy of the isat diode at a quarter of its W/L (about 6 nA into the 16
* start gates and their wiring), so that the row is released over about 30 us. A release at full
* speed let every pd node overshoot, and the dim outputs then came back from below at their
* photocurrent over the Miller capacitor: 681 us of settling at slow_rc_low, where the slow
* release gives 157 us (make crossings on the circuit of commit 3eb5867). The rise, which parks
* the row, stays at full speed.
.subckt start_driver donein start isat VDD VSS
xstartn start donein startsink VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstarts startsink isat VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* The pull-up must leak far less than the starved sink while off. At ff, 1.98 V and 70 C a
* minimum-length pMOS leaks about 21 nA and held the released line at 0.6 V, with every start
* switch half on. At l=0.5 it leaks about 1.4 pA.
xstartp start donein VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt channel pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ a0 a1 a2 a3 cal search caldone run d0 d1 d2 d3 d4 d5 clk q ipr isf isat ird idac ilvl VDD VSS

* bias reference
xbias ipr isf isat ird idac VDD VSS bias
xboost park ipr isf isat ird VDD VSS bias_boost

* receptors
xrec0 pd0 out0 vsrc ipr start VDD VSS receptor
xrec1 pd1 out1 vsrc ipr start VDD VSS receptor
xrec2 pd2 out2 vsrc ipr start VDD VSS receptor
xrec3 pd3 out3 vsrc ipr start VDD VSS receptor
xrec4 pd4 out4 vsrc ipr start VDD VSS receptor
xrec5 pd5 out5 vsrc ipr start VDD VSS receptor
xrec6 pd6 out6 vsrc ipr start VDD VSS receptor
xrec7 pd7 out7 vsrc ipr start VDD VSS receptor
xrec8 pd8 out8 vsrc ipr start VDD VSS receptor
xrec9 pd9 out9 vsrc ipr start VDD VSS receptor
xrec10 pd10 out10 vsrc ipr start VDD VSS receptor
xrec11 pd11 out11 vsrc ipr start VDD VSS receptor
xrec12 pd12 out12 vsrc ipr start VDD VSS receptor
xrec13 pd13 out13 vsrc ipr start VDD VSS receptor
xrec14 pd14 out14 vsrc ipr start VDD VSS receptor
xrec15 pd15 out15 vsrc ipr start VDD VSS receptor

* level loop
xlevel vsrc vref ilvl ipr park VDD VSS level

* network
xnet out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw11 raw12 raw13 raw14 raw15
+ sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sm9 sm10 sm11 sm12 sm13 sm14 sm15
+ isf isat VDD VSS network

* multiplexers
xmuxraw raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw11 raw12 raw13 raw14 raw15
+ rawbus ain0 ain1 ain2 ain3 VDD VSS mux16
xmuxsm sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sm9 sm10 sm11 sm12 sm13 sm14 sm15
+ smbus ain0 ain1 ain2 ain3 VDD VSS mux16

* logic inputs
xbufcal cal calin VDD VSS channel_buffer
xbufsearch search searchin VDD VSS channel_buffer
* The address lines each drive the two multiplexers' first inverters, so the bus kick when the
* address moves comes from kit edges, not from the logic's bridge.
xbufa0 a0 ain0 VDD VSS channel_buffer
xbufa1 a1 ain1 VDD VSS channel_buffer
xbufa2 a2 ain2 VDD VSS channel_buffer
xbufa3 a3 ain3 VDD VSS channel_buffer
xbufd0 d0 din0 VDD VSS channel_buffer
xbufd1 d1 din1 VDD VSS channel_buffer
xbufd2 d2 din2 VDD VSS channel_buffer
xbufd3 d3 din3 VDD VSS channel_buffer
xbufd4 d4 din4 VDD VSS channel_buffer
xbufd5 d5 din5 VDD VSS channel_buffer
xbufclk clk clkin VDD VSS channel_buffer
xbufdone caldone donein VDD VSS channel_buffer
xbufrun run runin VDD VSS channel_buffer

* receptor start-up, parked until cal_done
xstartdrv donein start isat VDD VSS start_driver

* replica start-up, parked from the supply ramp until reset release
* one inverter of minimum size, since park only moves twice a power-up
xparkn park runin VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xparkp park runin VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* read-out, trim and comparator
xread rawbus smbus vref calin outp outn ird VDD VSS readout
xtrim din0 din1 din2 din3 din4 din5 searchin outp outn idac VDD VSS trimdac
xcmp outp outn clkin q VDD VSS strongarm

* row wiring, at 0.1 fF/um
* vsrc, vref and start run the 640 um row, the buses from the multiplexers to the read-out about 100 um
cvsrc vsrc VSS 64f
cvref vref VSS 64f
cstart start VSS 64f
* park runs about 100 um to the level block and 100 um on to the bias block
cpark park VSS 20f
crawbus rawbus VSS 10f
csmbus smbus VSS 10f
* the buffered address lines run about 100 um to the two multiplexers beside the read-out
cain0 ain0 VSS 10f
cain1 ain1 VSS 10f
cain2 ain2 VSS 10f
cain3 ain3 VSS 10f
.ends
