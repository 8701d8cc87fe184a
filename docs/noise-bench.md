# The noise bench: how it is built and what was measured to build it

The datasheets' "Input-referred noise" sections give the figures; this page says why the bench
is built the way it is.  Every number here was measured with the bench's own code on this kit.

## The model: every device, sized by its own `.noise`

`kusplit/sim/noisemodel.py` takes every MOS device of the netlist under test (schematic, or the
Magic extraction with its fingers merged back into the schematic's devices) whose drain and
source differ, and gives it one drain-source noise current in the bench.  Its one-sided density
S(t) is that device's `.noise` at 1 GHz at its terminal voltages at time t of the noise-free
evaluation: `benches/noise_traj.cir` writes every node of one periodic-steady-state cycle at the
trip point, `benches/noise_dev.cir` biases one isolated copy of each device per 10 ps sample and
reads each copy's contribution from ngspice's per-device noise summary (one `.noise` run for all
copies: the copies are independent and their bias sources noiseless).  The PSP model's density
includes the channel's thermal and flicker noise, and the induced gate and gate-resistance
noise as they reach the drain with the gate held.

## The samples: seeded, exact, cheap

* ngspice 45's TRNOISE cannot be seeded (`.options seed`, `set rndseed`, `setseed`: each tried,
  three runs of one source gave three rms values).  The samples are drawn by numpy (PCG64,
  `noisegen.ROOT_SEED` and the point's name) with rms `sqrt(S(t)/(2 NT))` per sample, the
  TRNOISE sizing `na = en/sqrt(2 NT)`.
* A PWL source with the samples is exact but ngspice searches its table linearly at every time
  step: four sources of 100 000 points took 8.4 minutes for 500 ns (2.5 s of it parsing).  The
  XSPICE `filesource` reads the same samples with a running index, but sets no time points of
  its own: a 5 ps pulse between its samples was missed entirely with a 100 ps step.  One PULSE
  source per four samples (corners at four consecutive samples, period one clock cycle) puts a
  time point on every sample; `tests/test_noise.py` checks that every sample is a simulator time
  point, that ngspice applies the generated values (within 1 % of the rms), and that the density
  of what it applied is the `.noise` density within 10 % between 0.5 and 5 GHz.
* Noise is on only in a window of each evaluation, from 300 ps before the clock edge to 200 ps
  after a 1 mV decision.  The impulse sensitivity (below) puts less than 1e-11 of the variance
  within 50 ps of the window's start and less than 1e-4 within 50 ps of the observation time.
* Grid NT = 10 ps (9.9731 ps, incommensurate with the clock corners).  From the impulse
  sensitivity sampled every 2.5 ps (extracted two-path, tt/1.32 V/125 C), a linearly interpolated
  white source on a 5 / 10 / 20 ps grid keeps 99.6 / 99.3–99.8 / 98.3–100.5 % of the variance of
  a continuous one, device by device; a transient run of 2 x 1280 decisions at each grid
  (schematic two-path, same point) gave 0.813 mV (5 ps) and 0.801 mV (10 ps), and 0.221 and
  0.120 s of CPU per decision.

## The impulse-sensitivity estimate (the independent figure)

`benches/noise_isf.cir` puts a 1e-19 C triangle of current between one device's drain and
source at time tau of the first evaluation after the DC point, and reads the output difference
when the latch has amplified it but is still linear; an input step of 1e-7 V about the
evaluation's own trip point (found by successive approximation in the same deck) calibrates it to
an input-referred h(tau).  1e-20 C and a 1e-6 V step give the same h; a 4 ps (used) and a 0.5 ps
maximum step agree within 0.5 % (a 2 ps step was 15 % off on the input pair, an 8 ps step 0.6 %
from 4 ps).  `sigma^2 = sum over devices of integral S/2 h^2` needs no random numbers and splits
the total by device; it is the cross-check of every transient figure it is computed for
(within a factor 1.5).  Measured so far, transient over estimate: 0.91–1.05 with every device and
0.90–1.05 with the input pair alone at tt/1.32 V/125 C (schematic and extracted, three variants,
the full-form campaigns), 0.85–1.13 at four more points run outside the campaigns (ff/1.2 and ff/1.32 V/125 C,
schematic unhardened; ff/1.2 and fs/1.2 V/125 C, extracted two-path), and 0.98 with 2 x 2560
decisions (schematic two-path, tt/1.32 V/125 C).

## Cost, measured in one run

At tt/1.32 V/125 C the full form runs the previous bench (TRNOISE on the inputs only, 4 fixed
levels, 192 decisions) beside this one (320 decisions): 0.75–1.20 against 0.11–0.19 s of CPU per
decision on the schematic and 1.9–2.5 against 0.37–0.48 s on the extracted layouts, and 8.6–17.9
times less CPU per point at the same interval width (the datasheets give each).  The
impulse-sensitivity estimate costs 46–412 s of CPU per point (17–29 devices x 31–43 impulse
times).

## The decisions: by count, in two stages

320 decisions per point in transients of 16 after a noise-free warm-up cycle; stage 1 (96) at
the trip point +- 1.0 predicted sigma, stage 2 (224) at the stage-1 fit +- 1.5 sigma, where a
decision tells most about sigma.  Synthetic probit runs of this design give a median 95 %
interval of -14/+16 %.  The row is graded by the upper end of that interval.
