* A netlist that defines no strongarm_boosted: the fixed-current fake under another name
.subckt strongarm_renamed CLK INP INN OUTP OUTN VDD VSS
IBASE VDD VSS 5n
ROUTP OUTP VSS 1meg
ROUTN OUTN VSS 1meg
.ends strongarm_renamed
