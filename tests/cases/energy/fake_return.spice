* Fake comparator for the energy bench: a fixed current of 10 uA pushed back into VDD
* It returns 40 fC per period to the supply, so energy_fj is minus 40 fC times VDD.

.subckt strongarm_boosted CLK INP INN OUTP OUTN VDD VSS
IRETURN VSS VDD 10u
CCLOCK CLK VSS 10f
ROUTP OUTP VSS 1meg
ROUTN OUTN VSS 1meg
.ends strongarm_boosted
