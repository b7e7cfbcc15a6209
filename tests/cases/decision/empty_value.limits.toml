# A tt corner whose vdd line has no value
[[corner]]
name = "tt"
process = "tt"
vdd =
temp = 27
