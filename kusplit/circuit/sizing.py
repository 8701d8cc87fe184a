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
    "M5": Size("tail switch M5 (gate CLK)", kit.NMOS, 1.0, 0.3, True,
               "A current limiter, not a switch: the pair integrates with the tail current it "
               "passes (I_t 70-213 uA over the corners of the hand analysis, docs/hand-analysis.md "
               "sections 1 and 9), in moderate inversion (gm/Id 11-14 at I_t/2 per side instead of "
               "6-8 with the 2 um / 0.13 um switch, whose tail "
               "followed the capacitor at Vs = 0.1-0.2 V), for longer before the latch takes over.  "
               "Extracted two-path layout at ff/1.2 V/125 C: impulse-sensitivity noise estimate "
               "0.78 -> 0.60 mV, energy at ff/1.32 V/125 C 154.5 -> 151.5 fJ, struck output at "
               "ss/1.08 V/-55 C 1.07 -> 0.96 V (limit 0.81 V).  W/L 0.8/0.3 gave 0.58 mV but 0.80 V "
               "struck (too little margin); L 0.5-0.7 limits harder but widens the tail row beyond "
               "the four-path layout's 400 um^2.  A quarter (0.25 um) is above W_min."),
    "M5R": Size("tail capacitor reset (two halves, gates DIM and DIP)", kit.NMOS, 1.2, 0.13, True,
                "Empties C_tail to VSS in the reset half period, gated by the preamplifier drains "
                "(high all through the reset).  Two halves per path, one on each drain: a half on "
                "one drain alone carried a struck quarter tail's rise (to about 5 V, PSP has no "
                "breakdown) through its gate capacitance onto that drain, 45 mV against the 1 mV "
                "input, and flipped the struck four-path decision at ss/1.08 V/-55 C (schematic); "
                "one half per drain makes that coupling common mode.  1.2 um so that a half of a "
                "quarter path is 0.15 um, the kit's minimum width.  Drain-gated, the resets stay on "
                "for the first 100-200 ps of the evaluation and carry part of a strike's charge to "
                "ground (docs/hand-analysis.md section 10).", halves=True),
    "CT": Size("tail MOS capacitor (NMOS, gate VDD, n+ channel on the tail)", kit.NMOS, 12.0, 2.0, True,
               "Sets the drain drop: C_tail*V_s,final = 2*Cp*dV_CM.  Sized so that ONE surviving half "
               "still pulls the drains past the latch turn-on within the half period at "
               "ss/1.08 V/-55 C, struck at the harder tau_f and at the worst time of the first 600 ps "
               "of the evaluation: the drain-gated tail resets stay on for the first 100-200 ps and "
               "take part of the surviving path's charge, so 10 um (enough with clocked resets: "
               "0.96 V extracted) gave 0.78 V with the landed extracted network and 12 um 0.97 V "
               "(docs/hand-analysis.md section 10).  NMOS "
               "inversion capacitor: linear over the tail's 0-0.4 V (a PMOS with p+ on the tail gives "
               "3-11 fF per 4 um^2 there) and the tail then carries only n+ diffusion, which can only "
               "be pulled down (docs/hand-analysis.md).  Drawn in 3 um fingers (one finger per path "
               "in the four-path variant).", 3.0),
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
    "MLEQ": Size("latch node equaliser NMOS between XP and XM (two halves, gates DIM and DIP)", kit.NMOS, 0.4, 0.13, False,
                 "XP/XM float during reset; the extracted layout kept the previous decision on them "
                 "and alternated its answers at +-2 mV.  Shorting them in reset removes the memory "
                 "without a static current (a PMOS reset to VDD would fight the output reset).  "
                 "Two 0.2 um halves in parallel, one gated by each drain: on all through the reset, "
                 "off once both drains have fallen by about a threshold, which is when the latch "
                 "input PMOS turn on.  It only has to equalise a few fF in the 2 ns reset; its gates "
                 "load the drains (0.15 um halves broke Metal1 spacing M1.b at the gate contacts).",
                 halves=True),
    "MLR": Size("latch output reset NMOS (gate: the drain of its own side)", kit.NMOS, 0.3, 0.13, False,
                "Holds the outputs at VSS during reset: empties about 10 fF in far less than the 2 ns "
                "reset half period even at ss/1.08 V/-55 C.  OUTP's reset is gated by DIM, the drain "
                "whose fall turns on OUTP's pull-up (MP6): the output is released as its pull-up "
                "starts, and the other output stays held while its drain is the higher one (gated "
                "by the other side's drain it would fight the decision).  0.3 um: its gate loads "
                "a drain and its drain the output, both charged every cycle."),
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
