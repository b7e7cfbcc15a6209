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
.param polarity=1
.param period=4n
.param edge=50p

* SOURCES
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PULSE(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
VINP inp 0 {0.5*vdd+polarity*vin/2}
VINN inn 0 {0.5*vdd-polarity*vin/2}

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

* SIGNS
* 1 mV has no sign in the specification. A systematic offset favours one sign, and the other regenerates from
* less net input and draws more, so both run and the greater energy is printed.
* Each run destroys the plot before it and leaves its own, because sizer/energy_split.tcl runs the first sign
* alone and appends measures that must read that run's plot.
let energies = vector(2)
let clock_energies = vector(2)
let index = 0
foreach polarity 1 -1
  destroy all
  alterparam polarity = $polarity
  reset
  tran 1p 21n 0 10p

* CHARGES
* A CMOS driver supplies CLK from its own VDD for the whole high phase, so the clock charge is taken
* over the high phase, which holds the rising edge and the Miller charge after it.
  let supply = v(vdd)[0]
  meas tran charge_vdd INTEG i(VDD) FROM=15.9n TO=19.9n
  meas tran charge_clock INTEG i(VCLK) FROM=15.9n TO=18n
  let energies[index] = -1e15 * charge_vdd * supply
  let clock_energies[index] = -1e15 * charge_clock * supply
  let energy = energies[index]
  let clock_energy = clock_energies[index]
  echo "energy: polarity $polarity takes $&energy fJ from VDD and $&clock_energy fJ from the clock"
  let index = index + 1
end

* FIGURES
* Greater of the signs that ran, which are one where sizer/energy_split.tcl cuts the loop
let energy_fj = vecmax(energies[0,index-1])
let energy_clock_fj = vecmax(clock_energies[0,index-1])
echo "energy_fj = $&energy_fj"
echo "energy_clock_fj = $&energy_clock_fj"
.endc
.end
