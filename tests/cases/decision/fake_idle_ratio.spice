* Fake cell delays: mid idle cycle slower, and the common-mode ratio greater after idle
* Low 800 and 600 ps over high 200 and 300 ps give 4 after idle and 2 in the steady cycle.
.param fake_mid_idle=0.45 fake_mid_steady=0.32
.param fake_low_idle=0.8 fake_low_steady=0.6
.param fake_high_idle=0.2 fake_high_steady=0.3
