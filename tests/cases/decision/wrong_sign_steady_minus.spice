* Fake wrong-sign scenario: the -100 mV cell raises OUTP on the sixth edge, the steady cycle, only
.param fake_wrong_edge=5 fake_wrong_side=-1
