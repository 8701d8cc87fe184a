# Hand analysis: the kusplit comparator on SG13G2

This note confirms or revises each row of the table of the customer's brief once, from the
kit's device parameters, before the table is frozen in `spec/comparator.yaml`. The paper is
Ash and Hu, "A Single-Event Transient (SET) Tolerant Dynamic Bias Comparator in 65-nm CMOS";
equations (1) and (2) below are its numbers.

Device parameters are not typed in here: `python -m kusplit.circuit.handcalc` biases each device of the
sizing table (`kusplit/circuit/sizing.py`) where it sits during evaluation, reads the PSP operating point
(gm, Id, capacitances) with `benches/devparams.cir`, and evaluates the closed forms of this note at
typical and at the two extreme corners (plus ss / 1.08 V / −55 °C, which the sizing sweep found to be
the hardest corner for the strike). `--write` refreshes the table below.

## 1. Circuit and what the numbers stand for

Preamplifier: NMOS input pair (8 µm / 0.2 µm per side since section 10, in slices), PMOS drain
resets (gate CLK), per tail path a clocked tail device M5 (gate CLK; since section 9 a current
limiter, 1 µm / 0.3 µm in all) from the path's common source `VS<k>` to its tail node `VT<k>`, a
tail MOS capacitor on `VT<k>` and its reset.  Latch: PMOS inputs whose gates are the preamplifier
drains, cross-coupled inverters, output resets, an equaliser between the latch's internal nodes
XP/XM (they float in reset and otherwise carry the last decision into the next one, which the
extracted layout showed as alternating answers at ±2 mV).  Since section 10 every reset but the
drain resets is gated by a preamplifier drain (high all through the reset, falling in the
evaluation): the output resets by the drain of their own side, the equaliser and every tail
reset in two halves, one on each drain; there is no internal clock inverter, and CLK drives only
the drain resets and the tail switches.  (At the freeze and up to section 9 these resets were
gated by CLKB, made by a clock inverter inside the block.)
Evaluation is CLK high (2 ns at 250 MHz).

* `Cp` = input-device drain junction + overlap, reset-PMOS drain, latch-input PMOS gate (with
  overlaps), the gates of the drain-gated resets on that drain (section 10; 12 fF/µm² × 0.13 µm
  per µm of width), plus 9.5 fF of wiring per drain (the extracted two-path layout).
* `V_s,f` = common-source voltage at which one input device (the whole side) carries only 0.5 µA with
  its gate at Vcm = 0.7 V: that current moves a 9 fF drain by 0.1 V in the 2 ns evaluation, so it is
  where the pair has, for this clock, stopped.
* `C_tail` = gate capacitance of the NMOS tail capacitor at its bias (PSP `cgg` plus overlaps).
* `I_t` = what M5 passes with its gate at VDD, its source on the tail (0.1 V) and its drain at
  0.3 V, all paths together; `gm/Id` of the input pair is taken where one side carries `I_t/2`
  (section 9; at the freeze it was the geometric mean of its start and cut-off values).

<!-- handcalc:begin -->
| quantity | tt 1.2 V 27 C | ss 1.08 V 125 C | ff 1.32 V -55 C | ss 1.08 V -55 C |
|---|---|---|---|---|
| Cp per drain (fF) | 19.19 | 19.25 | 19.19 | 19.25 |
| of which the drain-gated reset gates (fF) | 2.18 | 2.18 | 2.18 | 2.18 |
| C_tail, whole (fF) | 356 | 335 | 377 | 346 |
| input pair cut-off V_s,f (V) | 0.400 | 0.427 | 0.385 | 0.272 |
| tail current I_t, all paths (uA) | 200.9 | 107.6 | 325.7 | 174.8 |
| gm/Id at Vs = 0 / at I_t/2 per side (1/V) | 5.6 / 11.1 | 5.2 / 11.4 | 5.8 / 10.8 | 8.0 / 13.4 |
| integration to latch turn-on 2 Cp dV/I_t (ps) | 69 | 124 | 42 | 113 |
| drain drop the tail allows C_t V_s,f/2Cp (V) | 3.71 | 3.71 | 3.78 | 2.44 |
| drain drop, rail-limited (V) | 1.08 | 0.97 | 1.20 | 0.97 |
| latch PMOS turn-on |Vgs| at 0.5 uA (V) | 0.363 | 0.348 | 0.358 | 0.515 |
| preamp gain at latch turn-on (V/V) | 4.0 | 4.0 | 3.9 | 6.9 |
| energy: drains / latch (fJ) | 49.9 / 9.4 | 40.3 / 7.6 | 60.7 / 11.3 | 40.4 / 7.6 |
| **energy per comparison (fJ)** | 59 | 48 | 72 | 48 |
| **input-referred noise (mV rms)** | 0.44 | 0.52 | 0.39 | 0.28 |
| offset: pair Vt / pair beta / latch (mV) | 4.4 / 0.5 / 1.5 | 4.4 / 0.5 / 1.5 | 4.4 / 0.5 / 1.6 | 4.4 / 0.4 / 0.9 |
| **offset sigma (mV)** | 4.6 | 4.7 | 4.7 | 4.5 |
| tail step 71 fC on C_t, C_t/2, C_t/4 (V) | 0.20 / 0.40 / 0.80 | 0.21 / 0.42 / 0.85 | 0.19 / 0.38 / 0.75 | 0.21 / 0.41 / 0.82 |
| drain drop left when struck: unhardened / one of 2 / one of 4 (V) | 0.99 / 0.99 / 1.05 | 0.88 / 0.88 / 0.94 | 1.10 / 1.10 / 1.16 | 0.60 / 0.88 / 0.94 |
| latch fires (drop left > turn-on): unhardened / two / four | yes / yes / yes | yes / yes / yes | yes / yes / yes | yes / yes / yes |
<!-- handcalc:end -->

