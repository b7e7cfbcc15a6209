# Benches of the comparator

The benches are plain ngspice decks in `benches/`. Each instantiates `strongarm_boosted`, feeds it from `{vdd}`, loads each output with 20 fF and prints its figures as `name = number`. `signoff run` simulates them on the extracted cell at every corner, and `benches/run.tcl` runs the same decks on any netlist at one corner of the locked limits.

## Built

| Bench | Figures | What the deck does |
|---|---|---|
| decision | tdec_ps, tdec_low_ps, tdec_high_ps, cm_ratio | One cell is run once for each of eight cases, each from the DC operating point with CLK low, which stands for an endless idle. The first edge comes at 1 ns, and then CLK runs at a 4 ns period to 24.5 ns. Six cases take +1 mV and −1 mV at VCM = 0.5, 0.45 and 0.85 VDD (mid, mid_negative, low, low_negative, high, high_negative), two take +100 mV and −100 mV at 0.45 VDD (plus, minus). The input keeps the case's sign for the first two edges, takes the opposite sign for the next two and the case's sign again for the last two. Each time is measured from CLK at VDD/2 to the rising output at VDD/2 in three cycles, on the first edge after idle, on the fifth edge, after the opposite decision, and on the sixth edge, after the same decision. The worst of both signs and all three cycles is printed. A line starting with `times:` gives each case's three times. |
| energy | energy_fj, energy_clock_fj | +1 mV and −1 mV at VCM = VDD/2, one transient for each sign. The charge from VDD over the fourth period, times VDD. The clock figure is the charge into CLK over the high phase of that period, times VDD. Each figure is the greater of the two signs, because the cell's systematic offset favours one sign and the other regenerates from less net input and draws more. A line starting with `energy:` gives each sign's two energies. |
| offset | offset_mv | One cell at VCM = VDD/2 and 20 fF per output. Each trial starts from the operating point with CLK low and reads the first decision after idle, OUTP above OUTN 1.4 ns after the edge at 0.1 ns. The inputs ±150 mV are tried first, and then 10 halvings leave 0.29 mV, finer than the 0.5 mV that a twelfth of the 6 mV limit asks. The figure is the voltage in series with INP that the cell acts as if it had, so a cell that flips at −20 mV prints +20 mV. A cell that decides wrong at a bound prints a line starting with `offset:` and no value. |
| leakage | leakage_na, leakage_high_na | The sum of the current magnitudes from VDD, CLK, INP and INN. One cell takes both holds. With CLK low it is the operating point, inputs at VDD/2. With CLK high it is the average over the last 20 ns of a 200 ns hold after a 1 mV decision. |

Every bench starts from its DC operating point with CLK low and solves it at gmin 1e-17. ngspice's default gmin of 1e-12 S leaks the tail node of the first sizing down to 0.475 V at ss_cold and VCM = 0.45 VDD, while an idle of milliseconds leaves it near 0.668 V, the value at gmin 1e-18. At 1e-17 it sits at 0.668 V too (`tclsh tests/run.tcl decision_idle`). A higher tail is what makes the first edge after idle slow or wrong (finding E4 of the review of the engine step).

Three settings make that operating point hold:
- The decks set `itl1=1000` and run 100 steps of spice3 gmin stepping (`optran 1 100 1 100n 10u 0`), without which ngspice found no operating point for the extracted cell at ss_cold.
- The decision deck runs one cell at a time, once for each case. With five cells in one circuit ngspice found no operating point at ss_cold, though it found one for each cell alone. The leakage deck runs one cell for both holds, because with two cells ngspice found none at ss_cold for the cell with the VSS line under its latch block.
- ngspice's transient fallback, a 10 µs ramp, stays on only for a gate that floats, as under the fault boost_gate_open. Its ramp leaves the tail at 0.41 V where the DC point is 0.65 V on the extracted cell at ss_cold, so signoff notes every run that needed it, and `tests/test_decision_idle.tcl` fails when the first sizing needs it.

Until commit 9879103 the decision bench held CLK low for 100 ns of simulated time and ran five cells to 124 ns. A run on the extracted cell took about 315 s and now takes about 45 s (`signoff sim signoff/sky130.toml decision --corner ss_cold`). On the schematic of the first sizing the two forms agree within 1.3 ps at tt and ss_cold (`benches/run.tcl`).

The decision bench counts a decision only when the right output crosses VDD/2 within the high phase and the other output stays below VDD/2. A cycle that fails prints a line starting with `decision:` that names the case and the cycle, 0 after idle, 1 after the opposite decision and 2 after the same decision. Such a cycle voids the figures that rest on it. A wrong or missing decision of either sign of 1 mV voids the figure of its common mode, and a wrong sign at ±100 mV voids tdec_low_ps and cm_ratio. cm_ratio is taken for each sign and each of the three cycles, low over high of the same sign and cycle, and the greatest is printed, so that neither a slow first decision at high common mode nor the faster sign can hide a ratio over the limit.

