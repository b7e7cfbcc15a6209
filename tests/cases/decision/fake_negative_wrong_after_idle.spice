* Fake cell delays: at mid common mode -1 mV raises OUTP on the first edge after idle, and never OUTN
.param fake_negative_mid_idle=9 fake_other_negative_mid_idle=0.3
