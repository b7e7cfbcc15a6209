* strongarm_boosted with INP and INN exchanged, around the real cell renamed to strongarm_boosted_real
* The test writes the real cell under that name beside its run.
.subckt strongarm_boosted CLK INP INN OUTP OUTN VDD VSS
XREAL CLK INN INP OUTP OUTN VDD VSS strongarm_boosted_real
.ends strongarm_boosted
