* Fake cell delays: at mid common mode +1 mV is slower than -1 mV in the steady cycle, and faster after idle
.param fake_mid_idle=0.36 fake_mid_steady=0.43
.param fake_negative_mid_idle=0.4 fake_negative_mid_steady=0.34
