* Fake comparator for the leakage bench: fixed currents of both signs at its pins, switched by CLK
* Clock low: 10 nA from VDD to VSS, 5 nA from VDD into INN, 3 nA from INP and 2 nA from CLK to VSS.
* The magnitudes are VDD 15, CLK 2, INP 3 and INN 5 nA, 25 nA in all; the net sum is 15 nA.
* Clock high: 40 nA from VDD to VSS, 11 nA from CLK into INP and 7 nA from INN to VSS.
* The magnitudes are VDD 40, CLK 11, INP 11 and INN 7 nA, 69 nA in all; the net sum is 47 nA.

.subckt strongarm_boosted CLK INP INN OUTP OUTN VDD VSS
BSUPPLY VDD VSS I = v(CLK) > 0.5 * v(VDD) ? 40n : 10n
BSUPPLY_INN VDD INN I = v(CLK) > 0.5 * v(VDD) ? 0 : 5n
BINP INP VSS I = v(CLK) > 0.5 * v(VDD) ? 0 : 3n
BCLOCK CLK VSS I = v(CLK) > 0.5 * v(VDD) ? 0 : 2n
BCLOCK_INP CLK INP I = v(CLK) > 0.5 * v(VDD) ? 11n : 0
BINN INN VSS I = v(CLK) > 0.5 * v(VDD) ? 7n : 0
* The outputs carry only the deck's load capacitors, so they need a path to ground at the operating point
ROUTP OUTP VSS 1meg
ROUTN OUTN VSS 1meg
.ends strongarm_boosted
