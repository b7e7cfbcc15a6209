* Fake cell delays: at mid common mode -1 mV raises neither output in either cycle
.param fake_negative_mid_idle=9 fake_negative_mid_steady=9
