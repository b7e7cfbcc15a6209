* Fake cell delays: at high common mode the decision after idle comes 2.5 ns after the edge, past the high phase
.param fake_high_idle=2.5 fake_high_steady=0.3
