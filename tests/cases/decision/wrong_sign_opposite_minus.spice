* Fake wrong-sign scenario: the -100 mV cell raises OUTP on the fifth edge, after the opposite decision, only
.param fake_wrong_edge=4 fake_wrong_side=-1
