Energy per comparison of the StrongARM comparator, drawn from VDD and by the clock driver

* SETTINGS
* Three periods settle the cell, and the fourth is measured. Its window starts 0.1 ns before the edge at 16 ns,
* because INTEG starts at the first time point after FROM and would lose the start of the edge.
* The start is the operating point with CLK low, solved at gmin 1e-17 as in the decision bench.
* KLU in place of ngspice's default solver cuts the CPU time of a run on the extracted SKY130 cell by 2 to 3 times,
* with figures within 1 % of the default solver's (doc/benches.md).
.option gmin=1e-17 itl1=1000 klu
.param vdd=1.8
.param vin=1m
.param period=4n
.param edge=50p

* SOURCES
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PULSE(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
VINP inp 0 {0.5*vdd+vin/2}
VINN inn 0 {0.5*vdd-vin/2}

* CELL
XDUT clk inp inn outp outn vdd vss strongarm_boosted
CLOADP outp 0 20f
CLOADN outn 0 20f

.control
set num_threads=1
* The tiny gmin needs 100 steps of spice3 gmin stepping on the extracted cell at ss_cold. ngspice's transient
* fallback, a 10 us ramp, stays on for a gate that floats, as under the fault boost_gate_open, which has no DC
* solution. Its ramp leaves a tail far below where idle does, so signoff notes each run that needed it, and
* tests/test_decision_idle.tcl fails when the committed cell needs it.
optran 1 100 1 100n 10u 0
tran 1p 21n 0 10p

* FIGURES
* A CMOS driver supplies CLK from its own VDD for the whole high phase, so the clock charge is taken
* over the high phase, which holds the rising edge and the Miller charge after it.
let supply = v(vdd)[0]
meas tran charge_vdd INTEG i(VDD) FROM=15.9n TO=19.9n
meas tran charge_clock INTEG i(VCLK) FROM=15.9n TO=18n
let energy_fj = -1e15 * charge_vdd * supply
let energy_clock_fj = -1e15 * charge_clock * supply
echo "energy_fj = $&energy_fj"
echo "energy_clock_fj = $&energy_clock_fj"
.endc
.end
