Input offset of the StrongARM comparator, by a search on the first edge after idle

* SETTINGS
* Idle is the DC operating point with CLK low, solved at gmin 1e-17 as in the decision bench. Each trial solves
* it again at its own inputs, so every trial is a first edge after idle. That point costs about a twentieth of a
* trial, so nothing is carried from one trial to the next.
* KLU in place of ngspice's default solver cuts the CPU time of a run on the extracted SKY130 cell by 2 to 3 times,
* with figures within 1 % of the default solver's (doc/benches.md).
.option gmin=1e-17 itl1=1000 klu
.param vdd=1.8
.param vin=0
.param edge=50p
.param first_edge=0.1n

* SOURCES
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PULSE(0 {vdd} {first_edge} {edge} {edge} 2n 4n)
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

* SEARCH
* A trial decides high when OUTP is above OUTN 1.4 ns after the edge at 0.1 ns, about three times the slowest decision
* of the committed cells at 1 mV. The bounds are tried first, and a cell that does not flip between them prints no
* value. Ten halvings of 300 mV leave 0.29 mV, finer than the 0.5 mV that a twelfth of the limit asks.
* Each trial parses the circuit again by alterparam and reset. With alter on the input sources in its place and
* KLU, the later trials needed gmin stepping for their operating points and their transients stopped on a time
* step too small.
* State lives in shell variables, because each tran starts a plot of its own that destroy removes.
set low = -150
set high = 150
set flipped = 1
foreach bound -150 150
  let volts = $bound * 1e-3
  set value = "$&volts"
  alterparam vin = $value
  reset
  tran 1p 1.55n 0 10p
  meas tran outp_end FIND v(outp) AT=1.5n
  meas tran outn_end FIND v(outn) AT=1.5n
  let wrong = (outp_end gt outn_end) eq ($bound lt 0)
  if wrong
    echo "offset: the cell gives the wrong decision at $bound mV"
    set flipped = 0
  end
  destroy all
end
let step = 0
while step lt 10 and $flipped
  let middle = ($low + $high) / 2
  let volts = middle * 1e-3
  set trial = "$&middle"
  set value = "$&volts"
  alterparam vin = $value
  reset
  tran 1p 1.55n 0 10p
  meas tran outp_end FIND v(outp) AT=1.5n
  meas tran outn_end FIND v(outn) AT=1.5n
  if outp_end gt outn_end
    set high = "$trial"
  else
    set low = "$trial"
  end
  destroy all
  let step = step + 1
end

* FIGURES
* The offset is the voltage in series with INP that the cell acts as if it had, so the flip lies at its negative.
if $flipped
  let offset_mv = -($low + $high) / 2
  echo "offset_mv = $&offset_mv"
end
.endc
.end
