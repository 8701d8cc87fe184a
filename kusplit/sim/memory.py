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
the preamplifier's gain (about 10 at the latch turn-on, docs/hand-analysis.md).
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
KEYS = ("win_min", "lose_max", "rst_out_max", "rst_drain_min", "rst_vt_max", "rst_x_max",
        "ncheck_done", "vddv")


def run(variant: str, op: ng.OpPoint, work: Path) -> dict:
    """One run of benches/memory.cir on the netlist the benches use (schematic or extracted)."""
    op = ng.OpPoint(op.corner, op.vdd, op.temp, op.mismatch, op.seed,
                    {**op.params, "npath": nl.VARIANTS[variant], "nwarm": NWARM, "ncheck": NCHECK})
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
    if r["rst_x_max"] > FULL_X_V:
        out.append(f"|XP - XM| was {r['rst_x_max'] * 1e3:.2f} mV after reset > {FULL_X_V * 1e3:g} mV")
    return out
