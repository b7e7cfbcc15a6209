* Fake cell delays: at high common mode -1 mV raises OUTP in the steady cycle, and never OUTN
.param fake_negative_high_steady=9 fake_other_negative_high_steady=0.3