One ngspice run of the eight cases on the extracted cell at ss_cold takes 15.6 CPU-s, and the whole `signoff sim signoff/sky130.toml decision --corner ss_cold`, with its extraction and its two runs, 34.7 CPU-s (both on c6dbc3f).

## Solver and offset search

Every deck sets `.option klu`. KLU factors the extracted SKY130 cell's 702 equations in a third of the time of ngspice's default sparse solver, on the same time steps, and the figures agree within 1 %. We ran each bench once with each solver through `signoff sim signoff/sky130.toml BENCH --corner CORNER` on the extracted cell of commit 7dc7c1f, beside the engine's sizing on other cores. Decision times here are of +1 mV, the decision bench's only sign before c6dbc3f.

| Bench | Corner | Figure | Default solver | KLU | CPU-s, default | CPU-s, KLU |
|---|---|---|---|---|---|---|
| decision | tt | tdec_ps | 377.37 | 377.37 | 77.4 | 27.3 |
| decision | ss_cold | tdec_ps | 461.93 | 461.93 | 84.0 | 30.0 |
| decision | ss_cold | tdec_low_ps | 469.71 | 469.74 | | |
| energy | ff_hot | energy_fj | 279.47 | 279.47 | 16.9 | 6.8 |
| energy | ss_cold | energy_fj | 248.64 | 248.64 | 17.6 | 6.9 |
| leakage | ff_hot | leakage_high_na | 723.16 | 723.16 | 7.0 | 3.7 |
| leakage | ss_cold | leakage_na | 0.000738 | 0.000736 | 14.6 | 5.1 |
| leakage | ss_cold | leakage_high_na | 0.03149 | 0.03167 | | |

Each CPU figure covers the run at the nominal supply and the run of the stretch rows at the other supply of that corner. Energy figures here are of +1 mV, the energy bench's only sign at the time. The two leakage figures at ss_cold are currents under 1 pA, where the solvers part by 0.3 and 0.6 %.

The offset bench searched to 18 µV until this change, in 14 halvings that each simulated 2.95 ns at a 10 ps step cap. It now searches to 0.29 mV in 10 halvings, simulates 1.55 ns from an edge at 0.1 ns, and reads the decision 1.4 ns after the edge. The 0.9 ns before the old edge only repeated the operating point. One sample of the extracted SKY130 cell at tt takes 3.8 CPU-s against 18.6 CPU-s before, over 8 samples of `signoff sim signoff/sky130.toml offset --corner tt --samples 8` with each deck. We ran both decks on five mismatch samples (ngspice seeds 1 to 5) through `benches/run.tcl` on the extracted SKY130 cell and the SG13G2 schematic of 7dc7c1f. Every new figure lies within 0.14 mV of the old one, inside the new resolution of 0.29 mV.

| Kit, netlist | Corner | Old deck (mV), seeds 1 to 5 | New deck (mV), seeds 1 to 5 |
|---|---|---|---|
| SKY130, extracted | tt | 68.12, 17.68, 62.43, 29.01, 42.38 | 68.12, 17.72, 62.55, 29.15, 42.33 |
| SKY130, extracted | ss_cold | 100.33, 30.37, 82.61, 34.60, 54.06 | 100.34, 30.32, 82.47, 34.72, 54.05 |
| SG13G2, schematic | tt | −11.16, 4.62, 28.61, 0.89, 13.30 | −11.28, 4.54, 28.56, 1.03, 13.33 |
| SG13G2, schematic | ss_cold | −35.73, 21.96, 72.37, −20.97, 27.13 | −35.60, 21.83, 72.51, −20.95, 27.10 |

`tclsh tests/run.tcl offset_search` holds the same on five samples of the committed SKY130 schematic at tt, where the old deck is kept as a test case.

The finer search of the old deck bought nothing, because the 10 ps step cap leaves a larger error than 18 µV. With the old search on sample 1 of the extracted SKY130 cell, a cap of 2, 5, 10, 15 and 20 ps gave 67.08, 67.19, 68.12, 66.84 and 72.96 mV at tt and 98.74, 98.67, 100.33, 101.98 and 108.88 mV at ss_cold. The 10 ps cap that both decks use is thus about 1.5 % off on this sample, which moves a 6 mV sigma by under 0.1 mV.

Each trial still parses the circuit again and solves its operating point. The point takes about a twentieth of a trial, and with `alter` on the input sources in place of `alterparam` and `reset`, KLU needed gmin stepping on the later trials and their transients stopped on a time step too small.

