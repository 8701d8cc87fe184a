* Bench: input-referred noise from transient noise, one input level.
*
* Every noisy device of the comparator gets a drain-source noise current
* (noise_src.inc, written by Python): white on a grid NT, its rms at each
* grid point sqrt(S(t)/(2 NT)), where S(t) is that device's one-sided
* drain-current density from noise_dev.cir at its operating point at that
* time of the evaluation (the trnoise sizing na = en/sqrt(2 NT), with an
* envelope that follows the device along the evaluation).  The samples come
* from a seeded generator (ngspice 45's trnoise cannot be seeded), so the
* same command gives the same decisions.  They are read by an XSPICE
* filesource (linear interpolation between samples, as trnoise); the
* breakpoint sources in the same file put a time point on every sample.
* Noise is on only in the window of each evaluation that can reach the
* decision (from before the clock edge, for the resets' kT/C, to a margin
* past the decision); cycle 0 is a noise-free warm-up after the DC point.
* The clock runs ncyc+1 cycles at 250 MHz in one transient; evaluation k
* (k = 1..ncyc) is read before its half period ends (2.9 ns + k*4 ns) and
* OUTP > OUTM is a '1'.  Python sweeps vd over a few levels and fits P('1')
* to a Gaussian CDF.
* bench defaults; corner.inc (written by Python) comes after and overrides them
.param vcm=0.7 vd=0 tclk=4n tr=50p cload=3f ncyc=16
.include corner.inc
.include dut.inc
.include noise_src.inc

VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 0.95n {tr} {tr} {tclk/2-tr} {tclk})
VINP inp 0 {vcm+vd/2}
VINN inn 0 {vcm-vd/2}
VNCYC ncycn 0 {ncyc}
XA vdd 0 clk inp inn outp outm dut
CP outp 0 {cload}
CM outm 0 {cload}

.control
* the cycle count reaches .control through a probe source (no .param access)
op
set ncyc = $&v(ncycn)
let tstopv = 4n*$ncyc + 3n
set tstop = $&tstopv
tran 5p $tstop 0 50p
set k = 1
repeat $ncyc
  let tk = 2.9n + 4n*$k
  meas tran dp find v(outp) at=$&tk
  meas tran dm find v(outm) at=$&tk
  let dd = dp - dm
  echo "decision $k $&dd"
  let kk = $k + 1
  set k = $&kk
end
.endc
.end
