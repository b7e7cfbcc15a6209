* Fake wrong-sign scenario: the +100 mV cell raises OUTN on the first edge after the idle only
.param fake_wrong_edge=0 fake_wrong_side=1
