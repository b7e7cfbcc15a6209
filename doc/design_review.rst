Design review of the plan, project record
=========================================

This table is the project's own record of the findings R1 to R11 of "Design
review of the plan", the review of our plan "Comparator sizing tool", and of
the cases S1 and S2 of the second review of the plan (issue 5), with what we
do about each. The failing cases give the reviews' numbers, from their own
ngspice runs (R1 to R11) and from hand calculation (S1, S2), so they show how
a fault works and not what our cell measures. S1 and S2 are rated on the
review's scale of severity.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 20 13

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Test or run that covers it
     - Exists yet
   * - R1
     - high
     - At ss_cold with the supply at -10 %, VTn + VTp of a standard-VT
       latch is 1.70 V against 1.62 V on SKY130, and boosted cells took
       1.05 to 1.3 ns against the 700 ps limit, while SG13G2 at 1.08 V took
       0.6 to 1.5 ns against 500 ps. An engine that keeps only designs that
       meet every row then writes nothing and CI stops before signoff.
     - The binding corners sit at the nominal supply, and stretch rows
       measure the ±10 % range on every run. The engine always writes the
       candidate with the smallest worst shortfall and names its predicted
       misses by row and corner. On SKY130 the latch pair may use
       nfet_01v8_lvt and pfet_01v8_lvt, as our first hand sizing does.
     - The decision bench at ss_cold on the extracted cell in signoff. The
       stretch rows at -10 % supply. An engine case with limits that no grid
       point meets, which must write sizes and list the misses.
     - yes. The decision bench and the stretch rows run on every signoff
       run. tests/test_engine.tcl sizes against limits that no design meets,
       and the engine writes a design and names every row as a predicted
       miss. The engine ranks the kept rows first, by the count that miss
       their limits less a 10 % guard, so that a row out of reach does not
       take the margin of the others.
   * - R2
     - high
     - The CLK-driven quarter carries most of the current at VCM = VDD/2, so
       the integration gain falls below 1 and latch and boost mismatch grow
       at the input. 40 mismatch samples gave 24.5 mV sigma for a boosted
       cell against 3.7 mV for the standard cell of equal width.
     - The engine takes each device pair's offset sensitivity from a
       gate-shift run in ngspice and combines it with the fitted AVT. The
       search covers latch W and L, tail width, input L and latch device
       type. The offset of the boosted cell is the project's central study.
     - Engine sensitivities against one gate-shift run each for the boost
       and latch NMOS pairs. Offset Monte Carlo of both variants.
     - partly. The offset bench runs 40 samples of the extracted cell in
       every signoff run, and the offset model's sensitivities come from the
       phase model, calibrated by gate-shift runs (finding E1). The standard
       cell's Monte Carlo is not built.
   * - R3
     - high
     - With CLK parked low the tail node charges to about VCM - VT, and the
       first edge after idle is slower (930 ps against 682 ps steady at
       ss_cold for one sizing). At VCM = 0.45 VDD the boosted cell raised the
       wrong output after idle for inputs up to 100 mV.
     - The decision bench measures the first edge after idle, the DC
       operating point with CLK low (finding E4), the fifth edge after the
       opposite decision and the sixth edge after the same decision, and
       prints the worst. A wrong output,
       or both outputs crossing VDD/2 in one cycle, voids the figure. The
       bench also checks the sign at that common mode and amplitude. The
       engine accepts a candidate only after a schematic run at ss_cold
       decides correctly in every measured cycle.
     - The decision bench, with its unit cases in tests/test_decision.tcl.
       A cell with swapped inputs must give no decision time.
     - yes
   * - R4
     - medium
     - With CLK low both output-inverter PMOS are off with the full supply
       across them. On SKY130 at ff_hot pfet_01v8 at L = 0.15 µm leaks
       57 nA/µm, and a 3 µm device per side drew 281 nA against the 200 nA
       limit. The engine had no leakage model and favours minimum L.
     - The engine predicts leakage from the VGS = 0 rows of the ff_hot
       tables. On SKY130 every PMOS that is off in idle has L of at least
       0.18 µm (1.4 nA/µm), and the sizes reader refuses a shorter
       output-inverter PMOS.
     - A unit case of the sizes reader with a short output-inverter PMOS,
       which must be refused. The leakage bench at ff_hot on that device,
       which must fail. Predicted against ngspice leakage at one point.
     - partly. The sizes reader's unit case exists, and the leakage bench runs
       at every corner in signoff. The bench case on a 3/0.15 µm output PMOS and
       the comparison with the prediction are not built.
   * - R5
     - medium
     - The goal divided the standard cell's schematic decision time by the
       boosted cell's extracted one. Adding 2 fF to each inner node made a
       boosted cell 7 % slower and the goal read 0.98, though like for like
       it still won by 10 %.
     - The standard cell is laid out by the same generator, and the locked
       goal compares the two extracted figures at VCM = 0.45 VDD on the
       typical corner. The engine treats the goal as a constraint.
     - The goals check of ``signoff run``.
     - no. The standard cell and the goal's bench are not built, and the goal
       stays pending.
   * - R6
     - medium
     - A 3 + 1 split in two-finger units has one boost unit per side, and
       the two boost centroids lie a unit pitch apart, so the layout check
       fails. At the kit's minimum width the boost cannot be drawn in
       two-finger units (0.21 µm fingers have no model).
     - Input and boost are drawn in whole two-finger units, a multiple of 6
       input and 2 boost units per side. The sizes reader refuses any other
       split. The fault boost_min_width draws each boost device as one
       finger at the minimum width below the sizes reader, in the netlist
       writer and the layout generator. Its sizes-file form,
       boost_min_width_sizes, is the reader's refusal.
     - A unit case of the sizes reader with that split, which must be
       refused. The layout check of the centroids. The fault's build on a
       copy.
     - partly. The sizes reader's unit case exists. The layout check of the
       centroids is not built.
   * - R7
     - high
     - The planted faults may not move their rows past the limits. With the
       boost at minimum width cm_ratio stayed between 1.0 and 1.82, a
       quartered tail added 10 to 30 % to the decision time, and an open
       boost gate made one sizing faster.
     - ``make size`` applies each sizes-level fault (tail quartered, and the
       boost at one finger of minimum width, which it applies below the
       reader) to the written design and runs its row on the schematic at
       every corner, recording the shift beside the margin in its report.
       boost_gate_open gets a further entry on spec:cm_ratio. A fault that
       breaks nothing is listed as a miss with its shift, and the design is
       not weakened.
     - The schematic fault probe on each kit, then the ``[[fault]]`` entries.
     - yes on SKY130. The schematic probe of tail_quarter and of the
       sizes-file form of boost_min_width was first run by hand on the first
       sizing, as our note "Planted faults" records with the planted form's
       figures. ``make size`` now runs both faults on the written design at
       every corner. The SG13G2 entries wait for its cell.
   * - R8
     - medium
     - At the static noise point the reset PMOS carried 37 % of the input
       halves' noise power though they are off during the comparison, while
       the latch PMOS, gates at VDD there, got no source. The noise read
       about 17 % high.
     - No trnoise source on the reset devices during the comparison (S1 adds
       their noise while they conduct). The latch sources are sized at the
       balanced point with CLK high, held by ``.nodeset``. The static check
       compares ``.noise`` with trnoise at both points.
     - ``.noise`` at both points, and the noise bench with and without the
       reset-device sources.
     - no. The noise bench is not built.
   * - R9
     - medium
     - trnoise in ngspice 45 does not repeat, even with a seed. A probit fit
       spreads 9.5 % at 80 cycles per level and 4.1 % at 400, so a row near
       its limit passes and fails on one commit.
     - trnoise stays, as specified. The engine keeps the predicted noise at
       or below 0.7 mV so that the row clears its limit by several spreads.
       The fit fails when every level saturates.
     - Two runs of the noise bench on one commit, compared. A unit case with
       every level saturated, which must fail.
     - no. The noise bench is not built.
   * - R10
     - high
     - The noise bench costs 83 ms per cycle on a SKY130 schematic and 656 ms
       on an extracted SG13G2 stand-in. 2000 cycles at four corners on both
       kits take about 131 CPU-minutes, over the 60-minute CI limit on two
       cores.
     - CI runs a short form of at most 600 cycles per corner at three levels
       near 0 and ±1.2 sigma. The long form of five levels of 400 cycles
       runs in ``make datasheet``. The CI budget is measured on two cores at
       every review.
     - One extracted SG13G2 noise corner timed with ``signoff sim``. One CI
       run pinned to two cores.
     - no. The noise bench is not built.
   * - R11
     - medium
     - Four of 40 offset samples ended at the ±40 mV search bound and printed
       the bound, so the sigma came out low.
     - The offset search spans ±150 mV in at least 12 steps, and a sample
       that ends at the bound gives no value.
     - tests/test_offset.tcl: a shift of 160 mV in series with INP, just
       past the bound, and one of 200 mV, which give no value, beside one of
       140 mV, which gives −140 mV.
     - yes
   * - S1
     - high
     - When CLK rises the reset PMOS open and leave their thermal noise on
       the latch nodes and the input-pair drains. For 30 fF per latch node
       at 85 °C this is sqrt(2kT/C) = 0.57 mV rms differential, or 0.82 mV
       at the input at an integration gain of 0.7, so a design printing the
       engine's target really has 1.08 mV against the 1.0 mV limit. The
       static check cannot show it, because it has no reset phase.
     - The noise bench is not built, so its description in our note
       "Benches of the comparator" (Not built yet) carries the rule. The
       noise bench must include the noise that the reset devices sample when
       they open, with a noise source per reset device that is active only
       while it conducts, checked against kT/C on the nodes after reset.
     - The noise bench with the reset-device sources, and the check of the
       noise left on the nodes after reset against kT/C.
     - no. The pending rows ``sky130:spec:noise`` and ``sg13g2:spec:noise``
       name this part of the bench.
   * - S2
     - high
     - The bench took the worse of the two cycles at each common mode and
       divided them. With 900 ps after idle and 880 ps steady at 0.45 VDD,
       and 400 ps and 340 ps at 0.85 VDD, it printed 2.25 and passed, while
       the steady ratio of a burst is 2.59 against the 2.5 limit.
     - Fixed. The decision bench takes the ratio cycle by cycle and prints
       the greater.
     - A unit case with the case's times, which must give the steady ratio.
     - yes

