# A tt corner whose process value lacks its closing quote
[[corner]]
name = "tt"
process = "tt
vdd = 1.8
temp = 27