## 2. The paper's figures, recomputed

Equation (2), `A_v = ΔV_Di,CM / (n·V_t)`, is linear in the common-mode drop, so the gain lost when the
drop falls from 700 mV to 450 mV is `1 − 450/700 = 0.357`: the brief's **35.7 %** is right. Table II's
improvements are ratios of the output swings: `0.977/0.867 − 1 = 12.69 %` (**12.7 %**) and
`1.03/0.867 − 1 = 18.80 %` (**18.8 %**). Both are compared, not graded (`compared` rows of the spec);
the paper measured at 1 GHz (0.5 ns evaluation), we at 250 MHz (2 ns), where a slow latch still has
time to finish, so our unhardened swing is expected to be higher than 0.867·VDD at typical and the
gains smaller.

## 3. What a positive tail strike is, and the capacitor's device type

A strike leaves electron–hole pairs; a reverse-biased junction separates them. An **n+ diffusion** in
the p-substrate collects **electrons** and is pulled **down**; a **p+ diffusion in an n-well** collects
**holes** and is pulled **up**. A *positive* strike on the tail therefore stands physically for hole
collection by a p+ diffusion connected to the tail node, i.e. a PMOS whose p+ source/drain is the tail
(the only way p+ reaches this node).

We measured the candidates' C–V at the tail's operating range 0–0.4 V (4 µm² each, `.ac` at 1 MHz):
a PMOS with p+ on the tail and its well on VDD gives 3.0–9.7 fF (no inversion is possible: its gate
would have to sit below ground); with its well also on the tail 10.7–35.8 fF (and the p+/n-well
junction is then shorted, so it would not collect net charge on the tail anyway); the NMOS inversion
capacitor with its channel (n+ source/drain) on the tail and its gate on VDD gives 58.0–54.5 fF, flat.
The NMOS capacitor gives 5–20× the capacitance per area where the tail lives, and with it **every
diffusion on the tail node (M5's drain, the reset's drain, the capacitor's source/drain) is n+: a
strike there can only pull the tail down** (the paper's benign "negative SET": energy, no error). So
the physics chooses the **NMOS capacitor**. The positive strike that the brief grades is kept as the
design's worst case: it stands for a p+ node on the tail (a PMOS capacitor, or a p+ diffusion
introduced by a later change) and for charge coupled in by other mechanisms that the double
exponential only approximates for MOS capacitors (the paper's ref. [9]); path splitting is the defence
in depth, and the bench must show it holds.

## 4. Which split survives a positive strike

The paper's Fig. 2b halves only M5 and C_tail; the input pair keeps **one** common source. A strike of
71 fC on one half capacitor raises that tail by `Q/(C_tail/2)` (0.70 V at typical, table above). M5 of
the struck path is on (gate at CLK = VDD), so the tail pushes its charge back through M5 into the shared
source and from there into the other half capacitor: the source rises by about `Q/C_tail` (0.35 V),
the same as in the unhardened comparator, and the whole pair is cut off. Splitting M5 and C_tail alone
buys nothing against a positive strike; it only makes the step briefer.

The product therefore splits the **whole preamplifier** into slices: path k has its share of the input
pair with its own common source `VS<k>`, its own M5, tail node, capacitor and reset; only the drains
are shared. A struck slice is cut off, the other `n−1` slices go on discharging the drains into their
own capacitors, and what they can take is `(n−1)/n` of the tail charge. The last two rows of the table
give the drain drop that is left and whether it exceeds the latch PMOS turn-on: the unhardened
comparator fails at ss / −55 °C (its source step 0.36 V exceeds `V_s,f` = 0.26 V), the slice split does
not. Simulated at the present sizes (1 mV input, 71 fC, τ_f = 100 ps, winning output at the end of
evaluation; sizing sweep, not a graded bench):

| split | tt 1.2 V 27 °C | ss 1.08 V −55 °C |
|---|---|---|
| unhardened | 1.200 V | −0.091 V (no decision) |
| two, shared source (paper) | 1.200 V | −0.095 V (no decision) |
| two, tails merged (planted fault) | 1.200 V | −0.090 V (no decision) |
| two, slices (product) | 1.200 V | 1.080 V |
| four, shared source (paper) | 1.200 V | −0.062 V (no decision) |
| four, slices (product) | 1.200 V | 1.080 V |

The shared-source split behaves exactly like the unhardened comparator; it is kept in the generator
(`--split shared`) only for this comparison.

## 5. Sizing the tail capacitor (and why our drain drop is larger than the paper's)

With one of two slices struck, the drain drop must still exceed the latch PMOS turn-on plus margin,
about 0.6 V at ss / −55 °C where the turn-on is 0.49–0.51 V. The drop the surviving half can take is
`(C_tail/2)·V_s,f/(2Cp)`, and `V_s,f` is smallest exactly there (0.26 V), so
`C_tail ≥ 2·2Cp·0.6 V/0.26 V ≈ 85 fF` from this analysis. The sweep (two-path, 1 mV, strike, 20 corners) failed
at 4 µm × 2 µm (≈100 fF: output 0.13 V at ss / 1.08 V / −55 °C), passed at 6 µm and is kept at
**8 µm × 2 µm (≈200 fF)** for margin — about 2.4× the hand bound, because the current decays
exponentially near `V_s,f` and the latch needs time after it turns on.

Consequence: at nominal the tail capacitor no longer stops the drains at a set drop; the drop is
rail-limited (`ΔV_CM ≈ 1.0–1.2 V`, table) and the energy saving of the dynamic bias is partly given up
for SET tolerance at the slow corner. The energy row keeps a wide margin (section 6), so this is the
right trade for an instrument in orbit.

## 6. Row by row

(The figures quoted in this section are those of the sizes at the freeze — latch input PMOS
4 µm, tail capacitor 8 µm; the table above shows the present sizes, section 7 the change.)

**Energy per comparison (brief ≤ 150 fJ at 250 MHz): confirmed, 150 fJ.**
`E = VDD·2·Cp·ΔV_CM` (drains recharged at reset; the tail charge came from the drains) `+ VDD²·(C_out +
C_latch)` (one output and its latch node charged per decision, 3 fF bench load plus about 3.5 fF of
own capacitance) `+ VDD²·C_CLKB` (the internal clock inverter). The table gives 33–50 fJ over the three
corners; the sizing sweep simulated 52 fJ (old sizes) and 67 fJ at these sizes, typical — the hand
figure misses the latch's crowbar current and the short-circuit current of the clock inverter. Either
way the brief's 150 fJ holds with a factor of two or more: no reason to revise. The charge drawn
through the CLK input (gates of the drain resets, M5 and the clock inverter) is reported beside it and
not graded, because in a system it is paid by the clock tree, not by this block's supply.

**Input-referred noise (brief ≤ 0.6 mV rms): confirmed, 0.6 mV rms — at risk at ss / 125 °C.**
The integrating preamplifier collects the input devices' channel noise `4kTγ·gm` on the drains until
the latch takes over; referred to the input, `v² = 4kTγ/(gm·T) = 4kTγ/((gm/Id)·Cp·ΔV)` with `ΔV` the
drain drop at the latch's turn-on and `gm/Id` the geometric mean of its start (strong inversion) and
cut-off (weak inversion, `1/(n·V_t)`) values, γ = 0.8. The reset noise `2kT/Cp` divided by the
preamplifier gain squared is added. Result: 0.48–0.82 mV (table). The estimate is pessimistic —
integration does not stop at the turn-on, the preamplifier keeps amplifying while the latch is still
slow — and the paper measured 0.5 mV for its split comparator. We confirm 0.6 mV; the transient-noise
bench decides, and if ss / 125 °C fails there the remedy is more drain capacitance (noise power goes
as 1/Cp, energy as Cp, and the energy row has the margin), not a moved limit.

**Offset sigma (brief ≤ 10 mV, 40 Monte Carlo runs): confirmed, 10 mV.**
The kit's mismatch library gives per device `σ(ΔV_T) = 3.9 mV·µm/√(WL)` (NMOS) and 2.2 mV·µm (PMOS),
and `σ(Δβ/β) = 0.5 %·µm/√(WL)` (`sg13g2_moslv_mismatch.lib`, read by `kit.pelgrom()`). For a pair the
difference is `√2` times that. Input pair 6 × 0.2 µm²: 5.0 mV; β mismatch times `Id/gm`: 0.4–0.6 mV;
latch input PMOS pair (4 × 0.13 µm²: 6.1 mV) divided by the preamplifier gain at its turn-on (3.4–9):
0.5–1.3 mV. Total 5.1–5.2 mV. The graded figure is the **rms of the 40 trip points about zero** (a
systematic offset counts); with 40 samples the 95 % interval of a sigma estimate is about ±22 %, so
the expected 5.2 mV is safe. A finger dropped from one input device (1/8 of its width, unhardened)
gives `ln(8/7)/(gm/Id) ≈ 0.134/13 ≈ 10 mV` of systematic offset — the planted fault must be caught.

**Area (brief ≤ 400 µm²): confirmed, 400 µm².**
Gate area of the whole block is about 21 µm² (16 µm² of it the tail capacitor); with source/drain
diffusions, contacts and dummies the devices occupy about 60 µm². Each matched group gets a guard
ring (about 1.5 µm of perimeter band), each tail path its own tap ring, and the paths keep the declared
separation (docs/layout.md). For four slices in a 2 × 2 arrangement, each slice (its pair, M5, reset
and a 2 µm × 2 µm capacitor inside a ring) is about 6 µm × 7 µm; with a separation of a few µm
between slices the preamplifier is about 16 µm × 18 µm ≈ 290 µm², and the latch, drain resets and
clock inverter add about 60 µm². Estimate ≈ 350 µm² for the four-path layout, less for the others:
400 µm² holds, with little margin for the four-path; the layout's measured bounding box is graded.

**Two-path output under a positive strike (brief ≥ 0.75·VDD by the end of the half period):
confirmed, 0.75·VDD**, for the slice split (section 4). `ΔV = Q/C`: 71 fC on the whole, half and
quarter capacitor gives 0.35 / 0.70 / 1.40 V at typical (table). The struck slice is cut off; the
surviving slice(s) still drop the drains by 0.9–1.1 V, well past the latch turn-on (0.31–0.51 V), so the
latch finishes within the 2 ns. The paper's split (shared source) would fail this row at ss / −55 °C;
that is why the product slices the preamplifier.

**Compared rows.** Unhardened swing gain of two/four paths against the paper's 12.7 % / 18.8 %; energy
rise under a negative strike against the paper's roughly 2× (+101.6 %): a negative strike lowers the
tail, the pair conducts longer and the drains fall further, so the extra energy is at most the rest of
the drain swing, `VDD·2Cp·(VDD − ΔV_CM)`; since our drop is already rail-limited, the rise should be
much smaller than the paper's. Measured by the benches, not graded.

## 7. Sizes revised after layout (the limits are unchanged)

The table above is regenerated from the present sizing table.  Four sizes were changed after the
first extracted layouts, for reasons measured on them (the specification limits did not move):

* **Tail capacitor 8 µm → 10 µm (≈200 → 250 fF).**  The extracted layout adds about 8 fF of wiring
  to each drain, and the surviving half of the two-path tail has to pull that too.  With 8 µm the
  extracted two-path comparator gave a struck winning output of 0.22 V (the layout before the
  point-symmetric one) and 0.62 V (the point-symmetric layout) at ss / 1.08 V / −55 °C, against the
  0.81 V the row asks there; with 10 µm it gave 1.04 V.  The struck drain drop went from 0.59 V to
  0.84 V, in line with `(C_t/2)·V_s,f/(2Cp)`.  The energy is hardly affected: the drop was already
  rail-limited (`VDD²·(2Cp ∥ C_t)` grows by 3 %).
* **Latch input PMOS 4 µm → 2 µm.**  Its gate was chosen as part of `Cp` to lower the noise of
  the schematic, where the drains carry no wiring.  The extracted drains carry 7–11 fF of wiring,
  which does the same job: at 2 µm the extracted two-path comparator measured a `.noise` estimate
  of 0.49–0.51 mV at tt / 1.32 V / 125 °C (transient-noise fits come out at about 0.9 of that),
  12 fJ less per comparison at ff / 1.32 V / −55 °C, and a larger struck drain drop.  The
  schematic, which has no wiring capacitance, integrates less charge; its noise estimate rose by
  4 % (0.61 → 0.64 mV at tt / 1.32 V / 125 °C): the schematic noise row was already at its limit
  and is a pre-layout figure; the extracted layout is what is signed off.
* **Latch output resets 0.5 µm → 0.3 µm, equaliser 0.5 µm → 0.4 µm** (after the extracted
  four-path layout measured 167 fJ at ff / 1.32 V / −55 °C).  Both act only in the 2 ns reset
  half period: an output reset empties about 10 fF (`R_on·C` of a few tens of ps even at 0.3 µm
  and ss / 1.08 V / −55 °C), the equaliser joins two nodes of a few fF.  Their gates are on CLKB and
  their diffusions on the outputs and XP/XM, all charged every cycle: on a fixed extracted layout
  the change saves about 3.5 fJ.  The equaliser's halves at 0.15 µm (0.3 µm in all) broke the kit's
  Metal1 spacing at the gate contacts, hence 0.4 µm.  Tried and not kept (measured on the extracted
  layouts, docs/layout.md): latch input PMOS 1 µm (struck two-path output 0.59 V at
  ss / 1.08 V / −55 °C), latch cross-coupled PMOS 0.6 µm (0.86 V there, little margin), drain resets
  0.6 µm (less than the routing noise).

## 8. The noise of every device (measured; the limit unchanged)

Section 6 counted the input pair's channel noise and the drain resets' kT/C and confirmed
0.6 mV.  The noise bench now gives every device of the comparator its own drain-current noise,
sized by that device's `.noise` at its operating point along the evaluation (datasheets, "Input-
referred noise"), and an impulse-sensitivity estimate splits the total by device: each device's
sensitivity `h(τ)` of the decision to a small charge on it, times its density,
`σ² = Σ ∫ S(τ)/2 · h(τ)² dτ`.  At tt / 1.32 V / 125 °C, two-path (mV, groups add in power):

| group | schematic | extracted layout |
|---|---|---|
| input pair | 0.627 | 0.456 |
| latch input PMOS | 0.349 | 0.299 |
| latch cross-coupled PMOS | 0.272 | 0.225 |
| latch output resets | 0.225 | 0.192 |
| drain resets | 0.205 | 0.208 |
| latch cross-coupled NMOS | 0.092 | 0.073 |
| equaliser, tail, clock inverter | 0.024 | 0.030 |
| **all** | **0.831** | **0.659** |

The input pair alone is what section 6 and the previous bench computed (0.45–0.63 mV); the latch
adds almost as much again.  Two mechanisms, both visible in the `h(τ)` plots of the datasheets:

* **The latch input PMOS and the cross-coupled pair** conduct from about 40 ps after the clock
  edge, when the drains have fallen past their threshold; the preamplifier's gain at that moment
  (the drain difference over the input, 3–10 in section 6) is all that divides their noise, so
  a latch device with half the input pair's density contributes half its noise.
* **The output and drain resets** turn off while the clock edges ripple through (CLKB falls
  20–50 ps after CLK rises); their channel noise in those picoseconds lands on nodes the latch
  is already amplifying.  This is the resets' kT/C in its dynamic form: not the variance a reset
  leaves on a still node, but what it adds while it lets go.

The extracted layout is quieter than the schematic (0.66 against 0.83 mV) because its drains and
outputs carry 5–11 fF of wiring: more charge for the same current noise.  Both are over 0.6 mV at
the hot corners; the 95 % upper bound, which grades the row now, is over it even at typical on
the schematic.  No limit moves: the sign-off redesign (the next issue) has to cut the latch's
share (more gain before the latch turns on: more drain capacitance or a later latch turn-on), and
the resets' (release them before the preamplifier starts, or give the outputs more
capacitance), and pay for it in the energy row.

## 9. The sign-off redesign (issue 11): the tail current, and what the strike row costs

Every figure in this section was measured: on the schematic of the two-path variant with a
wiring estimate added (4 fF on each drain, 3 fF on each output, 1.5 fF on X, 3 fF on CLKB, 1 fF
on each common source; energy at ff / 1.32 V / 125 °C, the struck winning output at
ss / 1.08 V / −55 °C against 0.81 V, and the impulse-sensitivity noise estimate with every
device, `noise_isf.cir`, at ff / 1.2 V / 125 °C, the worst hot corner of the previous full grid),
or on Magic extractions of candidate layouts where it says so.  The estimate is what the
transient-noise bench measures within 0.9–1.05 (section 8).

**Why the previous design was noisy: the tail switch did not limit the current.**  With
M5 = 2 µm / 0.13 µm the common source follows the 250 fF tail capacitor, which hardly moves
(0.17 V at the end of an evaluation).  The noise-free trajectory at ff / 1.2 V / 125 °C shows the
latch outputs leaving 0 V after 134–150 ps, at a drain drop of 0.83–0.92 V, with the common source
at 0.18–0.20 V: the pair integrates in strong inversion (gm/Id 6–8) at a large current, so the
integrated charge per unit of noise is small and the latch takes over early.  A long M5 limits
the tail current (the table above: I_t = 70–213 µA over the corners with 1 µm / 0.3 µm), the pair
works at I_t/2 per side in moderate inversion (gm/Id 11–14) and integrates for longer:

| M5 per path (schematic + wiring estimate) | noise estimate (mV) | energy (fJ) | struck output (V) |
|---|---|---|---|
| 1 µm / 0.13 µm (previous) | 0.750 | 112.4 | 1.080 |
| 0.25 µm / 0.13 µm | 0.585 | 108.7 | 1.079 |
| 0.35 µm / 0.7 µm | 0.499 | 110.0 | 1.023 |
| 0.5 µm / 1.0 µm | 0.495 | 112.9 | 0.926 |
| 0.2 µm / 0.5 µm | 0.488 | 107.9 | 0.679 |

The noise falls by a third at no cost in energy; the price is paid in the strike row.  Other levers
measured at M5 = 0.35/0.7 (two-path, same bench): input pair 8 µm: 0.458 mV, 118.3 fJ (with
C_t 12 µm); 10 µm: 0.434 mV, 119.2 fJ; input pair L = 0.3 µm: worse (0.524 mV); latch input PMOS
1 µm: −6 fJ, same noise; drain wiring 4 → 7 fF: 0.461 mV but struck output 0.36 V; drain-gated
output pull-downs in place of the CLKB output resets (tried on the previous tail): 0.75 → 0.57 mV
for +18 fJ.

**What the strike row costs.**  A positive strike cuts the struck slice off; the surviving one
must pull the drains past the latch PMOS turn-on (0.515 V at ss / −55 °C) with half the tail and
half the capacitor, and the latch must then finish within the 2 ns half period at the slowest
corner.  Its capacity `(C_t/2)·V_s,f/(2Cp)` must cover that drop where `V_s,f` is smallest
(0.26 V at ss / −55 °C), so the unstruck comparator at the fast corner (`V_s,f` 0.41 V) could drop
the drains by more than `2 · 0.41/0.26 ≈ 3` times the latch threshold: **the drain swing is
rail-limited at every corner**, and the dynamic bias saves no energy in this product.  The
energy then goes as `2·Cp_eff·VDD·ΔV` with ΔV ≈ 1.17 V at ff / 1.32 V / 125 °C, where `Cp_eff`
includes the input pair's gate charge once the pair is driven into triode at the end of the
fall.  Measured by splitting the supply (same bench, 0.4/0.7 tail, 10 µm pair, 1 µm latch input):
drain resets 65.4 fJ, latch PMOS 38.1 fJ, clock inverter 15.3 fJ, tail capacitor 0.5 fJ of
119.3 fJ.  Noise wants Cp (input pair `∝ 1/(Cp·ΔV·gm/Id)`) and a late latch (the X nodes'
capacitance and the equaliser measurably delay it: removing the equaliser, with X then inside the
latch PCells, raised the estimate from 0.49 to 0.61 mV); energy wants neither; the strike wants
a large C_t and tail current, and a fast latch at ss / −55 °C.  The schematic with a wiring
estimate is optimistic for the strike: the same sizes extracted gave 0.72 V where the estimate
model gave 1.07 V.

**Extracted candidates** (Magic, kit DRC 0 and LVS match for every layout listed; two-path unless
stated; figures as above):

| floorplan | sizes (input pair, M5 total, C_t, latch input) | area (µm²) | E (fJ) | struck (V) | noise est. (mV) |
|---|---|---|---|---|---|
| previous layout, previous sizes | 6 µm, 2/0.13, 10×2, 2 µm | 390 | 154.5 | 1.07 | 0.78 |
| **previous layout, M5 1 µm / 0.3 µm (kept)** | 6, 1/0.3, 10×2, 2 | 390 | 151.5 | 0.96 | 0.60 |
| same, unhardened | | 390 | 158.5 | – | 0.60 |
| previous layout, M5 0.8 µm / 0.3 µm | 6, 0.8/0.3, 10×2, 2 | 390 | 150.7 | 0.80 | 0.58 |
| previous layout | 10 µm, 0.8/0.7, 12×2, 2 | 461 | 168.6 | 0.51 | 0.43 |
| previous layout | 6, 1/0.7, 12×2, 1 | 423 | 154.4 | 0.52 | 0.46 |
| latch stacks whole per row, tail reset beside the pair | 6, 1/0.7, 14×2, 1 | 455 | 139.0 | 0.94 | 0.53 |
| same, four-path | | 446 | 150.2 | – | 0.53 |
| same | 8, 1/0.7, 9×3, 1 | 400 | 146.3 | 0.72 | 0.49 |
| same | 10, 1/0.7, 9×3, 1 | 408 | 152.6 | 0.67 | 0.45 |
| + clock NMOS beside the tail resets, equaliser removed | 8, 1.2/0.7, 12×2, 1 | 346 | 128.0 | 0.91 | 0.61 |
| + equaliser back | 8, 2/0.5, 10×2, 2 | 330 | 149.5 | 1.00 | 0.58 |
| same, four-path / unhardened | | 398 / 330 | 181.6 / 161.1 | – | 0.53 / 0.69 |
| slices side by side through the centre, latch halves above and below | 10, 0.8/0.7, 12×2, 2 | 331 | 197.1 | 0.00 | 0.40 |
| latch as a column, slices left and right, a channel for the crossing nets | 10, 0.8/0.7, 12×2, 2 | 387 | 213.8 | −0.02 | – |

No candidate met the energy target of the issue (135 fJ) together with a noise estimate that
keeps the 95 % upper bound under 0.6 mV at every hot corner (about 0.45 mV or less), the strike
row, and the four-path's 400 µm².  The kept change is the one that improves the signed-off
two-path comparator on the energy and noise rows without a new floorplan: M5 = 1 µm / 0.3 µm
(0.5 µm per two-path slice, 0.25 µm per four-path slice).  The full grid, re-run with it
(`docs/check-report.md`), measured, after extraction and against the previous M5:

| figure (extracted) | unhardened | two-path | four-path |
|---|---|---|---|
| energy, worst (ff / 1.32 V / 125 °C, fJ) | 162.3 → 158.5 | 154.5 → 151.5 | 166.1 → 169.1 |
| points over 150 fJ, of 45 | → 3 | → 1 | → 10 |
| noise, highest 95 % upper bound (mV) | 1.01 → 0.768 | 0.976 → 0.674 | → 0.636 |
| noise points over 0.6 mV, of 12 | 10 → 5 | 10 → 5 | 10 → 3 |
| struck output, ss / 1.08 V / −55 °C (V, ≥ 0.81) | – | 1.07 → 0.96 | – |
| offset rms, 40 seeds, worst (mV) | → 4.93 | 6.0 → 4.93 | → 4.83 |
| highest clock deciding 1 mV, tt (GHz) | → 0.709 | 0.83 → 0.736 | → 0.670 |
| area (µm²) | 390.1 | 390.1 | 390.1 → 396.4 |

The four-path got worse on energy: with its 0.25 µm tail switches the router took another route
(docs/layout.md: DIM/DIP 11.05 → 12.05 fF, 0.4 µm taller).  The price of the current limiter is
speed and strike margin: the pair integrates for longer, so the decision takes longer
(two-path: 642 ps at tt / 1.2 V / 27 °C, 1.32 ns at ss / 1.08 V / −55 °C, inside the 2 ns
half period) and the struck two-path output keeps 0.15 V of margin.  What is still open is on
`spec/unmet.yaml`.  Levers left, each with a
measured hint above: a layout whose switching nets carry about half of today's 45–60 fF (the
split-latch and column floorplans tried here carried more, because the cross-coupled latch and
the crossing nets became long); a larger tail capacitor with a four-path floorplan that holds
it within 400 µm²; a latch whose hand-over to regeneration is later at the hot corners but not
slower at ss / 1.08 V / −55 °C.

