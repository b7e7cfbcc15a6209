* Fake extracted cell of design/sky130/attempts/first.sizes.tcl in Magic's naming, with narrow NMOS to run fast
* VDD comes in four pieces joined by resistors. Each latch PMOS is drawn as two devices, one with drain and
* source swapped. X19 and X20 are dummies, X20 with every terminal on VDD. C6 joins two pieces of VDD.
.subckt strongarm_boosted CLK INP INN OUTP OUTN VDD VSS
X0 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 dp__a1 INP tail__a1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X2 tail__a1 INN dn__a1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X3 dp CLK tail VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X4 tail CLK dn VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3
X5 lp ln dp VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X6 ln lp dn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X7 lp ln VDD__p1 VDD__p1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X8 VDD__p2 ln lp__a2 VDD__p2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X9 ln lp VDD__p1 VDD__p1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X10 VDD__p2 lp ln VDD__p2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X11 lp CLK VDD__p1 VDD__p1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X12 VDD__p2 CLK ln VDD__p2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X13 dp CLK VDD__p3 VDD__p3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X14 dn CLK VDD__p3 VDD__p3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X15 OUTP lp VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18
X16 OUTN ln VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18
X17 OUTP lp VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X18 OUTN ln VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X19 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
X20 VDD__p3 VDD__p3 VDD__p3 VDD__p3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
R1 VDD VDD__p1 5
R2 VDD VDD__p2 5
R3 VDD__p2 VDD__p3 5
R4 lp lp__a2 10
R5 dp dp__a1 10
R6 dn dn__a1 10
R7 tail tail__a1 10
C1 lp VSS 2e-15
C2 ln__a9 VSS 2e-15
R8 ln ln__a9 10
C3 lp__a2 VDD__p2 5e-16
C4 dp dn 3e-16
C5 CLK VDD__p1 4e-16
C6 VDD__p1 VDD__p3 2e-16
C7 lp dp 3e-16
C8 dp VSS 1e-15
C9 dn__a1 VSS 1e-15
C10 OUTP CLK 2e-16
.ends strongarm_boosted
