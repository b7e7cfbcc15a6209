* Hand-written extracted netlist: DP in pieces, the substrate as VSUBS and an n-well piece named by its corner
.subckt partners CLK INP INN OUTP OUTN VDD VSS
X0 dp__a_1_2 INP tail VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.3 ps=1.6 w=1 l=0.15
Rw0 dp dp__a_1_2 12.5
C0 dp VSS 1.0e-15
C1 dp__a_1_2 VSUBS 2.5e-15
C2 dp__a_1_2 lp__a_3_4 0.5e-15
C3 dp__n2 dp 0.25e-15
C4 lp w_n120_340 4e-15
C5 DN__label1xt2 dp 0.75e-15
C6 CLK__label2xt1 tail 0.125e-15
C7 VDD VSS 3e-15
.ends partners
