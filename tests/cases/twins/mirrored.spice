* Twin nets lp and ln of mirrored resistor networks, for sizer/twins_netlist.tcl. The capacitance pieces of lp sit
* on its own node and its node t2, those of ln on its own node and its node t3, and ln's t2 mirrors lp's t2.
.subckt strongarm_boosted CLK INP INN OUTP OUTN VDD VSS
X0 lp__a_1_1t1 ln dp VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.2 ps=2 w=0.6 l=0.15
X1 ln__a_2_2t1 lp dn VSS sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=2 as=0.1 ps=1 w=0.6 l=0.15
X2 OUTP lp__a_1_1t2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.8 as=0.17 ps=1.8 w=0.6 l=0.15
X3 OUTN ln__a_2_2t2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.8 as=0.17 ps=1.8 w=0.6 l=0.15
X4 VDD lp__a_1_1t3 OUTP VDD sky130_fd_pr__pfet_01v8 ad=0.26 pd=2.4 as=0.26 ps=2.4 w=0.9 l=0.18
X5 OUTN ln__a_2_2t3 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.26 pd=2.4 as=0.26 ps=2.4 w=0.9 l=0.18
Rw0 lp lp__a_1_1t1 100
Rw1 lp lp__a_1_1n1 50
Rw2 lp__a_1_1n1 lp__a_1_1t2 200
Rw3 lp__a_1_1n1 lp__a_1_1t3 300
Rw4 ln ln__a_2_2t1 100
Rw5 ln ln__a_2_2n1 50
Rw6 ln__a_2_2n1 ln__a_2_2t3 300
Rw7 ln__a_2_2n1 ln__a_2_2t2 200
Cw0 lp__a_1_1t2 VSS 1e-15
Cw1 lp OUTP 2e-16
Cw2 ln__a_2_2t3 VSS 1e-15
Cw3 ln OUTN 2e-16
Cw4 lp__a_1_1t2 ln__a_2_2t3 1e-16
.ends strongarm_boosted
