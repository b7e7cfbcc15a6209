* Fake comparator for the energy bench: a fixed current from VDD and a fixed capacitance on CLK
* 10 uA over one 4 ns period is 40 fC, and 10 fF on CLK takes 10 fF times VDD on the rising edge.

.subckt strongarm_boosted CLK INP INN OUTP OUTN VDD VSS
IDRAW VDD VSS 10u
CCLOCK CLK VSS 10f
* The outputs carry only the deck's load capacitors, so they need a path to ground at the operating point
ROUTP OUTP VSS 1meg
ROUTN OUTN VSS 1meg
.ends strongarm_boosted
