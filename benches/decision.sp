Decision time of the StrongARM comparator at three common modes and both signs, after idle and after a decision of each sign

* SETTINGS
* Idle is the DC operating point with CLK low, an endless hold. The first edge comes at 1 ns. The input keeps
* the case's sign for two edges, takes the opposite sign for the next two and the case's sign again for the
* last two. The fifth edge thus comes after the opposite decision and the sixth after the same decision.
* Keep gmin at 1e-17 or less: the default 1e-12 S holds the tail node up to 0.2 V below where a long idle
* leaves it, and a high tail is what makes the first edge slow or wrong.
* One cell is run once for each case, because ngspice found no operating point at gmin 1e-17 for five
* cells in one circuit at ss_cold, though it found one for each cell alone.
* KLU in place of ngspice's default solver cuts the CPU time of a run on the extracted SKY130 cell by 2 to 3 times,
* with figures within 1 % of the default solver's (doc/benches.md).
.option gmin=1e-17 itl1=1000 klu
.param vdd=1.8
.param vin=1m
.param vcm=0.5
.param period=4n
.param edge=50p
.param first_edge=1n

* SOURCES
* The input swaps its sign at 2 periods and swaps back at 4 periods, each time in the low phase of CLK,
* 1 ns before the next edge.
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PULSE(0 {vdd} {first_edge} {edge} {edge} {period/2-edge} {period})
VINP inp 0 PULSE({vcm*vdd+vin/2} {vcm*vdd-vin/2} {2*period} {edge} {edge} {2*period-edge} {4*period})
VINN inn 0 PULSE({vcm*vdd-vin/2} {vcm*vdd+vin/2} {2*period} {edge} {edge} {2*period-edge} {4*period})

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

* CASES
* 1 mV of each sign at VCM = 0.5, 0.45 and 0.85 VDD, and +100 mV and -100 mV at 0.45 VDD. A case's sign
* is that of its input on the measured edges, and its right output is the one that must rise there, OUTP for
* a positive case and OUTN for a negative one.
* A systematic offset favours one sign of 1 mV, so the other sign can be slow or wrong after idle.
* Vectors are filled one element at a time, because compose read 0.1 as 0.
let common_modes = vector(8)
let common_modes[0] = 0.5
let common_modes[1] = 0.5
let common_modes[2] = 0.45
let common_modes[3] = 0.45
let common_modes[4] = 0.85
let common_modes[5] = 0.85
let common_modes[6] = 0.45
let common_modes[7] = 0.45
let inputs = vector(8)
let inputs[0] = 1e-3
let inputs[1] = -1e-3
let inputs[2] = 1e-3
let inputs[3] = -1e-3
let inputs[4] = 1e-3
let inputs[5] = -1e-3
let inputs[6] = 0.1
let inputs[7] = -0.1
let times = vector(24)
let index = 0
foreach case mid mid_negative low low_negative high high_negative plus minus
  let volts = common_modes[index]
  set common_mode = "$&volts"
  let volts = inputs[index]
  set input = "$&volts"
  alterparam vcm = $common_mode
  alterparam vin = $input
  reset
  tran 1p 24.5n 0 10p

* CYCLES
* Cycle 0 is the first edge after idle, cycle 1 the fifth edge, after the opposite decision, and cycle 2
* the sixth edge, after the same decision. A decision counts when the right output crosses VDD/2 within the
* high phase and the other stays below.
  let half = 0.5 * v(vdd)[0]
  let high_phase = 2n - 50p
  let starts = vector(3)
  let starts[0] = 1n - 100p
  let starts[1] = 1n + 4 * 4n - 100p
  let starts[2] = 1n + 5 * 4n - 100p
  if $input gt 0
    let right = v(outp)
    let other = v(outn)
  else
    let right = v(outn)
    let other = v(outp)
  end
  let cycle = 0
  while cycle lt 3
    let start = starts[cycle]
    let stop = start + 100p + high_phase
    let delay = -1
    let other_peak = 0
    meas tran delay TRIG v(clk) VAL=$&half RISE=1 TD=$&start TARG right VAL=$&half RISE=1 TD=$&start
    meas tran other_peak MAX other FROM=$&start TO=$&stop
    if delay lt 0 or delay gt high_phase or other_peak gt half
      echo "decision: cell $case gave no valid decision in cycle $&cycle"
      let delay = -1
    end
    if cycle eq 0
      set first = "$&delay"
    end
    if cycle eq 1
      set opposite = "$&delay"
    end
    if cycle eq 2
      set same = "$&delay"
    end
    let cycle = cycle + 1
  end
  destroy all
  let times[3 * index] = $first
  let times[3 * index + 1] = $opposite
  let times[3 * index + 2] = $same
  echo "times: cell $case $first $opposite $same"
  let index = index + 1
end

* FIGURES
* Times of each common mode, +1 mV after idle, after the opposite decision and after the same decision, then
* -1 mV in the same order. The ratio pairs low and high by position, so both keep this order. A time of -1
* marks a cycle without a valid decision.
let times_mid = times[0,5]
let times_low = times[6,11]
let times_high = times[12,17]
let times_sign = times[18,23]
let valid_mid = vecmin(times_mid) gt 0
let valid_low = vecmin(times_low) gt 0
let valid_high = vecmin(times_high) gt 0
let valid_sign = vecmin(times_sign) gt 0
if valid_mid
  let tdec_ps = 1e12 * vecmax(times_mid)
  echo "tdec_ps = $&tdec_ps"
end
if valid_high
  let tdec_high_ps = 1e12 * vecmax(times_high)
  echo "tdec_high_ps = $&tdec_high_ps"
end
if valid_low and valid_sign
  let tdec_low_ps = 1e12 * vecmax(times_low)
  echo "tdec_low_ps = $&tdec_low_ps"
end
* The ratio is taken for each sign and cycle and the greatest printed, so that neither a slow first decision
* at high common mode nor the faster sign can hide a ratio above the limit.
if valid_low and valid_sign and valid_high
  let ratios = times_low / times_high
  let cm_ratio = vecmax(ratios)
  echo "cm_ratio = $&cm_ratio"
end
.endc
.end
