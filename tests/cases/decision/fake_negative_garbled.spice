* Fake cell delays: a negative delay whose value is not a number
.param fake_negative_mid_idle=0.3.5
