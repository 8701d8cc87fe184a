* Bench: memory from cycle to cycle.  The input alternates +vd, -vd2, +vd, ... (kusplit/sim/memory.py sets both)
* from one evaluation to the next, so a comparator that keeps anything of its
* previous decision (a drain, an output, a latch node or a tail node not reset)
* sees it opposing the present input.
*
* Two copies see the same clock: XA gets +vd in even evaluations and -vd in odd
* ones, XB the opposite sign.  The input changes in the middle of each reset
* half-period.  Loads 3 fF on each output.  Clock 250 MHz, high (evaluation)
* for half the period; rising edge k starts at 0.95 ns + k*tclk.
* The transient runs nwarm + ncheck cycles; for every checked cycle
* k = nwarm .. ncyc-1 the deck prints the extremes over both copies:
*   at the end of the reset half-period before evaluation k (rising edge k starts):
*     rst_out_max    highest output            (reset: outputs at VSS)
*     rst_drain_min  lowest preamplifier drain (reset: drains at VDD)
*     rst_vt_max     highest tail node, every path vt0 .. vt<npath-1> (reset: at VSS)
*     rst_x_max      largest |XP - XM|         (reset: latch nodes equalised)
*   at the end of evaluation half-period k (falling edge k starts):
*     win_min   lowest winning output (OUTP of the copy whose input is positive)
*     lose_max  highest losing output
* kusplit/sim/benches.py memory() holds them against fractions of VDD.
* bench defaults; corner.inc (written by Python) comes after and overrides them
.param vcm=0.7 vd=1m tclk=4n tr=50p cload=3f nwarm=2 ncheck=6 npath=2
.param vd2=1m
.include corner.inc
.include dut.inc
.param tsw={0.95n + 0.75*tclk}

VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 0.95n {tr} {tr} {tclk/2-tr} {tclk})
* sign +1 in even evaluations, -1 in odd ones (switching in the resets)
VSGN sgn 0 PULSE(1 -1 {tsw} 10p 10p {tclk-10p} {2*tclk})
* amplitude vd in even evaluations, vd2 in odd ones (the sign test: a full decision on vd, then
* vd2 against it; u() is the unit step)
BINPA inpa 0 V={vcm + v(sgn)*(vd*u(v(sgn)) + vd2*u(-v(sgn)))/2}
BINNA inna 0 V={vcm - v(sgn)*(vd*u(v(sgn)) + vd2*u(-v(sgn)))/2}
BINPB inpb 0 V={vcm - v(sgn)*(vd*u(v(sgn)) + vd2*u(-v(sgn)))/2}
BINNB innb 0 V={vcm + v(sgn)*(vd*u(v(sgn)) + vd2*u(-v(sgn)))/2}
XA vdd 0 clk inpa inna outpa outma dut
XB vdd 0 clk inpb innb outpb outmb dut
CPA outpa 0 {cload}
CMA outma 0 {cload}
CPB outpb 0 {cload}
CMB outmb 0 {cload}
* the period and the counts reach .control through probe sources
VPER pper 0 {tclk}
VNW pnw 0 {nwarm}
VNC pnc 0 {ncheck}
VNP pnp 0 {npath}

.control
op
set tclk = $&v(pper)
set nwarm = $&v(pnw)
set ncheck = $&v(pnc)
set npath = $&v(pnp)
let ncyc = $nwarm + $ncheck
let tstopv = 0.95n + (ncyc - 0.5)*$tclk + 50p
set tstop = $&tstopv
tran 2p $tstop 0 2p
let tc = $tclk
let vddv = v(vdd)[0]
let dxa = abs(v(xa.x1.xp) - v(xa.x1.xm))
let dxb = abs(v(xb.x1.xp) - v(xb.x1.xm))
* running extremes, started far outside the rails; max(a, b) = (a + b + |a - b|)/2
let win_min = 10
let lose_max = -10
let rst_out_max = -10
let rst_drain_min = 10
let rst_vt_max = -10
let rst_x_max = -10
let ncheck_done = 0
let k = $nwarm
let kend = $nwarm + $ncheck
while k < kend
  let tr0 = 0.95n + k*tc
  meas tran r1 find v(outpa) at=$&tr0
  meas tran r2 find v(outma) at=$&tr0
  meas tran r3 find v(outpb) at=$&tr0
  meas tran r4 find v(outmb) at=$&tr0
  meas tran r5 find v(xa.x1.dip) at=$&tr0
  meas tran r6 find v(xa.x1.dim) at=$&tr0
  meas tran r7 find v(xb.x1.dip) at=$&tr0
  meas tran r8 find v(xb.x1.dim) at=$&tr0
  meas tran x1 find dxa at=$&tr0
  meas tran x2 find dxb at=$&tr0
  let rst_out_max = (rst_out_max + r1 + abs(rst_out_max - r1))/2
  let rst_out_max = (rst_out_max + r2 + abs(rst_out_max - r2))/2
  let rst_out_max = (rst_out_max + r3 + abs(rst_out_max - r3))/2
  let rst_out_max = (rst_out_max + r4 + abs(rst_out_max - r4))/2
  let rst_drain_min = (rst_drain_min + r5 - abs(rst_drain_min - r5))/2
  let rst_drain_min = (rst_drain_min + r6 - abs(rst_drain_min - r6))/2
  let rst_drain_min = (rst_drain_min + r7 - abs(rst_drain_min - r7))/2
  let rst_drain_min = (rst_drain_min + r8 - abs(rst_drain_min - r8))/2
  let rst_x_max = (rst_x_max + x1 + abs(rst_x_max - x1))/2
  let rst_x_max = (rst_x_max + x2 + abs(rst_x_max - x2))/2
  let j = 0
  while j < $npath
    set jj = $&j
    meas tran ta find v(xa.x1.vt$jj) at=$&tr0
    meas tran tb find v(xb.x1.vt$jj) at=$&tr0
    let rst_vt_max = (rst_vt_max + ta + abs(rst_vt_max - ta))/2
    let rst_vt_max = (rst_vt_max + tb + abs(rst_vt_max - tb))/2
    let j = j + 1
  end
* end of evaluation k: copy A wins on OUTP in even evaluations, copy B in odd ones
  let te = 0.95n + k*tc + tc/2
  meas tran ea find v(outpa) at=$&te
  meas tran eb find v(outma) at=$&te
  meas tran ec find v(outpb) at=$&te
  meas tran ed find v(outmb) at=$&te
  let even = 1 - (k - 2*floor(k/2))
  let wa = even*ea + (1 - even)*eb
  let la = even*eb + (1 - even)*ea
  let wb = even*ed + (1 - even)*ec
  let lb = even*ec + (1 - even)*ed
  let win_min = (win_min + wa - abs(win_min - wa))/2
  let win_min = (win_min + wb - abs(win_min - wb))/2
  let lose_max = (lose_max + la + abs(lose_max - la))/2
  let lose_max = (lose_max + lb + abs(lose_max - lb))/2
  let ncheck_done = ncheck_done + 1
  let k = k + 1
end
print win_min
print lose_max
print rst_out_max
print rst_drain_min
print rst_vt_max
print rst_x_max
print ncheck_done
print vddv
.endc
.end
