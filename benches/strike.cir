* Bench: single-event strike on one tail node at the start of evaluation (or td later).
*
* Two copies of the comparator see the same clock and the same +vd input:
* XA is struck, XB is the unstruck reference.  The strike is ngspice's EXP
* current source used as a double exponential: with TD1 = TD2 = t0,
*   EXP(0 I0 t0 tau_r t0 tau_f)  ->  i(t) = I0 (exp(-t/tau_f) - exp(-t/tau_r)),
* whose charge is I0 (tau_f - tau_r).  I0 = qset/(tau_f - tau_r), tau_r = tau_f/5.
* pol = +1 injects charge INTO the tail node (raises it, positive strike),
* pol = -1 pulls charge OUT of it (negative strike).
* The current flows through the 0 V sense source VSET, whose current is
* integrated back to the deposited charge (meas qset_int).
*
* Clock: 250 MHz, high (evaluation) for half the 4 ns period; rising edges
* start at 0.95 ns + k*4 ns.  The strike hits the second evaluation (k = 1) at
* the middle of the clock edge, t0 = 4.975 ns, or td after it (td = 0: the
* brief's case; the strike row also sweeps td, benches/strike_sweep.cir, and
* this deck checks that one's figure).  The evaluation half period
* ends when the falling edge starts, 6.95 ns: the outputs and the preamplifier
* drains are read there.  Energy is read over the struck cycle (4.975 ns to
* 8.975 ns: evaluation plus the reset that recharges what it used) and, for
* the reference, the same window of the unstruck copy.
* Loads: 3 fF on each output.
* Note: PSP has no junction breakdown, so a struck tail can float high; the
* node voltage is not physical, the outputs are the pass/fail figure.
* bench defaults; corner.inc (written by Python) comes after and overrides them
.param vcm=0.7 vd=1m tclk=4n tr=50p cload=3f
.param qset=71f tauf=100p pol=1 td=0
.include corner.inc
.include dut.inc
.param taur={tauf/5} i0={pol*qset/(tauf-tauf/5)} t0={0.95n+tclk+tr/2+td}

VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 0.95n {tr} {tr} {tclk/2-tr} {tclk})
VINP inp 0 {vcm+vd/2}
VINN inn 0 {vcm-vd/2}
XA vdda 0 clk inp inn outpa outma dut
XB vddb 0 clk inp inn outpb outmb dut
CPA outpa 0 {cload}
CMA outma 0 {cload}
CPB outpb 0 {cload}
CMB outmb 0 {cload}

* strike: current from ground into the tail node vt0 of XA (through VSET)
ISET 0 nset EXP(0 {i0} {t0} {taur} {t0} {tauf})
VSET nset xa.x1.vt0 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1p 9.1n 0 1p
let tset = 4.975n
let tend = 6.95n
let tcyc = 8.975n
meas tran qset_int integ i(vset) from=$&tset to=$&tcyc
meas tran outp_s find v(outpa) at=$&tend
meas tran outm_s find v(outma) at=$&tend
meas tran outp_n find v(outpb) at=$&tend
meas tran outm_n find v(outmb) at=$&tend
let cm_s = (v(xa.x1.dip) + v(xa.x1.dim))/2
let cm_n = (v(xb.x1.dip) + v(xb.x1.dim))/2
meas tran cm_s_end find cm_s at=$&tend
meas tran cm_n_end find cm_n at=$&tend
meas tran cm_s_min min cm_s from=$&tset to=$&tend
meas tran cm_n_min min cm_n from=$&tset to=$&tend
meas tran vt0_max max v(xa.x1.vt0) from=$&tset to=$&tend
meas tran qdd_s integ i(vdda) from=$&tset to=$&tcyc
meas tran qdd_n integ i(vddb) from=$&tset to=$&tcyc
meas tran vdd_v find v(vdda) at=$&tend
wrdata strike_wave.txt v(inp) v(inn) i(vset) v(outpa) v(outma) v(xa.x1.dip) v(xa.x1.dim) v(outpb) v(outmb) v(xb.x1.dip) v(xb.x1.dim)
.endc
.end
