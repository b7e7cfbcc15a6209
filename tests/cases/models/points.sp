Static points of the comparator for the engine's models: idle tail, balanced latch, tail after reset

* SETTINGS
* Idle is solved at gmin 1e-17, as in the decision bench. The balanced cell has CLK high and its latch
* nodes held together by a nodeset; its admittance between LP and LN is read at 1 GHz.
.option gmin=1e-17
.param vdd=1.8

* SOURCES
VDD vdd 0 {vdd}
VSS vss 0 0
VLOW clk_low 0 0
VHIGH clk_high 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 4n 50p 50p {2n-50p} 4n)
VMID mid 0 {0.5*vdd}
VLOWCM low 0 {0.45*vdd}

* CELLS
XIDLEMID clk_low mid mid idle_mid_p idle_mid_n vdd vss strongarm_boosted
XIDLELOW clk_low low low idle_low_p idle_low_n vdd vss strongarm_boosted
XBAL clk_high mid mid bal_p bal_n vdd vss strongarm_boosted
XRESET clk mid mid reset_p reset_n vdd vss strongarm_boosted
CIMP idle_mid_p 0 20f
CIMN idle_mid_n 0 20f
CILP idle_low_p 0 20f
CILN idle_low_n 0 20f
CBP bal_p 0 20f
CBN bal_n 0 20f
CRP reset_p 0 20f
CRN reset_n 0 20f
IBALP 0 xbal.lp dc 0 ac 1
IBALN 0 xbal.ln dc 0 ac -1
.nodeset v(xbal.lp)=0.85 v(xbal.ln)=0.85

.control
set num_threads=1
op
echo "idle_tail_mid = $&v(xidlemid.tail)"
echo "idle_tail_low = $&v(xidlelow.tail)"
echo "balanced_latch_v = $&v(xbal.lp)"
echo "balanced_other_v = $&v(xbal.ln)"
echo "balanced_current = $&@m.xbal.xlatchpp.msky130_fd_pr__pfet_01v8_lvt[id]"
* The admittance of one side is twice the current over the difference of LP and LN
ac lin 1 1e9 1e9
let admittance = 2 / (v(xbal.lp) - v(xbal.ln))
let latch_capacitance = imag(admittance) / (2 * pi * 1e9)
let latch_conductance = -real(admittance)
echo "latch_capacitance = $&latch_capacitance"
echo "latch_conductance = $&latch_conductance"
* Three periods, and the tail node at the end of the third low phase, before the edge at 16 ns
tran 1p 16n 0 10p
meas tran reset_tail_v FIND v(xreset.tail) AT=15.95n
echo "reset_tail_v = $&reset_tail_v"
.endc
.end
