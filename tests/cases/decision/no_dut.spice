* A netlist that defines no strongarm_boosted: the cell under another name
.subckt strongarm_renamed CLK INP INN OUTP OUTN VDD VSS
ROUTP OUTP VSS 1k
ROUTN OUTN VSS 1k
.ends strongarm_renamed