## 10. Redesign I: resets gated by the preamplifier drains (issue 23)

**The circuit.**  Every device that only has to conduct during the reset half period (the output
resets, the latch equaliser, the tail-capacitor resets) is gated by the preamplifier drains
DIM/DIP instead of by CLKB: the drains are recharged to VDD by the drain resets through the whole
reset and fall during the evaluation, as in a double-tail comparator.  The clock inverter and the
net CLKB are gone; CLK drives only the drain resets MP3/MP4 and the tail switches MN5_k.  Each of
these devices is drawn as **two parallel halves, one gated by each drain**:

* *Tail resets* (MN5R_k on DIM, MN5R_kB on DIP, per path).  A reset on one drain alone carries a
  struck tail's rise (to about 5 V: PSP has no junction breakdown) through its gate capacitance onto
  that drain.  Measured on the schematic, four-path, ss / 1.08 V / −55 °C, 71 fC on VT0 with the
  resets of paths 0 and 1 on DIM: DIM stayed 45 mV above DIP 150 ps into the evaluation (0.833
  against 0.788 V) against the 1 mV input, and the struck comparator decided the wrong way; with
  a half on each drain the coupling is common mode and it decided right (1.080 V).
* *Output resets* (MN12/MN12B on OUTP, MN13/MN13B on OUTM).  One reset per output, gated by the
  drain of its own side (released as that side's pull-up starts), was measured first, on the
  extracted two-path layout of the first build (commit 5692149): at ss / 1.08 V / −55 °C the
  unstruck comparator did not decide within the half period (both outputs 0.55 V at its end).  The
  falling drain couples onto its own output through the reset's gate, which is the wrong sign, and
  the latch nodes kept 40 mV of the previous decision (XP − XM at the end of the reset; 4 mV in the
  landed design), five times the preamplifier's 8 mV signal there.  With one half on each drain
  the coupling is common mode, both outputs are released together once both drains are below the
  NMOS threshold, and the unstruck comparator decides (1.077 V) at every grid point (benches/fmax.cir's
  "decides" at 250 MHz, 45 of 45).  A four times wider equaliser also made the one-reset form
  decide (1.080 V), but struck it stayed at 0.61 V and it cost 7 fJ more.
* *Equaliser* (MN14 on DIM, MN14B on DIP, between XP and XM): on while either drain is high.

**Why self-quench was not taken** (measured before this redesign, recorded in issue 23, not re-run
here): the drains reach the bottom of their swing, the common source at 0.15–0.30 V, before the
latch has decided at every corner looked at, so a quench from the outputs saved 9 fJ of drain
energy and cost 20 fJ in its own nodes and 15 fJ of latch loading (net +26 fJ, slower, struck
output 0.14 V), and a quench from a drain-drop detector saved 21 fJ and cost 27 fJ and starved
the struck latch (0.03 V at ss / 1.08 V / −55 °C).

**What the drain gating costs the strike row.**  With clocked resets the latch input PMOS
(turning on when a drain has fallen by `|V_tp|`, 0.515 V at ss / −55 °C) started the decision.
Now the outputs are held until both drains are below the NMOS threshold (about 0.46 V there,
a drop of 0.62 V from 1.08 V), and in a struck two-path comparator only the surviving slice pulls
them there, at half the tail current.  The section-4 capacity `(C_t/2)·V_s,f/(2Cp)` is about
0.57 V with this Cp (28 fF per drain with wiring) and 12 µm of tail capacitor: short of the
0.62 V the release needs, so the surviving slice gets there only on the slow tail of its
discharge.  Measured on the extracted two-path layout of the first build (commit 5692149, the
device sizes edited in the extracted netlist, wiring unchanged; lowest struck output over the 26
strikes of the sweep at ss / 1.08 V / −55 °C against 0.81 V; energy at ff / 1.32 V / 125 °C;
noise 320 decisions at ff / 1.2 V / 125 °C):

| M5 (total) | M5R (total) | C_t | struck (V) | energy (fJ) | noise (mV) |
|---|---|---|---|---|---|
| 1 µm / 0.3 | 1.2 µm | 12 µm | 0.635 | 149.4 | – |
| 1 µm | 1.2 µm | 15 µm | 0.738 | 151.4 | – |
| 2 µm | 1.2 µm | 14 µm | 0.841 | 150.0 | 0.509 [0.442, 0.593] |
| 1 µm | 2.4 µm | 14 µm | 0.841 | 156.0 | 0.407 [0.352, 0.478] |
| **1.5 µm** | **1.8 µm** | **14 µm** | **0.899** | **152.4** | **0.440 [0.383, 0.512]** |
| 1.5 µm | 2.4 µm | 14 µm | 0.963 | 155.0 | – |
| 1 µm | 4.8 µm | 12 µm | 0.912 | 164.6 | – |

More tail current pulls the drains down faster but costs noise (the current limiter of
section 9); wider tail resets shunt more of a strike at the start to ground while the drains
are still high, at 2.5–3.5 fJ per 0.6 µm of gate on the drains; a larger C_t adds capacity.
Input pair 6 µm instead of 8 µm: 0.617 V struck (0.635 with 8 µm) for 6 fJ less; a latch
twice as strong (cross-coupled PMOS and NMOS): 0.635–0.662 V for 7–11 fJ more.  M5 1.5 µm,
M5R 1.8 µm and C_t 14 µm were taken to the layout.

**The equaliser holds the latch back.**  Laid out (commit 58f3dc6, the four output-reset halves
wired), those sizes measured 0.788 V struck at ss / 1.08 V / −55 °C (τ_f = 50 ps, at the start;
limit 0.81 V), the unstruck output only 1.063 V at the end of the evaluation there (decision
delay 1.74 ns of the 2 ns), 159.4 fJ at ff / 1.32 V / 125 °C: the wiring of the new devices
took the margin the edit study had shown.  The equaliser halves MN14/MN14B are gated by the
drains too: they short XP to XM until *both* drains are below the NMOS threshold, so they fight
the latch's regeneration on X for as long as the output resets hold the outputs.  They only have
to equalise a few fF in the 2 ns reset.  Sizes edited in that extraction (wiring unchanged;
lowest struck output over 8 strikes, td 0–150 ps at both τ_f, ss / 1.08 V / −55 °C; energy at
ff / 1.32 V / 125 °C; noise 320 decisions at ff / 1.2 V / 125 °C):

| change from the landed sizes | struck (V) | unstruck (V) | energy (fJ) | noise (mV) |
|---|---|---|---|---|
| none (M5 1.5 µm, M5R 1.8 µm, C_t 14 µm, equaliser L 0.13 µm) | 0.788 | 1.063 | 159.4 | 0.484 [0.421, 0.563] |
| M5 2 µm / 2.5 µm | 0.823 / 0.849 | 1.044 / 1.018 | 159.6 / 160.2 | – |
| M5R 2.4 µm | 0.846 | 1.061 | 162.0 | – |
| C_t 18 µm (does not fit the area) | 0.974 | 1.047 | 161.9 | – |
| output resets L 0.26 µm | 0.690 | 0.694 | 162.2 | – |
| equaliser L 0.195 / 0.26 / 0.39 µm | 0.880 / 0.962 / 0.986 | 1.079 / 1.080 / 1.080 | 160.0 / 160.6 / 161.7 | – / 0.494 [0.429, 0.575] / – |
| equaliser L 0.26 µm, M5R 1.2 µm | 0.834 | 1.080 | 158.0 | – |
| equaliser L 0.26 µm, M5 1 µm / C_t 12 µm | 0.792 / 0.794 | 1.080 / 1.080 | 161.5 / 159.0 | – |
| **equaliser L 0.26 µm, M5R 1.2 µm, M5 2 µm** | **0.927** | **1.080** | **158.2** | **0.469 [0.408, 0.547]** |

(Longer output resets hold the outputs harder: the unstruck comparator no longer decides.)
The last row was laid out first (equaliser L 0.26 µm, M5R 1.2 µm, M5 2 µm): struck 0.854 V,
157.3 fJ, but the noise at ss / 1.08 V / 125 °C, which the table above had not measured, was
0.534 mV [0.458, 0.627] (two-path) and the unhardened variant's at ff / 1.2 V / 125 °C 0.618
[0.533, 0.729]: the larger tail current ends the integration sooner.  On that extraction, edited
back to M5 1.5 µm: struck 0.782 V, noise 0.397 [0.346, 0.461] at ss / 1.08 V / 125 °C and 0.425
[0.370, 0.493] at ff / 1.2 V / 125 °C; with M5R 1.8 µm as well: 0.859 V, 0.394 [0.343, 0.457]
and 0.416 [0.362, 0.482], 159.5 fJ.  **Kept: equaliser L 0.26 µm, M5 1.5 µm, M5R 1.8 µm,
C_t 14 µm** (sizing table), laid out and measured in the table below.  None of the candidates
meets the energy row: it is on `spec/unmet.yaml`.

**Energy, split by the device group that draws it** (`python -m kusplit.sim.energysplit
--post-layout`: each device terminal on VDD through a 0 V source of its group; over whole cycles
a capacitance draws no net charge, so every femtojoule is drawn through a PMOS source),
ff / 1.32 V / 125 °C, 1 mV, two-path:

| | drain resets | latch input PMOS | clock inverter | tail capacitor gates | total |
|---|---|---|---|---|---|
| schematic, before (3d459ed) | 41.9 | 28.4 | 9.9 | 0.5 | 80.6 |
| schematic, first build (6 µm pair, 10 µm C_t) | 49.6 | 28.2 | – | 0.5 | 78.2 |
| schematic, first build (8 µm pair, 12 µm C_t) | 57.7 | 28.2 | – | 0.5 | 86.4 |
| extracted, before (3d459ed) | 63.2 | 58.4 | 29.5 | 0.4 | 151.5 |
| extracted, first build (5692149) | 90.7 | 53.8 | – | 0.5 | 145.0 |
| schematic, present sizes (equaliser L 0.26 µm, M5 1.5 µm, M5R 1.8 µm, C_t 14 µm) | 62.4 | 30.1 | – | 0.6 | 93.1 |
| extracted, present layout | 95.2 | 63.2 | – | 0.6 | 159.0 |

On the schematic the clock inverter's 9.9 fJ go and the reset gates on the drains bring 7.7 fJ
back (the drains now charge the gates of the output resets, the equaliser and the tail resets);
the 8 µm pair adds 7.2 fJ and the 12 µm capacitor 1.3 fJ.  After extraction the clock inverter
and its 11 fF of CLKB wiring took 29.5 fJ; the drain resets now draw 27.5 fJ more (gates, pair,
the wiring to the reset gates on the drain trunks).  The issue's estimate (145 → 124 fJ with a
6 µm pair, 130 fJ with 8 µm) was made on the schematic with the landed layout's extracted
capacitor network and CLKB's couplings removed; the first build measured 145.0 fJ (138.2 fJ with
the pair edited to 6 µm in the same extraction), 8–14 fJ above the estimate, about the drain
wiring and reset-gate charge the estimate did not have.  The present layout measures 159.0 fJ,
23–29 fJ above the estimate and 7.5 fJ above the layout before this redesign (151.5 fJ): what
the strike row and the decision at ss / 1.08 V / −55 °C needed after extraction went onto the
drains — the four output-reset halves (one per output had not decided), the larger tail
current and tail resets, the longer equaliser — and the drain resets now draw 95.2 fJ against
63.2 fJ before, more than the 29.5 fJ of the clock inverter they replaced.  The unhardened and
four-path variants: 165.4 and 171.3 fJ (158.5 and 169.1 before).  The energy row is further from
its limit than before; the noise row gained.

