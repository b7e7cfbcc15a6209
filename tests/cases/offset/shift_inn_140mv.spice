* strongarm_boosted with 140 mV in series with INN, inside the search's bound of 150 mV
* The test writes the real cell under the name strongarm_boosted_real beside its run.
.subckt strongarm_boosted CLK INP INN OUTP OUTN VDD VSS
VSHIFT INN_GATE INN 140m
XREAL CLK INP INN_GATE OUTP OUTN VDD VSS strongarm_boosted_real
.ends strongarm_boosted
