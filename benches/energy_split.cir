* Bench: energy per comparison split by the device group that draws it from VDD.
*
* The same stimulus and window as energy.cir (one comparator, 3 fF loads,
* 250 MHz, 1 mV; charge over four whole cycles from the second rising edge).
* The netlist under test has been rewritten by kusplit/sim/energysplit.py:
* every device terminal on VDD reaches it through a 0 V source of its group,
* VSPLIT_<group> inside the comparator (xa.x1), from VDD to VDD_<group>:
*   rst drain resets, latch latch input PMOS, ckinv a clock inverter (if any),
*   tailcap tail capacitor gates, well PMOS bulks.
* q_<group> is the charge through that source, q_vdd the whole supply's.
* bench defaults; corner.inc (written by Python) comes after and overrides them
.param vcm=0.7 vd=1m tclk=4n tr=50p cload=3f ncyc=4
.include corner.inc
.include dut.inc

VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 0.95n {tr} {tr} {tclk/2-tr} {tclk})
VINP inp 0 {vcm+vd/2}
VINN inn 0 {vcm-vd/2}
XA vdd 0 clk inp inn outp outm dut
CP outp 0 {cload}
CM outm 0 {cload}

.control
let t1 = 4.95n
let t2 = 4.95n + 4*4n
tran 2p 21n 0 2p
let idd = -i(vdd)
meas tran q_vdd integ idd from=$&t1 to=$&t2
meas tran q_rst integ i(v.xa.x1.vsplit_rst) from=$&t1 to=$&t2
meas tran q_latch integ i(v.xa.x1.vsplit_latch) from=$&t1 to=$&t2
meas tran q_ckinv integ i(v.xa.x1.vsplit_ckinv) from=$&t1 to=$&t2
meas tran q_tailcap integ i(v.xa.x1.vsplit_tailcap) from=$&t1 to=$&t2
meas tran q_well integ i(v.xa.x1.vsplit_well) from=$&t1 to=$&t2
meas tran vdd_v find v(vdd) at=$&t1
.endc
.end
