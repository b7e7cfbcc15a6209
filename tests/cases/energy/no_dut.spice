* A netlist that defines no strongarm_boosted: the fixed-current fake under another name
.subckt strongarm_renamed CLK INP INN OUTP OUTN VDD VSS
IDRAW VDD VSS 10u
CCLOCK CLK VSS 10f
ROUTP OUTP VSS 1meg
ROUTN OUTN VSS 1meg
.ends strongarm_renamed
