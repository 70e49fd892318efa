* OCORE 16:1 multiplexer, binary tree of transmission gates
.subckt mux16 in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ out a0 a1 a2 a3 VDD VSS

* address inverters
xinvn0 a0b a0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp0 a0b a0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn1 a1b a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1 a1b a1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn2 a2b a2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2 a2b a2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn3 a3b a3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp3 a3b a3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Every switch is one transmission gate. The pMOS carries the 1.1 to 1.45 V level, where the
* nMOS is off at slow; lvt and w=3 keep it near 3 kOhm with the well at VDD, so four in series
* stay under 20 kOhm. The nMOS helps only at fast and at the low end of the level.

* level 0, address a0
xn0_0 in0 a0b t1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_0 in0 a0 t1_0 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_1 in1 a0 t1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_1 in1 a0b t1_0 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_2 in2 a0b t1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_2 in2 a0 t1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_3 in3 a0 t1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_3 in3 a0b t1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_4 in4 a0b t1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_4 in4 a0 t1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_5 in5 a0 t1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_5 in5 a0b t1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_6 in6 a0b t1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_6 in6 a0 t1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_7 in7 a0 t1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_7 in7 a0b t1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_8 in8 a0b t1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_8 in8 a0 t1_4 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_9 in9 a0 t1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_9 in9 a0b t1_4 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_10 in10 a0b t1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_10 in10 a0 t1_5 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_11 in11 a0 t1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_11 in11 a0b t1_5 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_12 in12 a0b t1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_12 in12 a0 t1_6 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_13 in13 a0 t1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_13 in13 a0b t1_6 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_14 in14 a0b t1_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_14 in14 a0 t1_7 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn0_15 in15 a0 t1_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_15 in15 a0b t1_7 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* level 1, address a1
xn1_0 t1_0 a1b t2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_0 t1_0 a1 t2_0 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1_1 t1_1 a1 t2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_1 t1_1 a1b t2_0 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1_2 t1_2 a1b t2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_2 t1_2 a1 t2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1_3 t1_3 a1 t2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_3 t1_3 a1b t2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1_4 t1_4 a1b t2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_4 t1_4 a1 t2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1_5 t1_5 a1 t2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_5 t1_5 a1b t2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1_6 t1_6 a1b t2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_6 t1_6 a1 t2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1_7 t1_7 a1 t2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_7 t1_7 a1b t2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* level 2, address a2
xn2_0 t2_0 a2b t3_0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_0 t2_0 a2 t3_0 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2_1 t2_1 a2 t3_0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_1 t2_1 a2b t3_0 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2_2 t2_2 a2b t3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_2 t2_2 a2 t3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2_3 t2_3 a2 t3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_3 t2_3 a2b t3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* level 3, address a3
xn3_0 t3_0 a3b out VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3_0 t3_0 a3 out VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn3_1 t3_1 a3 out VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3_1 t3_1 a3b out VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* tree and address wiring at 0.1 fF/um
* inner nodes about 20, 40 and 80 um, address lines about 100 um each
ct1_0 t1_0 VSS 2f
ct1_1 t1_1 VSS 2f
ct1_2 t1_2 VSS 2f
ct1_3 t1_3 VSS 2f
ct1_4 t1_4 VSS 2f
ct1_5 t1_5 VSS 2f
ct1_6 t1_6 VSS 2f
ct1_7 t1_7 VSS 2f
ct2_0 t2_0 VSS 4f
ct2_1 t2_1 VSS 4f
ct2_2 t2_2 VSS 4f
ct2_3 t2_3 VSS 4f
ct3_0 t3_0 VSS 8f
ct3_1 t3_1 VSS 8f
ca0 a0 VSS 10f
ca0b a0b VSS 10f
ca1 a1 VSS 10f
ca1b a1b VSS 10f
ca2 a2 VSS 10f
ca2b a2b VSS 10f
ca3 a3 VSS 10f
ca3b a3b VSS 10f
.ends
