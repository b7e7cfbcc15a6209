* Fake comparator for the decision bench, of ideal behavioural sources that answer after set delays
* It is a test input only and never part of a signed-off block.

* SETTINGS
* Decision delays in ns from CLK crossing VDD/2 to the output crossing VDD/2, by common mode and cycle, for
* INP above INN, and under fake_negative for INP below INN.
* The other output crosses at the fake_other delays; 9 ns lies past every window and means never.
* A scenario file included after this one overrides them.
.param fake_mid_idle=0.3 fake_mid_steady=0.3
.param fake_low_idle=0.3 fake_low_steady=0.3
.param fake_high_idle=0.3 fake_high_steady=0.3
.param fake_other_mid_idle=9 fake_other_mid_steady=9
.param fake_other_low_idle=9 fake_other_low_steady=9
.param fake_other_high_idle=9 fake_other_high_steady=9
.param fake_negative_mid_idle=0.3 fake_negative_mid_steady=0.3
.param fake_negative_low_idle=0.3 fake_negative_low_steady=0.3
.param fake_negative_high_idle=0.3 fake_negative_high_steady=0.3
.param fake_other_negative_mid_idle=9 fake_other_negative_mid_steady=9
.param fake_other_negative_low_idle=9 fake_other_negative_low_steady=9
.param fake_other_negative_high_idle=9 fake_other_negative_high_steady=9

.subckt strongarm_boosted CLK INP INN OUTP OUTN VDD VSS

* CLOCK
* The fake follows the deck's clock parameters rather than its CLK pin, so that a decision may also come
* after the high phase. Node since holds the time in ns since the latest CLK edge crossed VDD/2, and the
* first edge, after the idle, crosses at first_edge + edge/2.
* Keep every brace expression in parentheses, because ngspice pastes it into a B source as bare text.
BSINCE since VSS V = 1e9 * (time - ({first_edge + edge/2}) - ({period}) * floor((time - ({first_edge + edge/2})) / ({period})))
BFIRST first VSS V = time < ({first_edge + period}) ? 1 : 0
BSTARTED started VSS V = time > ({first_edge}) ? 1 : 0

* DELAYS
* The common mode picks the set, low below 0.475 VDD, high above 0.7 VDD and mid between, and the sign of
* INP - INN picks the positive or the negative set.
BCM cm VSS V = (v(INP) + v(INN)) / (2 * v(VDD))
BRIGHT_POSITIVE right_positive VSS V = v(cm) < 0.475 ? (v(first) > 0.5 ? {fake_low_idle} : {fake_low_steady})
+ : v(cm) > 0.7 ? (v(first) > 0.5 ? {fake_high_idle} : {fake_high_steady})
+ : (v(first) > 0.5 ? {fake_mid_idle} : {fake_mid_steady})
BOTHER_POSITIVE other_positive VSS V = v(cm) < 0.475 ? (v(first) > 0.5 ? {fake_other_low_idle} : {fake_other_low_steady})
+ : v(cm) > 0.7 ? (v(first) > 0.5 ? {fake_other_high_idle} : {fake_other_high_steady})
+ : (v(first) > 0.5 ? {fake_other_mid_idle} : {fake_other_mid_steady})
BRIGHT_NEGATIVE right_negative VSS V = v(cm) < 0.475 ? (v(first) > 0.5 ? {fake_negative_low_idle} : {fake_negative_low_steady})
+ : v(cm) > 0.7 ? (v(first) > 0.5 ? {fake_negative_high_idle} : {fake_negative_high_steady})
+ : (v(first) > 0.5 ? {fake_negative_mid_idle} : {fake_negative_mid_steady})
BOTHER_NEGATIVE other_negative VSS V = v(cm) < 0.475
+ ? (v(first) > 0.5 ? {fake_other_negative_low_idle} : {fake_other_negative_low_steady})
+ : v(cm) > 0.7 ? (v(first) > 0.5 ? {fake_other_negative_high_idle} : {fake_other_negative_high_steady})
+ : (v(first) > 0.5 ? {fake_other_negative_mid_idle} : {fake_other_negative_mid_steady})
BRIGHT right VSS V = v(INP) > v(INN) ? v(right_positive) : v(right_negative)
BOTHER other VSS V = v(INP) > v(INN) ? v(other_positive) : v(other_negative)

* OUTPUTS
* Each output ramps over 20 ps centred on its delay and falls 3.5 ns after the edge, before the next edge.
BRISE_RIGHT rise_right VSS V = v(started) * max(0, min(1, (v(since) - v(right)) / 0.02 + 0.5))
+ * max(0, min(1, (3.5 - v(since)) / 0.02 + 0.5))
BRISE_OTHER rise_other VSS V = v(started) * max(0, min(1, (v(since) - v(other)) / 0.02 + 0.5))
+ * max(0, min(1, (3.5 - v(since)) / 0.02 + 0.5))
BOUTP OUTP VSS V = v(VDD) * (v(INP) > v(INN) ? v(rise_right) : v(rise_other))
BOUTN OUTN VSS V = v(VDD) * (v(INP) > v(INN) ? v(rise_other) : v(rise_right))
.ends strongarm_boosted
