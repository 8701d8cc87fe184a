"""One function per bench deck: write its parameters, run it, return its figures.

Every figure comes from an ngspice `meas`/`print` line of a deck in benches/;
Python only converts units and applies the documented formula (charge x VDD,
trnoise sizing from the .noise density).  Netlists come from
kusplit.circuit.netlist; the two planted faults are made here by editing the
generated text (never the generator):

  merged      the generator's split='merged' (tail nodes of the paths tied,
              net VT), with VT renamed VT0 so the strike lands on the merged
              tail through the same probe xa.x1.vt0 (a pure rename of one net)
  mn1_finger  one finger of the first INP-side input device (MN1 or MN1_0)
              dropped: w minus one finger width, ng minus one
"""
from __future__ import annotations

import re
from pathlib import Path

from ..circuit import netlist as nl
from ..circuit.sizing import SIZING
from . import ngspice as ng

Q_STRIKE = 71e-15       # C, the brief's deposited charge
Q_TOL = 0.01            # the strike bench fails unless it integrates back within 1 %
TAU_F = 100e-12         # s; tau_r = tau_f/5 (see docs/datasheet-*.md for the reason)
NT_NOISE = 4.9731e-12   # s, the previous bench's trnoise grid, incommensurate with the clock edges
FAULTS = ("merged", "mn1_finger")


class BenchError(RuntimeError):
    pass


# Netlists that replace the schematic (post-layout runs: variant -> extracted SPICE).
_SOURCE: dict = {}


def use_netlists(netlists: dict | None) -> None:
    """Run the benches on these netlists (e.g. extracted layouts) instead of the schematic;
    None goes back to the schematic.  Planted faults always edit the schematic."""
    _SOURCE.clear()
    _SOURCE.update(netlists or {})


def netlist(variant: str, fault: str | None = None) -> str:
    """The netlist the benches simulate: the schematic, an extracted layout (use_netlists) or a
    planted fault (an edit of the schematic)."""
    if fault is None:
        return _SOURCE[variant] if variant in _SOURCE else nl.write(variant)
    if fault == "merged":
        return re.sub(r"\bVT\b", "VT0", nl.write(variant, split="merged"))
    if fault == "mn1_finger":
        text = nl.write(variant)
        fw = SIZING["MIN"].finger_um
        pat = re.compile(r"^(XMN1(?:_0)?) (.*) w=([0-9.]+)u (l=\S+) ng=(\d+)$", re.M)
        m = pat.search(text)
        if not m or int(m.group(5)) < 2:
            raise BenchError("mn1_finger: no multi-finger MN1 line in the netlist")
        w = float(m.group(3)) - fw
        line = f"{m.group(1)} {m.group(2)} w={w:g}u {m.group(4)} ng={int(m.group(5)) - 1}"
        return text[:m.start()] + line + text[m.end():]
    raise BenchError(f"unknown fault '{fault}' (choose one of: {', '.join(FAULTS)})")


def energy(variant, op: ng.OpPoint, work: Path, fault=None, ncyc: int = 4) -> dict:
    r = ng.run("energy.cir", work, netlist(variant, fault), op)
    vdd = r["vdd_v"]
    return {"e_fj": r["q_vdd"] * vdd / ncyc * 1e15,
            "e_clk_fj": r["q_clk"] * vdd / ncyc * 1e15,
            "e_clk_vi_fj": r["e_clk_vi"] / ncyc * 1e15}


def strike(variant, op: ng.OpPoint, work: Path, pol: int = 1, fault=None) -> dict:
    """Strike of the second evaluation on tail node vt0; pol=+1 raises the node."""
    op = ng.OpPoint(op.corner, op.vdd, op.temp, op.mismatch, op.seed,
                    {**op.params, "pol": pol, "tauf": f"{TAU_F:g}", "qset": f"{Q_STRIKE:g}"})
    r = ng.run("strike.cir", work, netlist(variant, fault), op)
    vdd = r["vdd_v"]
    q = r["qset_int"] * pol     # the source's charge, signed by the strike direction
    return {"pol": pol, "q_fc": q * 1e15, "q_ok": abs(q - Q_STRIKE) <= Q_TOL * Q_STRIKE,
            "out_win_v": r["outp_s"], "out_lose_v": r["outm_s"],
            "out_win_ref_v": r["outp_n"], "out_lose_ref_v": r["outm_n"],
            "drop_cm_v": vdd - r["cm_s_end"], "drop_cm_ref_v": vdd - r["cm_n_end"],
            "e_cycle_fj": -r["qdd_s"] * vdd * 1e15, "e_cycle_ref_fj": -r["qdd_n"] * vdd * 1e15,
            "vt0_max_v": r["vt0_max"], "vdd": vdd,
            "wave": str(Path(work) / "strike_wave.txt")}


def input_device() -> dict:
    s = SIZING["MIN"]
    return {"win": f"{s.w_um:g}u", "lin": f"{s.l_um:g}u", "ngin": round(s.w_um / s.finger_um)}


