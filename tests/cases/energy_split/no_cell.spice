* A netlist that defines no strongarm_boosted, so the energy bench can't run
.subckt strongarm_renamed CLK INP INN OUTP OUTN VDD VSS
C1 OUTP VSS 1e-15
.ends strongarm_renamed
