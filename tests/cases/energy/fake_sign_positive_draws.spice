* Fake comparator for the energy bench: fake_sign_negative_draws.spice with each figure's signs swapped
* 20 uA from VDD at a positive input and 10 uA at a negative one, that is 80 fC and 40 fC over one 4 ns period.
* CLK takes the current of 10 fF at a positive input and 20 fF at a negative one.

.subckt strongarm_boosted CLK INP INN OUTP OUTN VDD VSS
BDRAW VDD VSS I = V(INP) - V(INN) > 0 ? 20u : 10u
BCLOCK CLK VSS I = (V(INP) - V(INN) > 0 ? 10f : 20f) * ddt(V(CLK))
ROUTP OUTP VSS 1meg
ROUTN OUTN VSS 1meg
.ends strongarm_boosted
