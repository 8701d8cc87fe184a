* Bench: strike sweep, many single-event strikes in one transient.
*
* The strike of strike.cir at many strike times and fall times at once, one
* struck copy of the comparator per strike.  XB is the unstruck reference;
* the struck copies XS0 ... XS<n-1> come from strikes.inc, written by Python
* beside this deck.  Every copy sees the same clock and the same +vd input
* (OUTP wins), and copy j takes exactly one strike, in the second evaluation
* as in strike.cir, td_j after its start (the middle of the rising clock edge,
* 4.975 ns) and with its own tau_f_j.  One strike per copy: no strike leaves
* memory into another, and every struck copy enters the evaluation in the
* same periodic steady state as XB (printed as 'pre', see below).
*
* strikes.inc holds, per strike j (pol = +1 raises the node):
*   XS<j> vdd 0 clk inp inn outp<j> outm<j> dut    and its two loads
*   ISET<j> 0 nset<j> EXP(0 I0 ts tau_r ts tau_f)  ts = t0 + td_j
*   VSET<j> nset<j> xs<j>.x1.vt0 0                 0 V sense source
* with I0 = pol*qset/(tau_f - tau_r), tau_r = tau_f/5 (the double exponential
* of strike.cir, charge I0*(tau_f - tau_r) = qset), and .csparam nstrike.
*
* Printed once, for the reference copy:  outp_n, outm_n, cm_n
* and one line per strike j:
*   strike j <j> pre <V> q <C> outp <V> outm <V> cm <V> vt0_max <V>
* pre:  sum of |XS<j> - XB| over vt0, dip, dim, outp, outm when the rising
*       edge of the struck evaluation starts (4.95 ns), before any strike;
* q:    the sense current of VSET<j> integrated from the start of the
*       evaluation to the end of the run, back to the deposited charge;
* outp, outm: the outputs when the evaluation half period ends (the falling
*       edge starts, 6.95 ns), the strike row's figure; cm: the common mode
*       of the preamplifier drains there;
* vt0_max: the highest tail voltage in the evaluation (PSP has no junction
*       breakdown: not physical, printed for diagnosis).
* The run ends 100 ps after the evaluation (7.05 ns): a strike at td <= 600 ps
* with tau_f <= 100 ps has then given all but exp(-14.75) of its charge; a
* later or slower one would not integrate back to qset and fails the check.
* To rerun outside kusplit: ngspice -b strike_sweep.cir in the run folder (kit
* .spiceinit beside it, PDK_ROOT and PDK exported).
* Clock: 250 MHz, rising edges start at 0.95 ns + k*4 ns.  Loads: 3 fF.
* bench defaults; corner.inc (written by Python) comes after and overrides them
.param vcm=0.7 vd=1m tclk=4n tr=50p cload=3f
.param qset=71f pol=1
.include corner.inc
.include dut.inc
.param t0={0.95n+tclk+tr/2}

VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 0.95n {tr} {tr} {tclk/2-tr} {tclk})
VINP inp 0 {vcm+vd/2}
VINN inn 0 {vcm-vd/2}
XB vdd 0 clk inp inn outpb outmb dut
CPB outpb 0 {cload}
CMB outmb 0 {cload}

* the struck copies, their strikes and sense sources; .csparam nstrike
.include strikes.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
let tpre = 4.95n
let tset = 4.975n
let tend = 6.95n
let tstopv = tend + 100p
set tstop = $&tstopv
tran 1p $tstop 0 1p
let cm_b = (v(xb.x1.dip) + v(xb.x1.dim))/2
meas tran outp_n find v(outpb) at=$&tend
meas tran outm_n find v(outmb) at=$&tend
meas tran cm_n find cm_b at=$&tend
meas tran vdd_v find v(vdd) at=$&tend
let j = 0
while j < nstrike
  set jn = "$&j"
  let dpre = abs(v(xs{$jn}.x1.vt0) - v(xb.x1.vt0)) + abs(v(xs{$jn}.x1.dip) - v(xb.x1.dip)) + abs(v(xs{$jn}.x1.dim) - v(xb.x1.dim)) + abs(v(outp$jn) - v(outpb)) + abs(v(outm$jn) - v(outmb))
  let cm_j = (v(xs{$jn}.x1.dip) + v(xs{$jn}.x1.dim))/2
  meas tran pre find dpre at=$&tpre
  meas tran q integ i(vset$jn) from=$&tset to=$&tstopv
  meas tran outp find v(outp$jn) at=$&tend
  meas tran outm find v(outm$jn) at=$&tend
  meas tran cm find cm_j at=$&tend
  meas tran vt0_max max v(xs{$jn}.x1.vt0) from=$&tset to=$&tend
  echo "strike j $jn pre $&pre q $&q outp $&outp outm $&outm cm $&cm vt0_max $&vt0_max"
  let j = j + 1
end
print nstrike
.endc
.end
