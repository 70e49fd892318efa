* OCORE StrongARM comparator with SR latch
.subckt strongarm inp inn clk q VDD VSS

* clocked tail
xtail tail clk VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* 2 um2 each for about 3.5 mV of threshold sigma, half the 10 mV budget with the latch terms.
* l=0.5 keeps the gate area without slowing the first integration much.
xinp xp inp tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn xn inn tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled latch
* op falls first when inp > inn
xlnp op on xp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnn on op xn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpp op on VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpn on op VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to VDD while clk is low
xrop op clk VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xron on clk VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrxp xp clk VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrxn xn clk VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverters
* They give op and on a load that does not depend on the latch state. Loaded straight by the
* NAND pair, the held state showed up as a hysteresis of more than 1 mV.
xiopn opb op VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiopp opb op VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xionn onb on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xionp onb on VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SR latch, NOR pair
* Both inverter outputs sit low in reset, so the latch holds q through the low clock phase.
xsrq1 sq onb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsrq2 q qb sq VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsrq3 q onb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrq4 q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrb1 sb opb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsrb2 qb q sb VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsrb3 qb opb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrb4 qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clock wiring, about 100 um at 0.1 fF/um
cclk clk VSS 10f
.ends
