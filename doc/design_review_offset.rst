Review of the offset and budget plan, project record
====================================================

The findings P1 to P5 of "Design review of the plan", section "Review of
the offset and budget plan", with what we do about each (P1, P3 and P4 in
issue 23). The failing cases
give the review's numbers.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 20 13

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Test or run that covers it
     - Exists yet
   * - P1
     - high
     - A mirror XOR of zero over the whole cell can never pass on a cell
       that passes LVS, since a cross-coupled net that touches the axis is
       its own mirror image. A pair check that mapped DP and DN onto
       themselves would compare C(LP,DP) with C(LN,DP) and fail a correct
       cell.
     - Every signal net swaps with its twin under the mirror. The latch
       gates and the twisted pairs of the channels cross inside committed
       windows on the axis (``design/sky130/strongarm_boosted.windows``),
       where each twin carries the same length on each layer and the same
       count of cuts, and the XOR is zero outside them. The pair imbalance
       of ``make budgets`` compares C(LP,DP) with C(LN,DN).
     - ``make layout-check`` prints each window's XOR area and the twins'
       lengths per layer. tests/test_layout_check.tcl: a copy with one
       twin longer than the other inside a window fails on the window
       rule alone. tests/test_imbalance.tcl: a partner mirrored the wrong
       way fails.
     - yes
   * - P2
     - high
     - The budget table did not add up. Noise at 600 cycles and four
       corners is about 74 CPU-minutes on both extracted cells against 15
       planned, a 0.5 mV offset search needs ten halvings and so falls only
       to 3/8 of 43 CPU-minutes, and the CI goal of 70 CPU-minutes could
       not be reached by the cuts named.
     - The offset search ends at 0.29 mV after ten halvings, simulates
       1.55 ns in place of 2.95 ns, and every bench factors with KLU, so a
       sample of the extracted SKY130 cell takes 3.8 CPU-s against 18.6.
       The stretch rows of offset at ss_cold moved to ``make mc-full``.
       The CI goal is 80 CPU-minutes and 45 minutes on two cores, and
       every bench and stage is priced in our note "Benches of the
       comparator" (Cost) on a machine with nothing else running.
     - tests/test_offset_search.tcl: the new search against the old deck
       on five samples. The cost table of our note "Benches of the
       comparator". ``.ci/run`` timed on all cores and pinned to two in
       the closing note of each change.
     - yes. The noise bench is not built, and it prices itself per cycle
       in the same note before it enters CI.
   * - P3
     - medium
     - The systematic offset gate failed only above 1.0 mV, but the offset
       is signed, so a redraw that moved the imbalance to the other side
       would pass, and signoff's offset_sigma, taken about the mean, never
       sees it.
     - ``make systematic`` holds the magnitude of the drawn cell's own
       offset. It runs the offset bench without mismatch, searched to
       18 uV, on the cell that ``make budgets`` extracts. A corner that
       ``signoff/budgets_open`` lists may exceed the limit and fails once
       it meets it.
     - tests/test_systematic.tcl: +1.1 and -1.1 mV fail, +0.9 and -0.9 mV
       pass, an open corner passes over the limit and fails under it, and
       a planted 2 mV gate shift on the schematic moves the figure by
       -2 mV.
     - yes
   * - P4
     - medium
     - The layout check's test copies were one-sided edits, so each failed
       the mirror rule first, and the dummy and centroid rules could be
       empty while every test still passed. One INP unit moved by two grid
       steps moves the INP centroid by under 2 nm.
     - Each test copy breaks one rule and keeps the others true, and the
       test asserts which rule fails and that no other does. The centroid
       copies move a mirrored pair of INP and INN units to just under and
       just over one grid step, and so do the boost copies.
     - tests/test_layout_check.tcl, 43 cases, among them the ring, dummy,
       centroid, mirror and window copies.
     - yes
   * - P5
     - medium
     - The locked list let the project add only 'tool:' rows, so a fault
       caught with a small margin that a redraw erodes would fail CI with
       no honest way to list it, and one such miss was listed as 'tool:'.
       The 500-sample Monte Carlo would be run on a cell that the next
       issues change, and its rows would leave the list for good.
     - The locked list holds ``sky130:faults:*`` for misses with their
       figures, and the entry boost_gate_open_decision_time is listed as
       'misses:'. Our note "Offset Monte Carlo of 500 samples" records the
       digests of the sizes file, the offset bench and the layout
       generator's sources (the netlist writer's on SG13G2), and
       ``make test`` fails when a file differs while
       ``unbuilt:mc_full:KIT`` is off the pending list.
     - tests/test_mc_full.tcl: a sizes file and a generator source changed
       by one character fail with the row off the list and pass with it
       listed. ``signoff run`` reads the pending list on every run.
     - yes
   * - Issue 30
     - high
     - The bench took +1 mV only. Crossing coupling and signoff's placement fail −1 mV.
     - Both signs and three edges; a VSS line screens the latch crossing; make twins stands in.
     - tests/test_decision.tcl, tests/test_twins.tcl.
     - partly. ss_cold, 'tool:'.
   * - Issue 35
     - medium
     - The energy bench took +1 mV only.
     - Both signs, the greater printed.
     - tests/test_energy.tcl.
     - no. 304.2 fJ at ff_hot, listed.
   * - Issue 38
     - high
     - The stand-in dropped the wiring's resistance, which adds 5 fJ and moves the offset by over 1 mV.
     - make twins keeps every resistor; resized cells met energy only by losing a held row.
     - tests/test_twins.tcl.
     - no. cm_ratio and energy listed.
