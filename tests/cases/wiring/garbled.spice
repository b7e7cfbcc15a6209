* Hand-written extracted netlist with a capacitor line that lost a node
.subckt garbled NET OTHER VSS
C0 NET VSS 1.0e-15
C1 NET__1 2.5e-15
C2 NET__1 OTHER 0.5e-15
.ends garbled
