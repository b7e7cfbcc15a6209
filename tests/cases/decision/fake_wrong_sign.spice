* Fake comparator for the decision bench that can answer a 100 mV input with the wrong sign on one edge
* It is a test input only and never part of a signed-off block.

* SETTINGS
* Decision delays in ns from CLK crossing VDD/2 to the output crossing VDD/2, by common mode.
* On the edge numbered fake_wrong_edge, counted from 0 at the first edge after the idle, a cell whose
* inputs differ by more than 50 mV and whose sign is fake_wrong_side (1 for INP above INN, -1 below)
* raises the wrong output. An edge of -1 means never. A scenario file included after this one sets them.
.param fake_mid=0.35 fake_low=0.6 fake_high=0.25
.param fake_wrong_edge=-1 fake_wrong_side=1

.subckt strongarm_boosted CLK INP INN OUTP OUTN VDD VSS

* CLOCK
* The fake follows the deck's clock parameters rather than its CLK pin. Node since holds the time in ns
* since the latest CLK edge crossed VDD/2, and node edge_number counts those edges from 0.
* Keep every brace expression in parentheses, because ngspice pastes it into a B source as bare text.
BSINCE since VSS V = 1e9 * (time - ({first_edge + edge/2}) - ({period}) * floor((time - ({first_edge + edge/2})) / ({period})))
BEDGE edge_number VSS V = floor((time - ({first_edge + edge/2})) / ({period}))
BSTARTED started VSS V = time > ({first_edge}) ? 1 : 0

* DELAY
* The common mode picks the delay, low below 0.475 VDD, high above 0.7 VDD and mid between.
BCM cm VSS V = (v(INP) + v(INN)) / (2 * v(VDD))
BDELAY delay VSS V = v(cm) < 0.475 ? ({fake_low}) : v(cm) > 0.7 ? ({fake_high}) : ({fake_mid})

* SIGN
* Node sign is 1 when INP is above INN; node wrong is 1 on the chosen edge for the chosen large input.
BSIGN sign VSS V = v(INP) > v(INN) ? 1 : -1
BWRONG wrong VSS V = (abs(v(INP) - v(INN)) > 0.05 && abs(v(edge_number) - ({fake_wrong_edge})) < 0.5
+ && abs(v(sign) - ({fake_wrong_side})) < 0.5) ? 1 : 0

* OUTPUTS
* The answering output ramps over 20 ps centred on the delay and falls 3.5 ns after the edge, and the
* other output stays at VSS.
BRISE rise VSS V = v(started) * max(0, min(1, (v(since) - v(delay)) / 0.02 + 0.5))
+ * max(0, min(1, (3.5 - v(since)) / 0.02 + 0.5))
BHIGH_P high_p VSS V = v(wrong) > 0.5 ? (v(sign) > 0 ? 0 : 1) : (v(sign) > 0 ? 1 : 0)
BOUTP OUTP VSS V = v(VDD) * v(rise) * v(high_p)
BOUTN OUTN VSS V = v(VDD) * v(rise) * (1 - v(high_p))
.ends strongarm_boosted
