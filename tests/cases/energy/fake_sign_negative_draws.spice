* Fake comparator for the energy bench: a draw and a clock capacitance that follow the sign of V(INP) - V(INN)
* 20 uA from VDD at a negative input and 10 uA at a positive one, that is 80 fC and 40 fC over one 4 ns period.
* CLK takes the current of 10 fF at a negative input and 20 fF at a positive one, so the greater of each figure
* comes from a different sign.

.subckt strongarm_boosted CLK INP INN OUTP OUTN VDD VSS
BDRAW VDD VSS I = V(INP) - V(INN) > 0 ? 10u : 20u
BCLOCK CLK VSS I = (V(INP) - V(INN) > 0 ? 20f : 10f) * ddt(V(CLK))
ROUTP OUTP VSS 1meg
ROUTN OUTN VSS 1meg
.ends strongarm_boosted
