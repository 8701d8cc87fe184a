* Bench (previous, kept for comparison, never graded): input-referred noise
* of the input pair alone from TRNOISE, one input level.  ngspice 45's TRNOISE
* ignores every seed, so its decisions change from run to run; noise_tran.cir
* is the graded bench.
*
* The input device noise found by noise_ac.cir is reproduced by one trnoise
* voltage source in series with each input (white, rms na on a grid nt; its
* one-sided density is na*sqrt(2*nt), so na = en/sqrt(2*nt)).  The two
* sources are independent, like the two devices of the pair.  The clock runs
* ncyc cycles at 250 MHz in one transient; every evaluation is read before
* its half period ends (2.9 ns + k*4 ns) and OUTP > OUTM counts as a '1'.
* Python sweeps vd over a few levels and fits P('1') to a Gaussian CDF.
* nt is incommensurate with the clock edges (see the bench notes: grid points
* on PULSE corners gave "timestep too small").
* bench defaults; corner.inc (written by Python) comes after and overrides them
.param vcm=0.7 vd=0 tclk=4n tr=50p cload=3f na=1m nt=4.9731p ncyc=50
.include corner.inc
.include dut.inc

VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 0.95n {tr} {tr} {tclk/2-tr} {tclk})
VINP inp0 0 {vcm+vd/2}
VINN inn0 0 {vcm-vd/2}
VNP inp inp0 DC 0 TRNOISE({na} {nt} 0 0)
VNN inn inn0 DC 0 TRNOISE({na} {nt} 0 0)
VNCYC ncycn 0 {ncyc}
XA vdd 0 clk inp inn outp outm dut
CP outp 0 {cload}
CM outm 0 {cload}

.control
* the cycle count reaches .control through a probe source (no .param access)
op
let ncycv = v(ncycn)
let tstopv = 4n*ncycv + 1n
set ncyc = $&ncycv
set tstop = $&tstopv
tran 5p $tstop 0 5p
let n_one = 0
let n_tot = 0
let k = 0
while k < $ncyc
  let tk = 2.9n + 4n*k
  meas tran dp find v(outp) at=$&tk
  meas tran dm find v(outm) at=$&tk
  if dp > dm
    let n_one = n_one + 1
  end
  let n_tot = n_tot + 1
  let k = k + 1
end
let vn = v(inp) - v(inp0)
meas tran vn_rms rms vn from=1n to=$tstop
print n_one
print n_tot
.endc
.end
