Leakage of the StrongARM comparator with the clock stopped low and stopped high

* SETTINGS
* The clock-low figure is the operating point, the end of an endless hold. With CLK high a DC
* operating point can land on the metastable state, so the cell decides 1 mV and holds CLK high for 200 ns.
* The currents are averaged over the last 20 ns, because a single time point carries the solver's noise.
* One cell takes both holds, first at VDD/2 on both inputs and then at 1 mV. With a second cell in the circuit
* ngspice found no operating point at ss_cold for the cell with the VSS line under its latch block.
* Keep gmin at 1e-17 or less, so that the operating point is where a long idle ends and not the solver's leak.
* KLU in place of ngspice's default solver cuts the CPU time of a run on the extracted SKY130 cell by 2 to 3 times,
* with figures within 1 % of the default solver's (doc/benches.md).
.option gmin=1e-17 itl1=1000 klu
.param vdd=1.8
.param vin=0
.param edge=50p
.param clock_low=0

* SOURCES
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PWL(0 {clock_low} 10n {clock_low} {10n+edge} {vdd})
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

* CLOCK LOW
op
let leakage_na = 1e9 * (abs(i(VDD)) + abs(i(VCLK)) + abs(i(VINP)) + abs(i(VINN)))
echo "leakage_na = $&leakage_na"

* CLOCK HIGH
alterparam vin = 1m
reset
tran 10p 210n 0 1n
meas tran current_vdd AVG i(VDD) FROM=190n TO=210n
meas tran current_clock AVG i(VCLK) FROM=190n TO=210n
meas tran current_inp AVG i(VINP) FROM=190n TO=210n
meas tran current_inn AVG i(VINN) FROM=190n TO=210n
let leakage_high_na = 1e9 * (abs(current_vdd) + abs(current_clock) + abs(current_inp) + abs(current_inn))
echo "leakage_high_na = $&leakage_high_na"
.endc
.end
