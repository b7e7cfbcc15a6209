* Fake cell delays: the common-mode ratio of -1 mV after idle is the greatest
* Low over high gives 3 and 2 for +1 mV, and 3.6 and 2.333 for -1 mV. Ratios across signs or cycles reach
* 4.5, so a wrong pairing shows.
.param fake_low_idle=0.6 fake_low_steady=0.58
.param fake_high_idle=0.2 fake_high_steady=0.29
.param fake_negative_low_idle=0.9 fake_negative_low_steady=0.7
.param fake_negative_high_idle=0.25 fake_negative_high_steady=0.3
