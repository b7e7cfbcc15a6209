* Fake comparator for the leakage bench: a supply current that steps twice during the CLK-high hold
* 5 nA throughout, plus 100 nA from 150 to 200 ns and 40 nA after 200 ns. The operating point sees
* 5 nA, and the average over 190 to 210 ns is 5 + (10 x 100 + 10 x 40) / 20 = 75 nA.

.subckt strongarm_boosted CLK INP INN OUTP OUTN VDD VSS
IBASE VDD VSS 5n
* The PWL corners are breakpoints of the run, so the steps fall on time points
IHOLD VDD VSS PWL(0 0 150n 0 150.001n 100n 200n 100n 200.001n 40n)
ROUTP OUTP VSS 1meg
ROUTN OUTN VSS 1meg
.ends strongarm_boosted
