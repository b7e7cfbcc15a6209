* Hand-written extracted netlist: NET in two pieces, a coupling capacitor to OTHER, and one between the pieces
.subckt two_pieces NET OTHER VSS
X0 NET__1 OTHER VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.3 ps=1.6 w=1 l=0.15
Rw0 NET NET__1 12.5
C0 NET VSS 1.0e-15
C1 NET__1 VSS 2.5e-15
C2 NET__1 OTHER__a_1_2 0.5e-15
C3 net__2 NET 0.25e-15
C4 OTHER VSS 4e-15
.ends two_pieces
