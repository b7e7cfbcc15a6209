* strongarm_boosted with 150.5 mV in series with INP, around the real cell renamed to strongarm_boosted_real
* The cell sees INP 150.5 mV higher, so it flips at -150.5 mV, just past the search's bound of 150 mV.
.subckt strongarm_boosted CLK INP INN OUTP OUTN VDD VSS
VSHIFT INP_GATE INP 150.5m
XREAL CLK INP_GATE INN OUTP OUTN VDD VSS strongarm_boosted_real
.ends strongarm_boosted
