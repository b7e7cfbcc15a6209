# Benches of the comparator

The benches are plain ngspice decks in `benches/`. Each instantiates `strongarm_boosted`, feeds it from `{vdd}`, loads each output with 20 fF and prints its figures as `name = number`. `signoff run` simulates them on the extracted cell at every corner, and `benches/run.tcl` runs the same decks on any netlist at one corner of the locked limits.

## Built

| Bench | Figures | What the deck does |
|---|---|---|
| decision | tdec_ps, tdec_low_ps, tdec_high_ps, cm_ratio | Five cells share one clock, low for 100 ns and then at a 4 ns period. Three take 1 mV at VCM = 0.5, 0.45 and 0.85 VDD, two take +100 mV and −100 mV at 0.45 VDD. Each time is measured on the first edge after idle and on the sixth edge, from CLK at VDD/2 to the rising output at VDD/2, and the worse is printed. |
| energy | energy_fj, energy_clock_fj | 1 mV at VCM = VDD/2. The charge from VDD over the fourth period, times VDD. The clock figure is the charge into CLK over the high phase of that period, times VDD. |
| leakage | leakage_na, leakage_high_na | The sum of the current magnitudes from VDD, CLK, INP and INN. With CLK low it is the operating point, inputs at VDD/2. With CLK high it is the average over the last 20 ns of a 200 ns hold after a 1 mV decision. |

The decision bench counts a decision only when the right output crosses VDD/2 within the high phase and the other output stays below VDD/2. A cycle that fails prints a line starting with `decision:` and voids the figures that rest on it. A wrong sign at ±100 mV voids tdec_low_ps and cm_ratio. cm_ratio is taken cycle by cycle, after idle and steady, and the greater is printed, so that a slow first decision at high common mode cannot hide a steady ratio over the limit.

## Not built yet

- **offset**: a search of at least 12 steps over ±150 mV in one mismatch sample, on the first edge after idle. A sample that ends at the bound gives no value.
- **noise**: trnoise sources on the input, boost and latch devices, from `.noise` at the static points of the plan. The bench must also carry the noise that the reset PMOS leave on the latch nodes and the input-pair drains when CLK rises. With 30 fF per latch node at 85 °C that is sqrt(2kT/C) = 0.57 mV rms differential, 0.82 mV at the input for an integration gain of 0.7. So each reset PMOS gets a noise source set by its on-conductance and active only while it conducts, and the bench checks the noise left on those nodes after reset against kT/C. The pending rows `sky130:spec:noise` and `sg13g2:spec:noise` name this part of the bench.
- **kickback**, **decision_standard**, **vga_gain** and **vga_enable**, as the plan defines them.