## Cost

We priced each bench on a machine of 8 cores with nothing else running, on commit 13b26c1, by `signoff sim signoff/KIT.toml BENCH --corner CORNER --out build/cost/NAME` with `--schematic` for a schematic and `--samples 8 --seed 1221` for the offset. The CPU time is that of the whole command, its extraction included, divided by the runs it made. The decision, energy and leakage benches make two runs at each corner, one at the nominal supply and one at the other supply of the stretch rows, and the offset bench one run per sample.

| Bench | CPU-s per | SKY130 extracted, tt | SKY130 extracted, ss_cold | SKY130 schematic, tt | SKY130 schematic, ss_cold | SG13G2 schematic, tt | SG13G2 schematic, ss_cold |
|---|---|---|---|---|---|---|---|
| decision | run | 13.6 | 13.8 | 2.7 | 2.7 | 4.6 | 4.7 |
| energy | run | 3.5 | 3.5 | 1.1 | 1.1 | 1.4 | 1.4 |
| leakage | run | 2.1 | 2.6 | 0.9 | 0.9 | 1.0 | 1.1 |
| offset | sample | 3.5 | 4.0 | 1.1 | 1.1 | 1.8 | 1.6 |

The energy bench then ran +1 mV alone, one transient per run where it now runs two. A signoff run thus spends about 2.3 CPU-minutes on the 40 offset samples of the extracted SKY130 cell and 1.2 on those of the SG13G2 schematic. `make mc-full` took 80 CPU-minutes and 10.8 minutes on 8 cores for its 2000 samples on commit 355d464.

We timed each stage of `make test` one after another in a clean clone with an empty HOME, on the same machine with nothing else running, by `/usr/bin/time` on the make target or command of the stage. The tables, both engines, the budgets and the layout ran on commit 178a090, and the unit tests and the two signoff runs on 8f39cd6, whose only change is in a test.

| Stage | Command | CPU-minutes | Wall on 8 cores (s) | Plan's line (CPU-minutes) |
|---|---|---|---|---|
| gm/ID tables and AVT fit | `make tables` | 2.6 | 23 | install, tables, AVT fit: 6 |
| SKY130 engine, rebuilt sizes | `make sized-sky130` | 1.7 | 66 | both engines: 10 |
| SG13G2 engine, rebuilt sizes | `make sized-sg13g2` | 1.2 | 57 | |
| unit tests | `make unit` | 9.1 | 225 | unit tests, budgets and layout checks: 12 |
| budgets | `make budgets` | 0.05 | 2 | |
| netlists and layout | `make netlist layout` | 0.01 | 0.5 | |
| SKY130 sign-off | `signoff run signoff/sky130.toml` | 8.0 | 93 | SKY130: 20, faults of both kits: 12 |
| SG13G2 sign-off | `signoff run signoff/sg13g2.toml` | 2.1 | 25 | SG13G2: 10 |
| Monte Carlo freshness | `make mc-fresh` | 0.01 | 0.3 | |

The energy bench of these runs took +1 mV alone. Within the SKY130 sign-off, signoff printed 38 s of wall time for spec and 54 s for faults, and within the SG13G2 one 14 s and 11 s. `signoff run signoff/sky130.toml --only spec` alone took 3.7 CPU-minutes, so the SKY130 faults and the other checks take about 4.3. The same for SG13G2 gives 1.5 CPU-minutes of spec and 0.5 of the rest. Run alone, `--only faults` repeats the spec runs that a whole run shares, so we do not price faults that way.

The whole of `.ci/run` on a clean clone of a04adb5 with an empty HOME took 6 min 12 s and 25.1 CPU-minutes on 8 cores, and 13 min 36 s and 25.8 CPU-minutes pinned to two cores by `taskset -c 0,1`, each with nothing else running (`/usr/bin/time bash .ci/run`). On 7dc7c1f it took 110 to 134 CPU-minutes, and 58 to 64 minutes pinned to two cores.

## Not built yet

- **noise**: trnoise sources on the input, boost and latch devices, from `.noise` at the static points of the plan. The bench must also carry the noise that the reset PMOS leave on the latch nodes and the input-pair drains when CLK rises. With 30 fF per latch node at 85 °C that is sqrt(2kT/C) = 0.57 mV rms differential, 0.82 mV at the input for an integration gain of 0.7. So each reset PMOS gets a noise source set by its on-conductance and active only while it conducts, and the bench checks the noise left on those nodes after reset against kT/C. The pending rows `sky130:spec:noise` and `sg13g2:spec:noise` name this part of the bench.
- **kickback**, **decision_standard**, **vga_gain** and **vga_enable**, as the plan defines them.
