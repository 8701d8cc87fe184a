* Bench: the noise-free trajectory that the noise model is sized along.
*
* One comparator at the input vd (the noise-free trip point, found by
* offset.cir without mismatch) runs two clock cycles; every node voltage of
* the second cycle (edge at 4.95 ns) is written on a uniform 2 ps grid
* (noise_traj.txt).  Python reads each device's terminal voltages from it
* and biases an isolated copy of that device there (noise_dev.cir).
* A second transient, vstep past the trip point, gives the end of the
* decision: the time t_dec at which the outputs of the second evaluation
* have split by VDD/2 (the noise window ends a margin after it).
* bench defaults; corner.inc (written by Python) comes after and overrides them
.param vcm=0.7 vd=0 vstep=1m tclk=4n tr=50p cload=3f
.include corner.inc
.include dut.inc

VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 0.95n {tr} {tr} {tclk/2-tr} {tclk})
VCM cm 0 {vcm}
VD vdn 0 {vd}
EP inp cm vdn 0 0.5
EN inn cm vdn 0 -0.5
XA vdd 0 clk inp inn outp outm dut
CP outp 0 {cload}
CM outm 0 {cload}
* the step reaches .control through a probe source (no .param access)
VSTEP pstep 0 {vstep}

.control
op
set vd0 = $&v(vdn)
set vstep = $&v(pstep)
tran 2p 6.95n 4.45n 2p
linearize
set wr_vecnames
set wr_singlescale
wrdata noise_traj.txt all
let vdx = $vd0 + $vstep
alter vd dc = $&vdx
tran 2p 6.95n 0 2p
let dd = v(outp) - v(outm)
let half = v(vdd)[0]/2
meas tran t_dec when dd=$&half rise=1 td=4.95n
.endc
.end
