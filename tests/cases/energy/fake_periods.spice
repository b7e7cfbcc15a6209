* Fake comparator for the energy bench: a different current from VDD in each 4 ns period
* 3, 5, 2, 7, 4 and 9 uA from 0, 4, 8, 12, 16 and 20 ns. The fourth clock period, 16 to 20 ns,
* draws 16 fC, and both of its neighbours draw more, so a window moved or stretched draws another charge.

.subckt strongarm_boosted CLK INP INN OUTP OUTN VDD VSS
* Each step takes 1 ps after the period boundary; the PWL corners are breakpoints of the run.
IDRAW VDD VSS PWL(0 3u 4n 3u 4.001n 5u 8n 5u 8.001n 2u 12n 2u 12.001n 7u 16n 7u 16.001n 4u
+ 20n 4u 20.001n 9u)
CCLOCK CLK VSS 10f
ROUTP OUTP VSS 1meg
ROUTN OUTN VSS 1meg
.ends strongarm_boosted
