* Fake cell delays: mid steady cycle slower, and the common-mode ratio greater in the steady cycle
* Low 900 and 880 ps over high 400 and 340 ps give 2.25 after idle and 2.588 in the steady cycle.
.param fake_mid_idle=0.25 fake_mid_steady=0.3
.param fake_low_idle=0.9 fake_low_steady=0.88
.param fake_high_idle=0.4 fake_high_steady=0.34
