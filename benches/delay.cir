* Bench: decision delay, clock edge to the winning output at 0.75*VDD, +1 mV and -1 mV.
*
* Two copies of the comparator see the same clock: XA gets +vd (OUTPA wins),
* XB gets -vd (OUTMB wins).  Loads 3 fF on each output.  The clock runs at
* 250 MHz (tclk): high (evaluation) for half the period, rising edge k
* starting at 0.95 ns + k*tclk and lasting tr.
*
* The decision delay of evaluation k is the time from the clock's own 50 %
* crossing (rising, read on v(clk)) to the winning output's rising crossing of
* 0.75*VDD (VDD read on the supply node).  It is measured at evaluation 2 (the
* third rising edge, after two whole cycles: the periodic steady state, not the
* first evaluation after the DC point); evaluation 1 is measured too, so that
* their difference shows the steady state, and evaluation 0 (the first after
* the DC point) is printed for comparison only.
*   d_a, d_b       delay of copy A (OUTPA rising) and copy B (OUTMB rising)
*   d1_a, d1_b     the same at evaluation 1;  d0_a, d0_b at evaluation 0
*   a_win, a_lose  OUTPA and OUTMA at the end of evaluation 2 (the falling
*   b_win, b_lose  edge starts), OUTMB and OUTPB the same: the losing output
*                  stays low, so the crossing measured is the winner's
* A crossing found after the end of the evaluation half-period belongs to a
* later cycle: Python refuses a delay of tclk/2 or more.
* bench defaults; corner.inc (written by Python) comes after and overrides them
.param vcm=0.7 vd=1m tclk=4n tr=50p cload=3f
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
* the clock period reaches .control through a probe source (no .param access)
VPER pper 0 {tclk}

.control
op
set tclk = $&v(pper)
let tstopv = 0.95n + 3*$tclk
set tstop = $&tstopv
tran 2p $tstop 0 2p
let tc = $tclk
let vddv = v(vdd)[0]
let vclk50 = 0.5*vddv
let vwin = 0.75*vddv
* evaluation 0: the first after the DC point (printed for comparison only)
let ts = 0.95n
meas tran c0 when v(clk)=$&vclk50 rise=1 td=$&ts
meas tran a0 when v(outpa)=$&vwin rise=1 td=$&ts
meas tran b0 when v(outmb)=$&vwin rise=1 td=$&ts
let d0_a = a0 - c0
let d0_b = b0 - c0
* evaluation 1
let ts = 0.95n + tc
meas tran c1 when v(clk)=$&vclk50 rise=1 td=$&ts
meas tran a1 when v(outpa)=$&vwin rise=1 td=$&ts
meas tran b1 when v(outmb)=$&vwin rise=1 td=$&ts
let d1_a = a1 - c1
let d1_b = b1 - c1
* evaluation 2: the figure
let ts = 0.95n + 2*tc
meas tran c2 when v(clk)=$&vclk50 rise=1 td=$&ts
meas tran a2 when v(outpa)=$&vwin rise=1 td=$&ts
meas tran b2 when v(outmb)=$&vwin rise=1 td=$&ts
let d_a = a2 - c2
let d_b = b2 - c2
* the outputs where evaluation 2 ends (the falling edge starts)
let te = 0.95n + 2*tc + tc/2
meas tran a_win find v(outpa) at=$&te
meas tran a_lose find v(outma) at=$&te
meas tran b_win find v(outmb) at=$&te
meas tran b_lose find v(outpb) at=$&te
print d0_a
print d0_b
print d1_a
print d1_b
print d_a
print d_b
print vddv
print tc
.endc
.end
