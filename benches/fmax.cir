* Bench: does the comparator decide 1 mV at clock period tclk?  (One period per
* run; Python bisects the period, kusplit/sim/benches.py fmax().)
*
* Two copies of the comparator see the same clock: XA gets +vd (OUTPA wins),
* XB gets -vd (OUTMB wins).  Loads 3 fF on each output.  The clock is high
* (evaluation) for half the period, low (reset) for the other half; rising
* edge k starts at 0.95 ns + k*tclk, edges tr = 50 ps at every period.
* The transient runs ncyc = nwarm + ncheck cycles (to the end of the last
* evaluation).
*
* "Decides at tclk" means, for every checked cycle k = nwarm .. ncyc-1 (the
* periodic steady state: nwarm = 2 cycles after the DC point first):
*   at the end of the reset half-period before evaluation k (when rising
*   edge k starts, 0.95 ns + k*tclk), all four outputs <= 0.1*VDD and all
*   four preamplifier drains (xa/xb.x1.dip, .dim) >= 0.9*VDD: the reset
*   has finished; and
*   at the end of evaluation half-period k (when the falling edge starts,
*   0.95 ns + k*tclk + tclk/2), both winning outputs (OUTPA, OUTMB)
*   >= 0.75*VDD and both losing outputs (OUTMA, OUTPB) <= 0.25*VDD.
* The deck prints the extremes over the checked cycles, VDD read on the supply:
*   win_min   lowest winning output at the ends of the evaluations
*   lose_max  highest losing output there
*   rst_out_max    highest output at the ends of the resets
*   rst_drain_min  lowest drain at the ends of the resets
* and Python holds them against 0.75, 0.25, 0.1 and 0.9 times VDD.
* bench defaults; corner.inc (written by Python) comes after and overrides them
.param vcm=0.7 vd=1m tclk=4n tr=50p cload=3f nwarm=2 ncheck=3
.include corner.inc
.include dut.inc

VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 0.95n {tr} {tr} {tclk/2-tr} {tclk})
VINPA inpa 0 {vcm+vd/2}
VINNA inna 0 {vcm-vd/2}
VINPB inpb 0 {vcm-vd/2}
VINNB innb 0 {vcm+vd/2}
XA vdd 0 clk inpa inna outpa outma dut
XB vdd 0 clk inpb innb outpb outmb dut
CPA outpa 0 {cload}
CMA outma 0 {cload}
CPB outpb 0 {cload}
CMB outmb 0 {cload}
* the period and the cycle counts reach .control through probe sources
VPER pper 0 {tclk}
VNW pnw 0 {nwarm}
VNC pnc 0 {ncheck}

.control
op
set tclk = $&v(pper)
set nwarm = $&v(pnw)
set ncheck = $&v(pnc)
let ncyc = $nwarm + $ncheck
* to the end of the last checked evaluation, and one edge more
let tstopv = 0.95n + (ncyc - 0.5)*$tclk + 50p
set tstop = $&tstopv
tran 2p $tstop 0 2p
let tc = $tclk
let vddv = v(vdd)[0]
* running extremes over the checked cycles, started far outside the rails; the
* larger of two values a, b is (a + b + abs(a - b))/2, the smaller (a + b - abs(a - b))/2
let win_min = 10
let lose_max = -10
let rst_out_max = -10
let rst_drain_min = 10
let k = $nwarm
let kend = $nwarm + $ncheck
while k < kend
* end of the reset half-period before evaluation k
  let tr0 = 0.95n + k*tc
  meas tran r1 find v(outpa) at=$&tr0
  meas tran r2 find v(outma) at=$&tr0
  meas tran r3 find v(outpb) at=$&tr0
  meas tran r4 find v(outmb) at=$&tr0
  meas tran r5 find v(xa.x1.dip) at=$&tr0
  meas tran r6 find v(xa.x1.dim) at=$&tr0
  meas tran r7 find v(xb.x1.dip) at=$&tr0
  meas tran r8 find v(xb.x1.dim) at=$&tr0
  let rst_out_max = (rst_out_max + r1 + abs(rst_out_max - r1))/2
  let rst_out_max = (rst_out_max + r2 + abs(rst_out_max - r2))/2
  let rst_out_max = (rst_out_max + r3 + abs(rst_out_max - r3))/2
  let rst_out_max = (rst_out_max + r4 + abs(rst_out_max - r4))/2
  let rst_drain_min = (rst_drain_min + r5 - abs(rst_drain_min - r5))/2
  let rst_drain_min = (rst_drain_min + r6 - abs(rst_drain_min - r6))/2
  let rst_drain_min = (rst_drain_min + r7 - abs(rst_drain_min - r7))/2
  let rst_drain_min = (rst_drain_min + r8 - abs(rst_drain_min - r8))/2
* end of evaluation half-period k
  let te = 0.95n + k*tc + tc/2
  meas tran e1 find v(outpa) at=$&te
  meas tran e2 find v(outmb) at=$&te
  meas tran e3 find v(outma) at=$&te
  meas tran e4 find v(outpb) at=$&te
  let win_min = (win_min + e1 - abs(win_min - e1))/2
  let win_min = (win_min + e2 - abs(win_min - e2))/2
  let lose_max = (lose_max + e3 + abs(lose_max - e3))/2
  let lose_max = (lose_max + e4 + abs(lose_max - e4))/2
  let k = k + 1
end
print win_min
print lose_max
print rst_out_max
print rst_drain_min
print vddv
print tc
.endc
.end
