* Pieces of three nets as signoff's rc extraction writes them, for the joining in sizer/lumped.tcl
.subckt strongarm_boosted CLK INP INN OUTP OUTN VDD VSS
X0 dp__a_1_2t1 INP__label5xt2 tail VSS__label0xt17 sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.3
X1 dn INN tail__a_3_4n2 VSS sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.3
Rw0 dp__a_1_2t1 dp 12.5
Rw1 tail__a_3_4n2 tail 40
Rw2 VSS__label0xt17 VSS 1.5
Cw0 dp__a_1_2t1 tail__a_3_4n2 1e-16
Cw1 dp dp__a_1_2t1 2e-17
Cw2 dn tail 3e-16
.ends strongarm_boosted
