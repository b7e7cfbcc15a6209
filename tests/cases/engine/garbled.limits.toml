# Engine test case: the SKY130 limits with the cm_ratio max line garbled
# Specification of the boosted StrongARM comparator and the VGA on SKY130.
# Binding rows hold at the nominal supply of 1.8 V, over process and -40 to 85 C, with 20 fF on each
# comparator output. The supply range of 1.62 to 1.98 V is measured by the stretch rows marked SUPPLY RANGE.
kind = "analog"
kit = "sky130"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.8
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.8
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.8
temp = 85
res = "low"
cap = "low"

# COMPARATOR, BINDING
[[spec]]
name = "decision_time"
about = "Decision time, 1 mV differential, VCM = VDD/2"
figure = "decision.tdec_ps"
cell = "strongarm_boosted"
max = 700
unit = "ps"

[[spec]]
name = "cm_ratio"
about = "Decision time at VCM = 0.45 VDD over that at VCM = 0.85 VDD, 1 mV differential"
figure = "decision.cm_ratio"
cell = "strongarm_boosted"
max 2.5

[[spec]]
name = "offset_sigma"
about = "Input offset, sigma over 40 mismatch samples"
figure = "offset.offset_mv"
cell = "strongarm_boosted"
samples = 40
statistic = "sigma"
max = 6
unit = "mV"

[[spec]]
name = "noise"
about = "Input-referred noise, rms"
figure = "noise.noise_mv"
cell = "strongarm_boosted"
max = 1.0
unit = "mV"

[[spec]]
name = "energy"
about = "Energy from VDD per comparison, one clock period, 1 mV at VCM = VDD/2"
figure = "energy.energy_fj"
cell = "strongarm_boosted"
max = 300
unit = "fJ"

[[spec]]
name = "leakage"
about = "Current drawn with the clock stopped low (idle), inputs at VDD/2"
figure = "leakage.leakage_na"
cell = "strongarm_boosted"
max = 200
unit = "nA"

# COMPARATOR, STRETCH
[[spec]]
name = "area"
about = "Bounding box of the boosted comparator"
figure = "strongarm_boosted.area_um2"
max = 400
unit = "um2"
stretch = true

[[spec]]
name = "kickback"
about = "Peak disturbance at either input, driven through 1 kOhm"
figure = "kickback.kickback_mv"
cell = "strongarm_boosted"
max = 20
unit = "mV"
stretch = true

[[spec]]
name = "leakage_clock_high"
about = "Current drawn with the clock stopped high, after a decision"
figure = "leakage.leakage_high_na"
cell = "strongarm_boosted"
max = 200
unit = "nA"
stretch = true

[[spec]]
name = "energy_clock"
about = "Energy that a CMOS driver of CLK draws per comparison"
figure = "energy.energy_clock_fj"
cell = "strongarm_boosted"
unit = "fJ"
stretch = true

[[spec]]
name = "offset_mean"
about = "Input offset, mean over 40 mismatch samples"
figure = "offset.offset_mv"
cell = "strongarm_boosted"
samples = 40
statistic = "mean"
unit = "mV"
stretch = true

[[spec]]
name = "decision_low_tt"
about = "Decision time at VCM = 0.45 VDD, typical corner"
figure = "decision.tdec_low_ps"
cell = "strongarm_boosted"
corners = ["tt"]
unit = "ps"
stretch = true

# SUPPLY RANGE, STRETCH
[[spec]]
name = "decision_time_low_supply"
about = "Decision time at VDD = 1.62 V, slow corners"
figure = "decision.tdec_ps"
cell = "strongarm_boosted"
corners = ["ss_cold", "ss_hot"]
at = {vdd = 1.62}
max = 700
unit = "ps"
stretch = true

[[spec]]
name = "cm_ratio_low_supply"
about = "Common-mode ratio at VDD = 1.62 V, slow corners"
figure = "decision.cm_ratio"
cell = "strongarm_boosted"
corners = ["ss_cold", "ss_hot"]
at = {vdd = 1.62}
max = 2.5
stretch = true

[[spec]]
name = "energy_high_supply"
about = "Energy from VDD per comparison at VDD = 1.98 V, fast corner"
figure = "energy.energy_fj"
cell = "strongarm_boosted"
corners = ["ff_hot"]
at = {vdd = 1.98}
max = 300
unit = "fJ"
stretch = true

[[spec]]
name = "leakage_high_supply"
about = "Current with the clock stopped low at VDD = 1.98 V, fast corner"
figure = "leakage.leakage_na"
cell = "strongarm_boosted"
corners = ["ff_hot"]
at = {vdd = 1.98}
max = 200
unit = "nA"
stretch = true

# STANDARD STRONGARM OF EQUAL DIMENSIONS, STRETCH
[[spec]]
name = "standard_decision_low_tt"
about = "Standard StrongARM, decision time at VCM = 0.45 VDD, typical corner"
figure = "decision_standard.tdec_low_ps"
cell = "strongarm_standard"
corners = ["tt"]
unit = "ps"
stretch = true

[[spec]]
name = "standard_cm_ratio"
about = "Standard StrongARM, common-mode ratio"
figure = "decision_standard.cm_ratio"
cell = "strongarm_standard"
max = 2.5
stretch = true

# VGA, STRETCH
[[spec]]
name = "vga_step_error"
about = "VGA gain step error over the 0, 6 and 12 dB steps and the attenuator setting"
figure = "vga_gain.step_error_db"
cell = "vga"
max = 0.5
unit = "dB"
stretch = true

[[spec]]
name = "vga_settling"
about = "VGA settling to 0.5 dB after enable"
figure = "vga_enable.settle_ns"
cell = "vga"
max = 50
unit = "ns"
stretch = true

# GOALS
[[goal]]
figure = "boost_speedup_low_cm"
value = "spec.standard_decision_low_tt / spec.decision_low_tt"
min = 1.0
