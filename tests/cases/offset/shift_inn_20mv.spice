* strongarm_boosted with 20 mV in series with INN, around the real cell renamed to strongarm_boosted_real
* The test writes the real cell under that name beside its run. The cell sees INN 20 mV higher.
.subckt strongarm_boosted CLK INP INN OUTP OUTN VDD VSS
VSHIFT INN_GATE INN 20m
XREAL CLK INP INN_GATE OUTP OUTN VDD VSS strongarm_boosted_real
.ends strongarm_boosted
