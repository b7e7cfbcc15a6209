* strongarm_boosted with 160 mV in series with INP, just past the search's bound of 150 mV
* The test writes the real cell under the name strongarm_boosted_real beside its run.
.subckt strongarm_boosted CLK INP INN OUTP OUTN VDD VSS
VSHIFT INP_GATE INP 160m
XREAL CLK INP_GATE INN OUTP OUTN VDD VSS strongarm_boosted_real
.ends strongarm_boosted
