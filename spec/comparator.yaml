# Frozen specification table of the kusplit comparator.
#
# brief:  the figure exactly as written in the customer's brief for kusplit (never edited)
# frozen: the limit we hold, confirmed or revised once from docs/hand-analysis.md
# A row of the brief is never removed.  A frozen limit changes only with a written
# engineering reason (hand analysis, physics), never to make a check pass.
frozen_on: "2026-12-16"
hand_analysis: docs/hand-analysis.md
conditions:
  vdd_v: [1.08, 1.32]
  temp_c: [-55, 125]
  corners: [tt, ss, ff, sf, fs]
  clock_mhz: 250
  vcm_v: 0.7

graded:
  - id: energy
    what: energy per comparison at a 250 MHz clock
    brief: {op: "<=", value: 150, unit: fJ, text: "energy per comparison <= 150 fJ at a 250 MHz clock"}
    frozen: {op: "<=", value: 150, unit: fJ}
    reason: "Confirmed. Hand analysis 33-50 fJ over the extreme corners (drains, latch, clock inverter; the sizing sweep simulated 67 fJ at typical); the brief's figure holds with a factor of two or more."
    measured_as: "all charge drawn from VDD over whole cycles x VDD, per comparison (clock-input energy reported beside it, not graded)"
  - id: noise
    what: input-referred noise
    brief: {op: "<=", value: 0.6, unit: mV rms, text: "input-referred noise <= 0.6 mV rms, from trnoise sources sized against .noise"}
    frozen: {op: "<=", value: 0.6, unit: mV rms}
    reason: "Confirmed. Integrating-preamplifier analysis gives 0.48-0.82 mV rms (pessimistic: integration cut at the latch turn-on); at risk at ss/125 C, where the remedy is more drain capacitance, not a moved limit."
    measured_as: "sigma of a Gaussian CDF fitted to P(decision=1) over a small input sweep, trnoise sized against .noise"
  - id: offset
    what: input offset
    brief: {op: "<=", value: 10, unit: mV, text: "offset sigma <= 10 mV, from 40 fixed-seed Monte Carlo runs"}
    frozen: {op: "<=", value: 10, unit: mV}
    reason: "Confirmed. Pelgrom on the kit's coefficients gives 5.1-5.2 mV (input pair 5.0 mV, beta 0.4-0.6 mV, latch 0.5-1.3 mV referred through the preamplifier gain). Graded as the rms of the 40 trip points about zero, so a systematic offset also counts; the sigma is printed beside it."
    measured_as: "rms about zero of 40 fixed-seed mismatch Monte Carlo trip points"
  - id: area
    what: layout area of the whole block
    brief: {op: "<=", value: 400, unit: um^2, text: "area <= 400 um^2"}
    frozen: {op: "<=", value: 400, unit: um^2}
    reason: "Confirmed for all three variants. Devices about 60 um^2 with diffusions; guard rings, tap rings and the declared tail-path separation dominate; estimate about 350 um^2 for the four-path layout (little margin)."
    measured_as: "bounding box of the finished layout"
  - id: strike_two
    what: two-path output swing under a positive tail strike
    brief: {op: ">=", value: 0.75, unit: VDD, text: "with a 1 mV input and a positive strike on one tail capacitor at the start of evaluation, the two-path output reaches >= 0.75*VDD before the half-period ends"}
    frozen: {op: ">=", value: 0.75, unit: VDD}
    reason: "Confirmed, for the slice split (each path a whole preamplifier slice): with one slice struck the other still drops the drains 0.9-1.1 V, past the latch turn-on (0.31-0.51 V). The paper's split of M5 and C_tail alone does not survive at ss/-55 C (docs/hand-analysis.md section 4)."
    measured_as: "winning output at the end of the evaluation half-period (2 ns), 71 fC, tau_r = tau_f/5, the lowest over tau_f = 50 and 100 ps, struck at the start of the evaluation (the brief's case) at every point and at 13 times 0-600 ps after it (every 50 ps) at the sweep points: stricter than the brief's case, never easier"

compared:
  - id: swing_gain_two
    what: two-path output swing under a positive strike, gain over the unhardened swing
    brief: {value: 12.7, unit: "%", text: "the paper's 12.7 % (two-path over unhardened), compared and not graded"}
  - id: swing_gain_four
    what: four-path output swing under a positive strike, gain over the unhardened swing
    brief: {value: 18.8, unit: "%", text: "the paper's 18.8 % (four-path over unhardened), compared and not graded"}
  - id: neg_strike_energy
    what: energy rise of the comparison hit by a negative strike on the tail
    brief: {value: 100, unit: "%", text: "roughly doubled energy (paper: +101.6 % unhardened), compared and not graded"}
  - id: gain_loss
    what: preamplifier gain loss of the unhardened comparator under a positive strike
    brief: {value: 35.7, unit: "%", text: "a 450 mV drop instead of 700 mV is a 35.7 % gain loss"}
