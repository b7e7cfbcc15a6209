# A tt corner whose vdd line has no equals sign
[[corner]]
name = "tt"
process = "tt"
vdd 1.8
temp = 27