**Laid out and measured** (commit 179590d; `kusplit signoff`, then `kusplit bench --post-layout
--noise-every-variant`; every variant before and after in docs/layout.md).  Extracted, at the
CI corners: energy at ff / 1.32 V / 125 °C 159.0 fJ two-path (151.5 before), 165.4 unhardened,
171.2 four-path — the row fails, by more than before; noise, highest 95 % bound 0.560 mV
two-path (tt / 1.32 V / 125 °C; 0.674 before, at ff / 1.2 V / 125 °C, now 0.490), 0.549
four-path, 0.632 unhardened (ff / 1.2 V / 125 °C, the one CI point that fails); strike row
0.862 V at ss / 1.08 V / −55 °C (τ_f = 50 ps at the start of the evaluation, the worst of the
26 strikes; limit 0.81 V); decision delay at ss / 1.08 V / −55 °C 1.55 ns (1.32 ns before): the
outputs are released only once both drains are below the NMOS threshold.  The issue's estimate
(130–136 fJ, 0.46–0.49 mV) was made before the output resets needed halves on both drains and
before the strike row's sizes; the noise came out at or below it, the energy 23–29 fJ above it.

**The merged-tails fault.**  On the extracted two-path netlist (VT1 renamed VT0), swept over
the 13 strike times at both τ_f at all 45 grid points, it fails the strike row at 3 of them:
ss / 1.08 V / −55 °C at 12 of the 26 strikes (td 50–300 ps at τ_f = 50 ps, 0–250 ps at 100 ps;
lowest 0.112 V at td 150 ps, τ_f = 50 ps; at the start only with τ_f = 100 ps, 0.674 V),
ss / 1.2 V / −55 °C at 4 (td 100–200 ps; lowest 0.651 V against 0.90 V) and ss / 1.08 V / 27 °C at
one (td 150 ps, τ_f = 50 ps, 0.768 V against 0.81 V).  CI strikes it at ss / 1.08 V / −55 °C at
td 0, 100 and 200 ps (0.31 and 0.26 V at τ_f = 50 ps, 0.16 V at 100 ps): caught.  On the schematic, with these sizes, it passes at all
45 grid points, swept over the 13 strike times at both τ_f (lowest 1.078 V, ff / 1.08 V / 125 °C):
without the drains' wiring one merged tail still pulls them far enough.  The design is not
weakened to catch it; the schematic's fault is on `spec/unmet.yaml` as not caught.
