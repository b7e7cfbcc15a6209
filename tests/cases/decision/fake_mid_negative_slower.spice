* Fake cell delays: at mid common mode -1 mV is slower than +1 mV, most of all after idle
.param fake_mid_idle=0.3 fake_mid_steady=0.32
.param fake_negative_mid_idle=0.44 fake_negative_mid_steady=0.38
