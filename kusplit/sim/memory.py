"""Memory from cycle to cycle (benches/memory.cir): the input alternates +1 mV, -1 mV, ...
from one evaluation to the next, and every node the drain-gated resets clear must be cleared
by the end of each reset half-period.

A comparator passes at an operating point when, over the checked cycles of both copies,
  every decision is right:  winning output >= WIN_FRAC*VDD, losing output <= LOSE_FRAC*VDD
  (the thresholds of "decides" in benches/fmax.cir), and
  every reset is complete:  outputs <= FULL_OUT*VDD, preamplifier drains >= FULL_DRAIN*VDD,
  tail nodes <= FULL_VT*VDD, and |XP - XM| <= FULL_X_V.
The reset limits are tighter than fmax.cir's (0.1 / 0.9 VDD there): a residue is memory.
|XP - XM| is held to 1 mV, the input itself, although it reaches the input only divided by
the preamplifier's gain (about 7-10 at the latch turn-on, docs/hand-analysis.md).  On the
extracted layouts at ss/1.08 V/-55 C it fails (4.4-4.9 mV after a full decision: the
equaliser is in weak inversion there, its source and drain near the PMOS threshold); it is
listed on spec/unmet.yaml (check memory_x_extracted) and its test asserts that it still fails.

What that residue does to the next decision is measured directly by the sign test: +1 mV in
the even evaluations (a full decision, which leaves the residue) and -SIGN_VD (20 uV, fifty times
less) in the odd ones, copy B the opposite signs, at ss/1.08 V/-55 C, where 20 uV does not take
the outputs to the rails within the evaluation; every winning output must end above every losing
one (sign_verdict): the previous decision, opposing the present input, must not win.
"""
from __future__ import annotations

from pathlib import Path

from ..circuit import netlist as nl
from . import benches as B
from . import ngspice as ng

FULL_OUT = 0.01
FULL_DRAIN = 0.99
FULL_VT = 0.01
FULL_X_V = 1e-3
NWARM, NCHECK = 2, 6          # cycles after the DC point before checking; cycles checked
VD = 1e-3                     # V, the input of every evaluation (of the even ones in the sign test)
SIGN_VD = 20e-6               # V, the sign test's input in the odd evaluations
KEYS = ("win_min", "lose_max", "rst_out_max", "rst_drain_min", "rst_vt_max", "rst_x_max",
        "ncheck_done", "vddv")


def run(variant: str, op: ng.OpPoint, work: Path, vd2: float = VD) -> dict:
    """One run of benches/memory.cir on the netlist the benches use (schematic or extracted):
    +VD in even evaluations, -vd2 in odd ones (copy B the opposite signs)."""
    extra = {"vd": f"{VD:g}", "vd2": f"{vd2:g}"}
    op = ng.OpPoint(op.corner, op.vdd, op.temp, op.mismatch, op.seed,
                    {**op.params, "npath": nl.VARIANTS[variant], "nwarm": NWARM, "ncheck": NCHECK, **extra})
    r = ng.run("memory.cir", work, B.netlist(variant), op)
    return {**{k: r[k] for k in KEYS if k in r}, "cpu_s": r["cpu_s"]}


def verdict(r: dict) -> list[str]:
    """What fails (empty: the point passes).  A missing figure or a short run fails."""
    missing = [k for k in KEYS if k not in r]
    if missing:
        return [f"memory bench printed no {', '.join(missing)}"]
    if int(round(r["ncheck_done"])) != NCHECK:
        return [f"memory bench checked {r['ncheck_done']:g} cycles, not {NCHECK}"]
    v = r["vddv"]
    out = []
    if r["win_min"] < B.WIN_FRAC * v:
        out.append(f"a winning output ended at {r['win_min']:.3f} V < {B.WIN_FRAC:g}*VDD")
    if r["lose_max"] > B.LOSE_FRAC * v:
        out.append(f"a losing output ended at {r['lose_max']:.3f} V > {B.LOSE_FRAC:g}*VDD")
    if r["rst_out_max"] > FULL_OUT * v:
        out.append(f"an output was at {r['rst_out_max'] * 1e3:.1f} mV after reset > {FULL_OUT:g}*VDD")
    if r["rst_drain_min"] < FULL_DRAIN * v:
        out.append(f"a drain was at {r['rst_drain_min']:.4f} V after reset < {FULL_DRAIN:g}*VDD")
    if r["rst_vt_max"] > FULL_VT * v:
        out.append(f"a tail node was at {r['rst_vt_max'] * 1e3:.1f} mV after reset > {FULL_VT:g}*VDD")
    if x_failure(r):
        out.append(x_failure(r))
    return out


def x_failure(r: dict) -> str | None:
    """The |XP - XM| term's failure line, if it fails (verdict holds it among the others)."""
    if "rst_x_max" in r and r["rst_x_max"] > FULL_X_V:
        return f"|XP - XM| was {r['rst_x_max'] * 1e3:.2f} mV after reset > {FULL_X_V * 1e3:g} mV"
    return None


def sign_verdict(r: dict) -> list[str]:
    """The sign test (run with vd2 = SIGN_VD): every winning output ended above every losing one
    over the checked cycles of both copies.  A missing figure or a short run fails."""
    missing = [k for k in ("win_min", "lose_max", "ncheck_done") if k not in r]
    if missing:
        return [f"memory bench printed no {', '.join(missing)}"]
    if int(round(r["ncheck_done"])) != NCHECK:
        return [f"memory bench checked {r['ncheck_done']:g} cycles, not {NCHECK}"]
    if not r["win_min"] > r["lose_max"]:
        return [f"a winning output ({r['win_min']:.4f} V) did not end above a losing one "
                f"({r['lose_max']:.4f} V): the previous decision won"]
    return []
