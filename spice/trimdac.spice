* OCORE 6-bit trim DAC, binary-weighted current steering
.subckt trimdac d0 d1 d2 d3 d4 d5 search outp outn vdacb VDD VSS

* bit inverters
xinvn0 d0b d0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp0 d0b d0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn1 d1b d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1 d1b d1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn2 d2b d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2 d2b d2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn3 d3b d3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp3 d3b d3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn4 d4b d4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp4 d4b d4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn5 d5b d5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp5 d5b d5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* steering switches
* A set bit sinks its current from outp, so a higher code lowers outp - outn.
* Minimum devices: the largest bit carries 192 nA, far below what a minimum switch passes.
xswp0 outp d0 bit0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswn0 outn d0b bit0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswp1 outp d1 bit1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswn1 outn d1b bit1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswp2 outp d2 bit2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswn2 outn d2b bit2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswp3 outp d3 bit3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswn3 outn d3b bit3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswp4 outp d4 bit4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswn4 outn d4b bit4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswp5 outp d5 bit5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswn5 outn d5b bit5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit line
* The chain runs at 384 nA into a local diode of 96 units, so each unit carries 4 nA (an LSB near
* 0.8 mV) and the ratio is taken down at the units, where the devices are many and matched. Every
* device of the chain scales the LSB, and with it both compare thresholds, so the chain is sized for
* the threshold's spread. The gate area per nA of each line's current sets how soon it settles
* after power-up (about 7 um2/nA on idac, 3.3 on pref and 3.4 on vunit), and the DAC settles in
* 35 us at slow (trimdac_settle), inside the 40-cycle wait.
* copies of the idac diode, 32 at 3 nA (256 um2) against its 20 units (160 um2)
xcopy0 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy1 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy2 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy3 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy4 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy5 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy6 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy7 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy8 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy9 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy10 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy11 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy12 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy13 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy14 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy15 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy16 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy17 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy18 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy19 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy20 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy21 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy22 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy23 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy24 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy25 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy26 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy27 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy28 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy29 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy30 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy31 pref vdacb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pMOS mirror, 96 nA each, W/L 1/4 in strong inversion, 64 um2
* The same gate area at W/L 1 ran near weak inversion, and W/L 1/4 takes about an eighth off the
* chain's spread with the pref line's gate area unchanged. w=12 l=12 at W/L 1 did a little better
* but took 57 us to settle at slow (doc/attempts/threshold_half_width_3.md).
xpref pref pref VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsrc0 vunit pref VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsrc1 vunit pref VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsrc2 vunit pref VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsrc3 vunit pref VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* local diode, 96 units
xref0 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref1 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref2 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref3 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref4 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref5 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref6 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref7 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref8 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref9 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref10 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref11 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref12 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref13 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref14 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref15 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref16 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref17 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref18 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref19 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref20 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref21 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref22 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref23 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref24 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref25 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref26 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref27 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref28 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref29 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref30 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref31 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref32 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref33 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref34 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref35 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref36 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref37 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref38 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref39 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref40 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref41 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref42 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref43 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref44 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref45 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref46 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref47 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref48 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref49 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref50 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref51 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref52 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref53 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref54 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref55 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref56 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref57 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref58 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref59 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref60 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref61 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref62 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref63 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref64 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref65 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref66 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref67 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref68 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref69 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref70 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref71 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref72 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref73 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref74 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref75 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref76 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref77 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref78 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref79 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref80 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref81 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref82 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref83 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref84 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref85 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref86 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref87 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref88 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref89 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref90 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref91 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref92 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref93 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref94 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref95 vunit vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit sinks
* Each unit is a copy of the xdacb diode in the bias block (w=1 l=8, weak inversion, gm/ID
* about 25 at 4.5 nA). 8 um2 gives about 4 % unit sigma, and 0.3 LSB of DNL sigma at the
* mid-code step.
* bit 0, 1 unit
xu0_0 bit0 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 1, 2 units
xu1_0 bit1 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1_1 bit1 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 2, 4 units
xu2_0 bit2 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2_1 bit2 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2_2 bit2 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2_3 bit2 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 3, 8 units
xu3_0 bit3 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_1 bit3 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_2 bit3 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_3 bit3 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_4 bit3 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_5 bit3 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_6 bit3 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_7 bit3 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 4, 16 units
xu4_0 bit4 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_1 bit4 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_2 bit4 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_3 bit4 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_4 bit4 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_5 bit4 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_6 bit4 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_7 bit4 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_8 bit4 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_9 bit4 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_10 bit4 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_11 bit4 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_12 bit4 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_13 bit4 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_14 bit4 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_15 bit4 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 5, 32 units
xu5_0 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_1 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_2 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_3 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_4 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_5 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_6 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_7 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_8 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_9 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_10 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_11 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_12 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_13 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_14 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_15 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_16 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_17 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_18 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_19 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_20 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_21 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_22 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_23 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_24 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_25 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_26 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_27 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_28 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_29 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_30 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_31 bit5 vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* search offset, half a unit on outn while the logic's search line is high
* The search keeps the highest code that leaves outp above outn, so without it the residual lies
* between 0 and one LSB. Half an LSB during the search only moves it to -0.5 to +0.5 LSB once the
* search line falls, and code + thr and code - thr then sit symmetrically about the trimmed zero.
* The line is the logic's own, not cal, so that a search with the read-out on the multiplexers
* (cal low) keeps the half unit too. Two unit devices in series make the half unit, so it tracks
* the unit over corners.
xswh outn search half VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xuha half vunit halfmid VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuhb halfmid vunit VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wiring at 0.1 fF/um
* the unit line runs about 200 um over the array, the upper bit nodes about 50 um
cvunit vunit VSS 20f
cpref pref VSS 2f
cbit0 bit0 VSS 1f
cbit1 bit1 VSS 1f
cbit2 bit2 VSS 2f
cbit3 bit3 VSS 3f
cbit4 bit4 VSS 5f
cbit5 bit5 VSS 5f
.ends
