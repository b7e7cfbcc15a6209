# Two corners named tt, the second at the ss process
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "tt"
process = "ss"
vdd = 1.8
temp = 27
