Decision time of the StrongARM comparator at three common modes, after idle and in a steady cycle

* SETTINGS
* The first edge comes after CLK has been low for 100 ns, and the steady cycle is the sixth edge.
.param vdd=1.8
.param vin=1m
.param vsign=100m
.param period=4n
.param edge=50p
.param idle=100n

* SOURCES
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PULSE(0 {vdd} {idle} {edge} {edge} {period/2-edge} {period})
VINP_MID inp_mid 0 {0.5*vdd+vin/2}
VINN_MID inn_mid 0 {0.5*vdd-vin/2}
VINP_LOW inp_low 0 {0.45*vdd+vin/2}
VINN_LOW inn_low 0 {0.45*vdd-vin/2}
VINP_HIGH inp_high 0 {0.85*vdd+vin/2}
VINN_HIGH inn_high 0 {0.85*vdd-vin/2}
VINP_PLUS inp_plus 0 {0.45*vdd+vsign/2}
VINN_PLUS inn_plus 0 {0.45*vdd-vsign/2}
VINP_MINUS inp_minus 0 {0.45*vdd-vsign/2}
VINN_MINUS inn_minus 0 {0.45*vdd+vsign/2}

* CELLS
* Each cell's outputs are named by the output that must rise, so the negative input has them crossed.
XMID clk inp_mid inn_mid right_mid other_mid vdd vss strongarm_boosted
XLOW clk inp_low inn_low right_low other_low vdd vss strongarm_boosted
XHIGH clk inp_high inn_high right_high other_high vdd vss strongarm_boosted
XPLUS clk inp_plus inn_plus right_plus other_plus vdd vss strongarm_boosted
XMINUS clk inp_minus inn_minus other_minus right_minus vdd vss strongarm_boosted

* LOADS
CMIDR right_mid 0 20f
CMIDO other_mid 0 20f
CLOWR right_low 0 20f
CLOWO other_low 0 20f
CHIGHR right_high 0 20f
CHIGHO other_high 0 20f
CPLUSR right_plus 0 20f
CPLUSO other_plus 0 20f
CMINUSR right_minus 0 20f
CMINUSO other_minus 0 20f

.control
set num_threads=1
tran 1p 124n 0 10p

* CYCLES
* A decision counts when the right output crosses VDD/2 within the high phase and the other stays below.
let half = 0.5 * v(vdd)[0]
let high_phase = 2n - 50p
let starts = vector(2)
let starts[0] = 100n - 100p
let starts[1] = 100n + 5 * 4n - 100p

foreach cell mid low high plus minus
  let times = vector(2)
  let cycle = 0
  while cycle lt 2
    let start = starts[cycle]
    let stop = start + 100p + high_phase
    let delay = -1
    let other_peak = 0
    meas tran delay TRIG v(clk) VAL=$&half RISE=1 TD=$&start TARG v(right_$cell) VAL=$&half RISE=1 TD=$&start
    meas tran other_peak MAX v(other_$cell) FROM=$&start TO=$&stop
    if delay lt 0 or delay gt high_phase or other_peak gt half
      echo "decision: cell $cell gave no valid decision in cycle $&cycle"
      let delay = -1
    end
    let times[cycle] = delay
    let cycle = cycle + 1
  end
  let times_$cell = times
end

* FIGURES
* The ratio is taken cycle by cycle and the greater printed, so that a slow first decision at high common
* mode cannot hide a steady-cycle ratio above the limit.
let valid_mid = times_mid[0] gt 0 and times_mid[1] gt 0
let valid_low = times_low[0] gt 0 and times_low[1] gt 0
let valid_high = times_high[0] gt 0 and times_high[1] gt 0
let valid_sign = times_plus[0] gt 0 and times_plus[1] gt 0 and times_minus[0] gt 0 and times_minus[1] gt 0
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
if valid_low and valid_sign and valid_high
  let ratios = times_low / times_high
  let cm_ratio = vecmax(ratios)
  echo "cm_ratio = $&cm_ratio"
end
.endc
.end
