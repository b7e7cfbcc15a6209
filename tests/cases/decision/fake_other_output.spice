* Fake cell delays: at mid common mode the other output also crosses VDD/2 in the steady cycle
.param fake_mid_idle=0.3 fake_mid_steady=0.3
.param fake_other_mid_steady=0.5
