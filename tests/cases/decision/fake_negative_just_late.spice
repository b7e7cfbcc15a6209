* Fake cell delays: at high common mode -1 mV after idle crosses at 1.97 ns, 20 ps past the high phase
.param fake_negative_high_idle=1.97