def noise_ac(variant, op: ng.OpPoint, work: Path, fault=None) -> dict:
    """.noise of one input device at the integration operating point; trnoise sizing."""
    op = ng.OpPoint(op.corner, op.vdd, op.temp, params={**op.params, **input_device()})
    r = ng.run("noise_ac.cir", work, netlist(variant, fault), op)
    en = r["en_spot"]                                  # V/sqrt(Hz), one device, 1 GHz
    na = en / (2 * NT_NOISE) ** 0.5                    # trnoise rms on grid NT_NOISE
    tint = r["tint"]
    return {"en_nv": en * 1e9, "en_100m_nv": r["en_100m"] * 1e9, "en_10g_nv": r["en_10g"] * 1e9,
            "tint_ps": tint * 1e12, "vs_op_v": r["vs_op"], "id_op_ua": r["id_op"] * 1e6,
            "na_mv": na * 1e3, "nt_ps": NT_NOISE * 1e12,
            # integrator estimate: differential density 2*en^2 over bandwidth 1/(2*tint)
            "sigma_est_mv": (2 * en * en / (2 * tint)) ** 0.5 * 1e3,
            "spectrum": str(Path(work) / "noise_spectrum.txt")}


def noise_trnoise(variant, op: ng.OpPoint, work: Path, vd_mv: float, na_mv: float, ncyc: int,
                  fault=None) -> dict:
    """The previous noise bench (benches/noise_trnoise.cir): TRNOISE on the two inputs only,
    sized from noise_ac (); not reproducible (ngspice 45 ignores every seed of TRNOISE).  Kept
    for the one-run comparison with the present bench, never graded."""
    op = ng.OpPoint(op.corner, op.vdd, op.temp,
                    params={**op.params, "vd": f"{vd_mv:.6g}m", "na": f"{na_mv:.6g}m",
                            "nt": f"{NT_NOISE:g}", "ncyc": ncyc})
    r = ng.run("noise_trnoise.cir", work, netlist(variant, fault), op)
    if int(r["n_tot"]) != ncyc:
        raise BenchError(f"noise_trnoise: {int(r['n_tot'])} decisions read, {ncyc} asked")
    return {"vd_mv": vd_mv, "n_one": int(r["n_one"]), "n_tot": int(r["n_tot"]),
            "vn_rms_mv": r["vn_rms"] * 1e3, "cpu_s": r["cpu_s"]}


def offset(variant, op: ng.OpPoint, work: Path, fault=None) -> dict:
    """Trip point in the periodic steady state (successive approximation, one transient).
    With op.mismatch: one Monte Carlo sample; without: the systematic offset."""
    r = ng.run("offset.cir", work, netlist(variant, fault), op)
    if r["t_end"] < r["t_stop"] * (1 - 1e-6):
        raise BenchError(f"offset: transient ended at {r['t_end']:.4g} s of {r['t_stop']:.4g} s")
    return {"seed": op.seed, "vos_mv": r["vos"] * 1e3, "res_mv": r["vos_res"] * 1e3}


# ---- speed: decision delay and the highest clock (benches/delay.cir, benches/fmax.cir) ----
# The thresholds of "decides" as the header of benches/fmax.cir defines them (fractions of VDD).
WIN_FRAC = 0.75         # winning output at the end of the evaluation half-period, at least
LOSE_FRAC = 0.25        # losing output there, at most
RST_OUT_FRAC = 0.1      # every output at the end of the reset half-period, at most
RST_DRAIN_FRAC = 0.9    # every preamplifier drain there, at least
TR_CLK = 50e-12         # s, the decks' clock edges (PULSE tr = tf)
EDGE1 = 4.95e-9         # s, start of the second rising clock edge (noise_traj.cir's t_dec counts from it)
FMAX_PERIODS = (0.25e-9, 4e-9)   # s, the bracket of the bisection over the clock period
FMAX_STEPS = 10                  # bisection steps (a count, never a time budget)
FMAX_CONFIRM = (1.1, 1.5)        # the period found times these must also decide (monotone)


def delay(variant, op: ng.OpPoint, work: Path, fault=None, tclk: float | None = None) -> dict:
    """Decision delay (benches/delay.cir): clock 50 % to the winning output at 0.75*VDD, 1 mV,
    in the periodic steady state (evaluation 2).  The figure is the slower of +1 mV and -1 mV.
    tclk: clock period (default the deck's 250 MHz)."""
    if tclk is not None:
        op = ng.OpPoint(op.corner, op.vdd, op.temp, op.mismatch, op.seed,
                        {**op.params, "tclk": f"{tclk:.6g}"})
    r = ng.run("delay.cir", work, netlist(variant, fault), op)
    vdd, tc = r["vddv"], r["tc"]
    for side, win, lose in (("a", "a_win", "a_lose"), ("b", "b_win", "b_lose")):
        d = r[f"d_{side}"]
        if not 0 < d < tc / 2:
            raise BenchError(f"delay: copy {side.upper()} crossed 0.75*VDD {d * 1e12:.1f} ps after the "
                             f"edge, outside the evaluation half-period ({tc / 2 * 1e12:.0f} ps) at {op.tag}")
        if r[win] < WIN_FRAC * vdd or r[lose] > LOSE_FRAC * vdd:
            raise BenchError(f"delay: copy {side.upper()} did not decide at {op.tag} (winner "
                             f"{r[win]:.3f} V, loser {r[lose]:.3f} V at the end of the evaluation)")
    return {"t_delay_ps": max(r["d_a"], r["d_b"]) * 1e12,
            "t_pos_ps": r["d_a"] * 1e12, "t_neg_ps": r["d_b"] * 1e12,
            "t_prev_ps": max(r["d1_a"], r["d1_b"]) * 1e12,
            "t_first_ps": max(r["d0_a"], r["d0_b"]) * 1e12,
            "tclk_ns": tc * 1e9, "vdd": vdd}


