* Bench: impulse sensitivity of the decision to a charge on one device, the
* independent estimate the transient-noise figure is checked against.
*
* isf_src.inc (written by Python) holds IIMP, a current source between the
* drain and source of one device of the comparator, in the place and sense of
* that device's noise source in noise_tran.cir.  For each time tau of the
* list (relative to the first clock edge, 0.95 ns) IIMP delivers a charge
* qimp as a 2 ps triangle; each run is one evaluation from the DC point,
* stopped at tobs, when the latch has amplified the difference but is still
* linear for these tiny signals (qimp/10 gives the same h).  The change of the
* differential output at tobs against the run without charge, over its change
* for an input step of +-dlt about the trip point vd, is the input-referred
* sensitivity h(tau) in V/C (Python forms the ratio):
*   sigma^2 = sum over devices of integral S(tau)/2 * h(tau)^2 dtau
* with S the one-sided drain-current density of noise_dev.cir.
* With nsar > 0 the deck first finds the trip point of this first evaluation
* by successive approximation over vd +- sarspan (the sign of the output at
* tobs), prints it and linearises about it (the periodic steady state's trip
* point, which vd carries, can differ from the first evaluation's).
* bench defaults; corner.inc (written by Python) comes after and overrides them
.param vcm=0.7 vd=0 tclk=4n tr=50p cload=3f
.param qimp=1e-19 ta=-0.3n tb=0.3n ntau=25 tobs=1.35n dlt=1u hmax=4p nsar=0 sarspan=0.5m
.include corner.inc
.include dut.inc
.include isf_src.inc

VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 0.95n {tr} {tr} {tclk/2-tr} {tclk})
VCM cm 0 {vcm}
VD vdn 0 {vd}
EP inp cm vdn 0 0.5
EN inn cm vdn 0 -0.5
XA vdd 0 clk inp inn outp outm dut
CP outp 0 {cload}
CM outm 0 {cload}
* parameters reach .control through probe sources (no .param access)
VP1 p_ta 0 {ta}
VP2 p_tb 0 {tb}
VP3 p_ntau 0 {ntau}
VP4 p_q 0 {qimp}
VP5 p_tobs 0 {tobs}
VP6 p_dlt 0 {dlt}
VP7 p_hmax 0 {hmax}
VP8 p_nsar 0 {nsar}
VP9 p_span 0 {sarspan}

.control
op
set ta = $&v(p_ta)
set tb = $&v(p_tb)
set ntau = $&v(p_ntau)
set q = $&v(p_q)
set tobs = $&v(p_tobs)
set dlt = $&v(p_dlt)
set hmax = $&v(p_hmax)
set nsar = $&v(p_nsar)
set span = $&v(p_span)
set vd0 = $&v(vdn)
* the first evaluation's own trip point
if $nsar > 0
  let lov = $vd0 - $span
  set lo = $&lov
  let hiv = $vd0 + $span
  set hi = $&hiv
  repeat $nsar
    let midv = ($lo + $hi)/2
    set mid = $&midv
    alter vd dc = $mid
    tran 2p $tobs 0 $hmax
    let last = length(time) - 1
    let vo = v(outp)[last] - v(outm)[last]
    if vo > 0
      set hi = $mid
    else
      set lo = $mid
    end
  end
  let vdv = ($lo + $hi)/2
  set vd0 = $&vdv
  echo "trip $vd0"
end
* input step +-dlt about the trip point, then the trip point without charge
foreach s -1 1 0
  let vdx = $vd0 + $s*$dlt
  alter vd dc = $&vdx
  tran 2p $tobs 0 $hmax
  let last = length(time) - 1
  let vo = v(outp)[last] - v(outm)[last]
  echo "cal $s $&vo"
end
* the triangle (rise 1p, fall 1p) carries amp*2p/2 = q with amp = q/1p
let ampv = $q/1p
set amp = $&ampv
set j = 0
if $ntau > 0
repeat $ntau
  let tdv = 0.95n + $ta + ($tb - $ta)*$j/($ntau - 1) - 1p
  set td = $&tdv
  alter @iimp[pulse] = [ 0 $amp $td 1p 1p 1f 100n ]
  tran 2p $tobs 0 $hmax
  let last = length(time) - 1
  let vo = v(outp)[last] - v(outm)[last]
  echo "isf $j $&vo"
  let jj = $j + 1
  set j = $&jj
end
end
.endc
.end
