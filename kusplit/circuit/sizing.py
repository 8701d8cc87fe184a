"""The sizing table: every device size of the comparator, with its reason.

Widths are the *unhardened* totals.  Rows marked `split` belong to a tail path
(or preamplifier slice) and are divided by the number of paths, so the three
variants carry the same total width and behave the same at nominal.  The
reasons are worked in docs/hand-analysis.md.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import kit


@dataclass(frozen=True)
class Size:
    role: str
    model: str
    w_um: float      # total width, unhardened
    l_um: float
    split: bool      # divided among the tail paths / preamplifier slices
    reason: str
    finger_um: float = 1.0   # width of one gate finger (ng = W / finger)
    halves: bool = False     # drawn as two parallel halves, one gated by each preamplifier drain


SIZING = {
    # --- preamplifier -----------------------------------------------------------------
    "MIN": Size("input pair (each side)", kit.NMOS, 8.0, 0.2, True,
                "Pelgrom with the kit's 3.9 mV.um per device: pair sigma = sqrt(2)*3.9/sqrt(8*0.2) "
                "= 4.4 mV, leaving room in the 10 mV row for the latch and for the 40-sample "
                "estimate.  8 um (6 um before the drain-gated resets): the noise row is graded by "
                "the 95 % upper bound of 320 decisions (about +16-21 % over the fitted sigma), and the "
                "estimate with the landed layout's extracted network was 0.52 mV with 6 um against "
                "0.48 mV with 8 um at ff/1.2 V/125 C for about 6 fJ more at ff/1.32 V/125 C "
                "(docs/hand-analysis.md section 10).  Split: each slice keeps its share and its own "
                "common source, so a struck slice cannot cut off the others.  1 um fingers give an "
                "even finger count (ABBA) down to the quarter slice (2 um per side).", 1.0),
    "MRST": Size("drain reset PMOS (gate CLK)", kit.PMOS, 1.0, 0.13, False,
                 "Recharges the preamplifier drains in the half period at ss/1.08 V/125 C with "
                 "large margin; small so its drain and Miller capacitance stay a minor part of Cp.  "
                 "(0.6 um saves about 1.6 fJ on a fixed extracted layout, but the routing it led to "
                 "cost more than that on the four-path layout: kept at 1 um.)"),
    "M5": Size("tail switch M5 (gate CLK)", kit.NMOS, 1.5, 0.3, True,
               "A current limiter, not a switch: the pair integrates with the tail current it "
               "passes, in moderate inversion, for longer before the latch takes over "
               "(docs/hand-analysis.md sections 1 and 9; 2 um / 0.13 um gave 0.78 mV where 1 um / 0.3 um "
               "gave 0.60 mV, noise estimate, extracted two-path at ff/1.2 V/125 C).  1.5 um with "
               "the drain-gated resets (section 10): the output resets release only once both "
               "drains are below the NMOS threshold, so the surviving slice of a struck two-path "
               "comparator must pull the drains down at ss/1.08 V/-55 C.  Measured on the extracted "
               "two-path layouts (sizes edited in the extraction; equaliser L 0.26 um): 2 um with "
               "M5R 1.2 um, laid out, struck 0.854 V at ss/1.08 V/-55 C but noise 0.534 mV "
               "[0.458, 0.627] at ss/1.08 V/125 C; 1.5 um with M5R 1.8 um on the same extraction "
               "0.859 V and 0.394 mV [0.343, 0.457] (ff/1.2 V/125 C 0.416 against 0.483), for "
               "2.2 fJ more at ff/1.32 V/125 C.  A quarter (0.375 um) is above W_min."),
    "M5R": Size("tail capacitor reset (two halves, gates DIM and DIP)", kit.NMOS, 1.8, 0.13, True,
                "Empties C_tail to VSS in the reset half period, gated by the preamplifier drains "
                "(high all through the reset).  Drain-gated, the resets stay on for the first "
                "100-200 ps of the evaluation and shunt part of a strike there to ground: wider "
                "resets raise the struck output (extracted two-path, commit 58f3dc6, M5 1.5 um, "
                "equaliser L 0.13 um: 0.788 V with 1.8 um, 0.846 V with 2.4 um; with M5 1.5 um and "
                "the equaliser at L 0.26 um on a later extraction 0.859 V with 1.8 um, 0.782 V with "
                "1.2 um) at about 2.5 fJ per 0.6 um of gate on the drains at ff/1.32 V/125 C.  "
                "Two halves per path, one on each drain: a half on "
                "one drain alone carried a struck quarter tail's rise (to about 5 V, PSP has no "
                "breakdown) through its gate capacitance onto that drain, 45 mV against the 1 mV "
                "input, and flipped the struck four-path decision at ss/1.08 V/-55 C (schematic); "
                "one half per drain makes that coupling common mode.  A half of a quarter path is "
                "0.225 um (the layout adds the source/drain contacts the kit PCell leaves out at "
                "that width; docs/layout.md) (docs/hand-analysis.md section 10).",
                halves=True),
    "CT": Size("tail MOS capacitor (NMOS, gate VDD, n+ channel on the tail)", kit.NMOS, 14.0, 2.0, True,
               "Sets the drain drop: C_tail*V_s,final = 2*Cp*dV_CM.  Sized so that ONE surviving half "
               "still pulls the drains past the latch turn-on and the drain-gated output resets' "
               "release (the NMOS threshold) within the half period at ss/1.08 V/-55 C, struck at the "
               "harder tau_f and at the worst time of the first 600 ps of the evaluation.  Measured on "
               "the extracted two-path layout of commit 58f3dc6 (sizes edited; M5 1.5 um, M5R 1.8 um, "
               "equaliser L 0.26 um): lowest struck output 0.794 V with 12 um, 0.962 V with 14 um, "
               "for 1.5 fJ more at ff/1.32 V/125 C (10 um had been enough with clocked resets: "
               "0.96 V); 18 um gave 0.974 V with the short equaliser but would not fit the 400 um^2.  NMOS "
               "inversion capacitor: linear over the tail's 0-0.4 V (a PMOS with p+ on the tail gives "
               "3-11 fF per 4 um^2 there) and the tail then carries only n+ diffusion, which can only "
               "be pulled down (docs/hand-analysis.md).  Drawn in 3.5 um fingers (one finger per path "
               "in the four-path variant).", 3.5),
    # --- latch ------------------------------------------------------------------------
    "MLIN": Size("latch input PMOS (gates on preamp drains)", kit.PMOS, 2.0, 0.13, False,
                 "Turns on as the drains fall; its gate is part of Cp.  4 um gave more Cp (noise) but "
                 "the extracted layout already adds about 8 fF of wiring per drain: at 2 um the "
                 "extracted two-path comparator measured 0.49 mV noise (.noise estimate, tt/1.32 V/125 C), "
                 "12 fJ less per comparison at ff/1.32 V/-55 C and a struck drain drop of 0.81 V instead "
                 "of 0.59 V at ss/1.08 V/-55 C (less Cp for the surviving tail path to discharge).  1 um was tried after layout "
                 "(5 fJ less at ff/1.32 V/-55 C) but the struck two-path output at ss/1.08 V/-55 C fell "
                 "to 0.59 V (limit 0.81 V): the latch resolves too late.", 0.5),
    "MLP": Size("latch cross-coupled PMOS", kit.PMOS, 1.0, 0.13, False,
                "Regeneration; in series with the latch input PMOS.  0.6 um would save 2.5 fJ but "
                "the struck two-path output at ss/1.08 V/-55 C fell to 0.86 V (limit 0.81 V): kept.  "
                "Fingers of 0.5 um, as the latch input PMOS it shares a PCell with.", 0.5),
    "MLN": Size("latch cross-coupled NMOS", kit.NMOS, 0.5, 0.13, False,
                "Regeneration; sized for PMOS/NMOS strength balance of the latch inverters.", 0.25),
    "MLEQ": Size("latch node equaliser NMOS between XP and XM (two halves, gates DIM and DIP)", kit.NMOS, 0.4, 0.26, False,
                 "XP/XM float during reset; the extracted layout kept the previous decision on them "
                 "and alternated its answers at +-2 mV.  Shorting them in reset removes the memory "
                 "without a static current (a PMOS reset to VDD would fight the output reset).  "
                 "Two 0.2 um halves in parallel, one gated by each drain: on all through the reset "
                 "and on in the evaluation until both drains have fallen below the NMOS threshold, "
                 "fighting the latch's regeneration on X all that time.  It only has to equalise a "
                 "few fF in the 2 ns reset, so it is drawn long: L 0.26 um raised the lowest struck "
                 "output of the extracted two-path layout (commit 58f3dc6, sizes edited) at "
                 "ss/1.08 V/-55 C from 0.788 V (0.13 um) to 0.962 V (0.195 um: 0.880 V, 0.39 um: "
                 "0.986 V) and the unstruck output there from 1.063 to 1.080 V, for 1.1 fJ of gate "
                 "charge on the drains at ff/1.32 V/125 C; the noise at ff/1.2 V/125 C 0.494 mV "
                 "[0.429, 0.575] against 0.484 [0.421, 0.563].  0.15 um halves broke Metal1 spacing "
                 "M1.b at the gate contacts.",
                 halves=True),
    "MLR": Size("latch output reset NMOS (two halves per output, gates DIM and DIP)", kit.NMOS, 0.3, 0.13, False,
                "Holds the outputs at VSS during reset: empties about 10 fF in far less than the 2 ns "
                "reset half period even at ss/1.08 V/-55 C.  Two 0.15 um halves per output, one on "
                "each drain, released once both drains have fallen below the NMOS threshold.  One "
                "reset per output on the drain of its own side (released as that side's pull-up "
                "starts) was measured first: on the extracted two-path layout at ss/1.08 V/-55 C the "
                "falling drain coupled onto its own output through the reset's gate and the latch "
                "nodes kept 40 mV of the last decision, and the unstruck comparator did not decide "
                "within the half period (0.55 V on both outputs); with a halve on each drain the "
                "coupling is common mode and it decides (1.08 V) (docs/hand-analysis.md section 10).  "
                "0.15 um is the kit's minimum width.", halves=True),
}


class SizeError(ValueError):
    pass


def check(table: dict = SIZING, paths: int = 1) -> None:
    """Refuse sizes the kit or the physics cannot have, with one clear message."""
    for name, s in table.items():
        if s.model not in kit.DEVICES:
            raise SizeError(f"{name}: model {s.model} is not one of {', '.join(kit.DEVICES)}")
        if not s.w_um > 0 or not s.l_um > 0:
            raise SizeError(f"{name}: W and L must be positive (W={s.w_um} um, L={s.l_um} um)")
        if s.l_um < kit.L_MIN_UM - 1e-9:
            raise SizeError(f"{name}: L={s.l_um} um is below the kit minimum {kit.L_MIN_UM} um")
        w = (s.w_um / paths if s.split else s.w_um) / (2 if s.halves else 1)
        if w < kit.W_MIN_UM - 1e-9:
            part = "per half" if s.halves else "per path"
            raise SizeError(f"{name}: W={w:g} um {part} is below the kit minimum {kit.W_MIN_UM} um")
        if s.l_um > kit.L_MAX_UM or w > kit.W_MAX_UM * 64:
            raise SizeError(f"{name}: size outside the model's range")