def decision_time(variant, op: ng.OpPoint, work: Path, fault=None) -> dict:
    """The noise bench's own decision time (benches/noise_traj.cir at 1 mV, about zero): the
    outputs of the second evaluation split by VDD/2, from the clock's 50 % point.  An
    independent deck and criterion, the cross-check of delay()."""
    op = ng.OpPoint(op.corner, op.vdd, op.temp, params={**op.params, "vd": "0", "vstep": "1m"})
    r = ng.run("noise_traj.cir", work, netlist(variant, fault), op)
    return {"t_dec_ps": (r["t_dec"] - EDGE1 - TR_CLK / 2) * 1e12}


def decides(r: dict) -> bool:
    """benches/fmax.cir's figures against the definition in its header."""
    v = r["vddv"]
    return (r["win_min"] >= WIN_FRAC * v and r["lose_max"] <= LOSE_FRAC * v
            and r["rst_out_max"] <= RST_OUT_FRAC * v and r["rst_drain_min"] >= RST_DRAIN_FRAC * v)


def clock_point(variant, op: ng.OpPoint, work: Path, tclk: float, fault=None) -> dict:
    """One run of benches/fmax.cir at clock period tclk: does the comparator decide 1 mV?"""
    op = ng.OpPoint(op.corner, op.vdd, op.temp, op.mismatch, op.seed,
                    {**op.params, "tclk": f"{tclk:.6g}"})
    r = ng.run("fmax.cir", work, netlist(variant, fault), op)
    if abs(r["tc"] / tclk - 1) > 1e-4:          # the deck prints 6 digits
        raise BenchError(f"fmax.cir ran at {r['tc']:g} s, asked {tclk:g} s")
    return {"tclk_ps": tclk * 1e12, "decides": decides(r), "vdd": r["vddv"],
            **{k: r[k] for k in ("win_min", "lose_max", "rst_out_max", "rst_drain_min")}}


def bisect_period(at, t_lo: float, t_hi: float, steps: int) -> dict:
    """Shortest clock period at which at(t) -> True, by `steps` halvings of [t_lo, t_hi]
    (at(t_hi) must be True; if at(t_lo) is True the answer is only bounded: t_lo)."""
    if not at(t_hi):
        raise BenchError(f"does not decide at the longest period {t_hi * 1e9:g} ns")
    if at(t_lo):
        return {"t_pass": t_lo, "t_fail": None}
    lo, hi = t_lo, t_hi         # lo fails, hi decides
    for _ in range(steps):
        mid = (lo + hi) / 2
        if at(mid):
            hi = mid
        else:
            lo = mid
    return {"t_pass": hi, "t_fail": lo}


def fmax(variant, op: ng.OpPoint, work: Path, fault=None, periods=FMAX_PERIODS,
         steps: int = FMAX_STEPS) -> dict:
    """The highest clock at which the comparator decides 1 mV (benches/fmax.cir's definition):
    bisection over the clock period, `steps` runs between periods[0] and periods[1] after one
    run at each end; then the period found times FMAX_CONFIRM must decide too (a comparator
    that failed there would make the bisection's answer meaningless), and the decision delay
    is measured at the period found.  One run folder per ngspice run under `work`."""
    work = Path(work)
    runs = []

    def at(t):
        r = clock_point(variant, op, work / f"run{len(runs):02d}", t, fault)
        runs.append(r)
        return r["decides"]
    b = bisect_period(at, periods[0], periods[1], steps)
    tp, tf = b["t_pass"], b["t_fail"]
    for k in FMAX_CONFIRM:
        if tf is not None and not at(tp * k):
            raise BenchError(f"fmax: decides at {tp * 1e12:.1f} ps but not at {tp * k * 1e12:.1f} ps "
                             f"({op.tag}): not monotone in the period")
    d = delay(variant, op, work / "delay_at_fmax", fault, tclk=tp)
    return {"t_pass_ps": tp * 1e12, "t_fail_ps": None if tf is None else tf * 1e12,
            "f_max_ghz": 1 / tp / 1e9, "bounded_below_only": tf is None,
            "f_fail_ghz": None if tf is None else 1 / tf / 1e9, "steps": steps,
            "t_delay_at_fmax_ps": d["t_delay_ps"], "runs": runs}
