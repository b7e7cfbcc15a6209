# Benches of the comparator

The benches are plain ngspice decks in `benches/`. Each instantiates `strongarm_boosted`, feeds it from `{vdd}`, loads each output with 20 fF and prints its figures as `name = number`. `signoff run` simulates them on the extracted cell at every corner, and `benches/run.tcl` runs the same decks on any netlist at one corner of the locked limits.

## Built

| Bench | Figures | What the deck does |
|---|---|---|
| decision | tdec_ps, tdec_low_ps, tdec_high_ps, cm_ratio | One cell is run once for each of five cases, each from the DC operating point with CLK low, which stands for an endless idle. The first edge comes at 1 ns, and then CLK runs at a 4 ns period to 24.5 ns. Three cases take 1 mV at VCM = 0.5, 0.45 and 0.85 VDD, two take +100 mV and −100 mV at 0.45 VDD. Each time is measured on the first edge after idle and on the sixth edge, from CLK at VDD/2 to the rising output at VDD/2, and the worse is printed. |
| energy | energy_fj, energy_clock_fj | 1 mV at VCM = VDD/2. The charge from VDD over the fourth period, times VDD. The clock figure is the charge into CLK over the high phase of that period, times VDD. |
| offset | offset_mv | One cell at VCM = VDD/2 and 20 fF per output. Each trial starts from the operating point with CLK low and reads the first decision after idle, OUTP above OUTN 1.9 ns after the edge at 1 ns. The inputs ±150 mV are tried first, and then 14 halvings leave 18 µV. The figure is the voltage in series with INP that the cell acts as if it had, so a cell that flips at −20 mV prints +20 mV. A cell that decides wrong at a bound prints a line starting with `offset:` and no value. |
| leakage | leakage_na, leakage_high_na | The sum of the current magnitudes from VDD, CLK, INP and INN. With CLK low it is the operating point, inputs at VDD/2. With CLK high it is the average over the last 20 ns of a 200 ns hold after a 1 mV decision. |

Every bench starts from its DC operating point with CLK low and solves it at gmin 1e-17. ngspice's default gmin of 1e-12 S leaks the tail node of the first sizing down to 0.475 V at ss_cold and VCM = 0.45 VDD, while an idle of milliseconds leaves it near 0.668 V, the value at gmin 1e-18. At 1e-17 it sits at 0.668 V too (`tclsh tests/run.tcl decision_idle`). A higher tail is what makes the first edge after idle slow or wrong (finding E4 of the review of the engine step).

Three settings make that operating point hold:
- The decks set `itl1=1000` and run 100 steps of spice3 gmin stepping (`optran 1 100 1 100n 10u 0`), without which ngspice found no operating point for the extracted cell at ss_cold.
- The decision deck runs one cell at a time. With five cells in one circuit ngspice found no operating point at ss_cold, though it found one for each cell alone.
- ngspice's transient fallback, a 10 µs ramp, stays on only for a gate that floats, as under the fault boost_gate_open. Its ramp leaves the tail at 0.41 V where the DC point is 0.65 V on the extracted cell at ss_cold, so signoff notes every run that needed it, and `tests/test_decision_idle.tcl` fails when the first sizing needs it.

Until commit 9879103 the decision bench held CLK low for 100 ns of simulated time and ran five cells to 124 ns. A run on the extracted cell took about 315 s and now takes about 45 s (`signoff sim signoff/sky130.toml decision --corner ss_cold`). On the schematic of the first sizing the two forms agree within 1.3 ps at tt and ss_cold (`benches/run.tcl`).

The decision bench counts a decision only when the right output crosses VDD/2 within the high phase and the other output stays below VDD/2. A cycle that fails prints a line starting with `decision:` and voids the figures that rest on it. A wrong sign at ±100 mV voids tdec_low_ps and cm_ratio. cm_ratio is taken cycle by cycle, after idle and steady, and the greater is printed, so that a slow first decision at high common mode cannot hide a steady ratio over the limit.

## Not built yet

- **noise**: trnoise sources on the input, boost and latch devices, from `.noise` at the static points of the plan. The bench must also carry the noise that the reset PMOS leave on the latch nodes and the input-pair drains when CLK rises. With 30 fF per latch node at 85 °C that is sqrt(2kT/C) = 0.57 mV rms differential, 0.82 mV at the input for an integration gain of 0.7. So each reset PMOS gets a noise source set by its on-conductance and active only while it conducts, and the bench checks the noise left on those nodes after reset against kT/C. The pending rows `sky130:spec:noise` and `sg13g2:spec:noise` name this part of the bench.
- **kickback**, **decision_standard**, **vga_gain** and **vga_enable**, as the plan defines them.
