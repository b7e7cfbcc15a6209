* strongarm_boosted with 20 mV in series with INP, around the real cell renamed to strongarm_boosted_real
* The test writes the real cell under that name beside its run. The cell sees INP 20 mV higher.
.subckt strongarm_boosted CLK INP INN OUTP OUTN VDD VSS
VSHIFT INP_GATE INP 20m
XREAL CLK INP_GATE INN OUTP OUTN VDD VSS strongarm_boosted_real
.ends strongarm_boosted