Review of the engine step, project record
=========================================

The findings E1 to E5 of "Design review of the plan", section "Review of
the engine step", with what we do about each. The failing cases give the
review's numbers.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 20 13

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Test or run that covers it
     - Exists yet
   * - E1
     - high
     - A gate-shift run per device pair for every candidate of a grid of
       some 354,000 candidates costs over 2,000 CPU-hours, so the grid would
       be ranked with no offset, and a test at one schematic cannot show a
       model that fails away from it.
     - The offset model takes each pair's Pelgrom sigma from the fitted AVT
       and its sensitivity from the phase model (input 1, boost from its
       share of the gm, latch from the integration gain). Gate-shift runs
       on a few points calibrate the sensitivities, and the model itself
       runs no ngspice.
     - The offset model against six schematic runs of 40 samples, each
       within 25 %, in tests/test_offset_model.tcl.
     - yes. The six runs and the model's figures are in
       tests/cases/offset_model.
   * - E2
     - high
     - Two-core CI has no slack. The noise row on the extracted cell costs
       about 48 CPU-minutes on SKY130 and 26 on SG13G2, and rebuilding the
       engine's sizes in CI reruns its ngspice checks.
     - Every bench starts from its operating point. A decision run on the
       extracted cell fell from about 315 s to about 45 s, and the fault
       entries from 1316 s to about 200 s on 8 cores. The budget is kept in
       CPU-minutes per stage and measured at every step.
     - ``.ci/run`` timed on all cores and pinned to two cores, with the
       CPU-minutes of each stage, in each closing note.
     - yes, for this step. ``make size`` took 4.0 CPU-minutes, with the
       tables built, for its model search, the checks of its short list, its Monte
       Carlo and its fault runs together. The noise bench is not built.
   * - E3
     - high
     - The wiring model read the extracted netlist of the drawn cell, but
       ``make size`` runs before layout, and build output is never
       committed.
     - A per-kit wiring table, fitted from several drawn and extracted
       variants by ``make wiring`` and committed with its generator. The
       engine reads only that table.
     - The table against a drawn variant that is not in the fit, in
       tests/test_wiring.tcl, and the committed cell's node capacitances
       against its extraction in our note "Predictions against ngspice".
     - yes
   * - E4
     - high
     - With ngspice's default gmin of 1e-12 S the tail node of the first
       cell sat at 0.475 V at ss_cold and VCM = 0.45 VDD, against 0.669 V
       at gmin 1e-18, where an idle of milliseconds ends.
     - Every bench that waits for idle solves its operating point at gmin
       1e-17. The tail node of the committed cell then sits at 0.665 V,
       3.5 mV from its value at 1e-18.
     - tests/test_decision_idle.tcl: the tail at idle against its value at
       gmin 1e-18 within 5 mV, the default gmin caught by the same check,
       and the sign check at 0.45 VDD at ss_cold on a tail of 2 units of 3
       fingers of 1 µm, which decides wrong after idle, beside one of 4
       fingers, which passes.
     - yes
   * - E5
     - medium
     - Mismatch is sampled only at tt, but at ss_cold the integration gain
       falls, and the latch term, about 70 % of the variance, grows.
     - ``make mc-full`` runs 500 mismatch samples at ss_cold beside 500 at
       tt on each kit, in place of the project's stretch row
       offset_sigma_ss_cold of 40 samples, which left signoff's
       configurations to keep CI within its budget (finding P2). The offset
       model is calibrated at ss_cold as well as at tt by
       ``make predictions``. The engine's own gate-shift runs are at tt
       only, because ``make size`` must stay within 5 CPU-minutes.
     - Our note "Offset Monte Carlo of 500 samples". The calibration points
       of the offset model.
     - partly. The engine does not calibrate at ss_cold.

The record of the review of the offset and budget plan, findings P1 to P5,
stands in our note "Review of the offset and budget plan, project record".
