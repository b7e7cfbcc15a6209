* Fake cell delays: the common-mode ratio of +1 mV in the steady cycle is the greatest
* Low over high gives 2.067 and 4 for +1 mV, and 3 and 2 for -1 mV. Ratios across signs or cycles reach
* 4.4, so a wrong pairing shows.
.param fake_low_idle=0.62 fake_low_steady=0.88
.param fake_high_idle=0.3 fake_high_steady=0.22
.param fake_negative_low_idle=0.6 fake_negative_low_steady=0.58
.param fake_negative_high_idle=0.2 fake_negative_high_steady=0.29
