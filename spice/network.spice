* OCORE network: raw and network followers, saturating elements

* source follower, input in its own source-tied well
.subckt network_follower in out vsfb VDD VSS
* gm/ID 20, weak inversion at 100 nA; 400 um2 for 0.55 mV sigma, two fingers of 25
xin VSS in out out sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=2 ad=14.5 as=14.5 pd=51.16 ps=101.16
* 125 nA at W/L 1.5 as the isf diode; gm/ID 18 keeps VSD(sat) near 0.1 V, 384 um2 for 0.3 mV sigma
xload out vsfb VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=16 nf=2 ad=6.96 as=6.96 pd=25.16 ps=49.16
.ends

* saturating element between nodes a and b
* M1, M2 and MDM share one n-well tied to VDD. VDD is the only fixed potential that keeps both
* sources reverse biased whatever the image, and the tanh law only needs diode and mirror to share
* source and well, so the body effect costs G some headroom but not accuracy.
.subckt network_element a b vsatb VDD VSS
* gm/ID 20, weak inversion at 13 nA
xm1 g g a VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 g g b VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MDM as two copies of M1, so K = 2 holds by construction
xdma a g b VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmb a g b VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Ibias as two half units of the end half-element's own sink. A half unit is l=16 rather than
* w=1, because narrow nMOS carry 10 to 18% less per um. It gives 13.1 nA at every corner.
xbiasa g vsatb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasb g vsatb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* end-node dummy half-element
* One half unit of the element's own sink, so the end node draws Ibias/2 through a diode at the
* same current density as M1. A series pair of unit sinks drew less than half.
.subckt network_half a vsatb VDD VSS
xm1 g g a VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias g vsatb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* raw-side dummy, an element with both halves on one node and no MDM
.subckt network_dummy a vsatb VDD VSS
xm1 g g a VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 g g a VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiasa g vsatb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasb g vsatb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt network in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw11 raw12 raw13 raw14 raw15 sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sm9 sm10 sm11 sm12 sm13 sm14 sm15
+ vsfb vsatb VDD VSS

* followers
xraw0 in0 raw0 vsfb VDD VSS network_follower
xsm0 in0 sm0 vsfb VDD VSS network_follower
xraw1 in1 raw1 vsfb VDD VSS network_follower
xsm1 in1 sm1 vsfb VDD VSS network_follower
xraw2 in2 raw2 vsfb VDD VSS network_follower
xsm2 in2 sm2 vsfb VDD VSS network_follower
xraw3 in3 raw3 vsfb VDD VSS network_follower
xsm3 in3 sm3 vsfb VDD VSS network_follower
xraw4 in4 raw4 vsfb VDD VSS network_follower
xsm4 in4 sm4 vsfb VDD VSS network_follower
xraw5 in5 raw5 vsfb VDD VSS network_follower
xsm5 in5 sm5 vsfb VDD VSS network_follower
xraw6 in6 raw6 vsfb VDD VSS network_follower
xsm6 in6 sm6 vsfb VDD VSS network_follower
xraw7 in7 raw7 vsfb VDD VSS network_follower
xsm7 in7 sm7 vsfb VDD VSS network_follower
xraw8 in8 raw8 vsfb VDD VSS network_follower
xsm8 in8 sm8 vsfb VDD VSS network_follower
xraw9 in9 raw9 vsfb VDD VSS network_follower
xsm9 in9 sm9 vsfb VDD VSS network_follower
xraw10 in10 raw10 vsfb VDD VSS network_follower
xsm10 in10 sm10 vsfb VDD VSS network_follower
xraw11 in11 raw11 vsfb VDD VSS network_follower
xsm11 in11 sm11 vsfb VDD VSS network_follower
xraw12 in12 raw12 vsfb VDD VSS network_follower
xsm12 in12 sm12 vsfb VDD VSS network_follower
xraw13 in13 raw13 vsfb VDD VSS network_follower
xsm13 in13 sm13 vsfb VDD VSS network_follower
xraw14 in14 raw14 vsfb VDD VSS network_follower
xsm14 in14 sm14 vsfb VDD VSS network_follower
xraw15 in15 raw15 vsfb VDD VSS network_follower
xsm15 in15 sm15 vsfb VDD VSS network_follower

* raw-side dummies
xdummy0 raw0 vsatb VDD VSS network_dummy
xdummy1 raw1 vsatb VDD VSS network_dummy
xdummy2 raw2 vsatb VDD VSS network_dummy
xdummy3 raw3 vsatb VDD VSS network_dummy
xdummy4 raw4 vsatb VDD VSS network_dummy
xdummy5 raw5 vsatb VDD VSS network_dummy
xdummy6 raw6 vsatb VDD VSS network_dummy
xdummy7 raw7 vsatb VDD VSS network_dummy
xdummy8 raw8 vsatb VDD VSS network_dummy
xdummy9 raw9 vsatb VDD VSS network_dummy
xdummy10 raw10 vsatb VDD VSS network_dummy
xdummy11 raw11 vsatb VDD VSS network_dummy
xdummy12 raw12 vsatb VDD VSS network_dummy
xdummy13 raw13 vsatb VDD VSS network_dummy
xdummy14 raw14 vsatb VDD VSS network_dummy
xdummy15 raw15 vsatb VDD VSS network_dummy

* elements
xe0 sm0 sm1 vsatb VDD VSS network_element
xe1 sm1 sm2 vsatb VDD VSS network_element
xe2 sm2 sm3 vsatb VDD VSS network_element
xe3 sm3 sm4 vsatb VDD VSS network_element
xe4 sm4 sm5 vsatb VDD VSS network_element
xe5 sm5 sm6 vsatb VDD VSS network_element
xe6 sm6 sm7 vsatb VDD VSS network_element
xe7 sm7 sm8 vsatb VDD VSS network_element
xe8 sm8 sm9 vsatb VDD VSS network_element
xe9 sm9 sm10 vsatb VDD VSS network_element
xe10 sm10 sm11 vsatb VDD VSS network_element
xe11 sm11 sm12 vsatb VDD VSS network_element
xe12 sm12 sm13 vsatb VDD VSS network_element
xe13 sm13 sm14 vsatb VDD VSS network_element
xe14 sm14 sm15 vsatb VDD VSS network_element

* end halves
xhalf0 sm0 vsatb VDD VSS network_half
xhalf15 sm15 vsatb VDD VSS network_half

.ends
