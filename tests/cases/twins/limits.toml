# Rows of a specification for the limits reader of sizer/twins.tcl, with the kit's names and other maxima
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "decision_time"
figure = "decision.tdec_ps"
max = 650
unit = "ps"

[[spec]]
name = "cm_ratio"
figure = "decision.cm_ratio"
max = 2

[[spec]]
name = "energy"
figure = "energy.energy_fj"
max = 250
unit = "fJ"

[[spec]]
name = "energy_high_supply"
figure = "energy.energy_fj"
max = 300
