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
  mn1_half    that device at half its width (half its fingers dropped)
  merged_extracted
              the same tie as merged on the extracted two-path netlist in use
              (use_netlists): net VT1 renamed VT0 (merge_tails), so the
              post-layout campaign runs the planted fault too
"""
from __future__ import annotations

import re
from pathlib import Path

from ..circuit import netlist as nl
from ..circuit.sizing import SIZING
from . import ngspice as ng

Q_STRIKE = 71e-15       # C, the brief's deposited charge
Q_TOL = 0.01            # the strike bench fails unless it integrates back within 1 %
TAU_F = 100e-12         # s; tau_r = tau_f/5 (see docs/datasheet-*.md for the reason); the one-strike
                        # deck's default: compared strikes (unhardened, four-path) and negative strikes
# The strike row (strike_two) is graded at both fall times and, where the form sweeps, at every
# strike time: td = 0 is the brief's case (the middle of the rising clock edge), the rest are
# later in the evaluation, where the drain-gated tail resets have let go (stricter, never easier).
STRIKE_TAUS_PS = (50, 100)                          # tau_f, ps; tau_r = tau_f/5
STRIKE_DELAYS_PS = tuple(range(0, 601, 50))         # td after the start of the evaluation, ps (13)
# The merged-tails fault on the extracted netlist (post-layout CI form) is struck at the start and
# where the schematic's merged tails collapse (100-200 ps later), both tau_f: a failing strike
# proves the row fails; a fault that passes there is NOT caught (CI fails, never a silent pass)
STRIKE_FAULT_WINDOW_PS = (0, 100, 200)
STRIKE_PLANS = {"sweep": STRIKE_DELAYS_PS, "start": (0,), "window": STRIKE_FAULT_WINDOW_PS}
STRIKE_AGREE_V = 0.005  # the sweep deck against the one-strike deck at the same (td, tau_f), at most
STRIKE_PRE_V = 1e-4     # a struck copy against the reference before any strike (sum over 5 nodes)
NT_NOISE = 4.9731e-12   # s, the previous bench's trnoise grid, incommensurate with the clock edges
FAULTS = ("merged", "mn1_finger", "mn1_half", "merged_extracted")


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
    if fault == "merged_extracted":
        if variant not in _SOURCE:
            raise BenchError("merged_extracted: no extracted netlist in use (use_netlists)")
        return merge_tails(_SOURCE[variant])
    if fault in ("mn1_finger", "mn1_half"):
        text = nl.write(variant)
        fw = SIZING["MIN"].finger_um
        pat = re.compile(r"^(XMN1(?:_0)?) (.*) w=([0-9.]+)u (l=\S+) ng=(\d+)$", re.M)
        m = pat.search(text)
        if not m or int(m.group(5)) < 2:
            raise BenchError(f"{fault}: no multi-finger MN1 line in the netlist")
        ng_ = int(m.group(5))
        drop = 1 if fault == "mn1_finger" else ng_ // 2
        w = float(m.group(3)) - drop * fw
        line = f"{m.group(1)} {m.group(2)} w={w:g}u {m.group(4)} ng={ng_ - drop}"
        return text[:m.start()] + line + text[m.end():]
    raise BenchError(f"unknown fault '{fault}' (choose one of: {', '.join(FAULTS)})")


def merge_tails(text: str) -> str:
    """The merged-tails fault on any two-path netlist text (e.g. Magic's extraction): net VT1
    renamed VT0, a pure rename of one net (what netlist('two', 'merged') is to the schematic).
    A capacitance extracted between the two tails becomes one from VT0 to itself."""
    pat = re.compile(r"(?<![\w.])VT1(?![\w.])")
    if not pat.search(text) or not re.search(r"(?<![\w.])VT0(?![\w.])", text):
        raise BenchError("merge_tails: the netlist has no nets VT0 and VT1 (not a two-path netlist?)")
    if re.search(r"(?<![\w.])VT[2-9](?![\w.])", text):
        raise BenchError("merge_tails: the netlist has more than two tail nets (four-path?)")
    return pat.sub("VT0", text)


def energy(variant, op: ng.OpPoint, work: Path, fault=None, ncyc: int = 4) -> dict:
    r = ng.run("energy.cir", work, netlist(variant, fault), op)
    vdd = r["vdd_v"]
    return {"e_fj": r["q_vdd"] * vdd / ncyc * 1e15,
            "e_clk_fj": r["q_clk"] * vdd / ncyc * 1e15,
            "e_clk_vi_fj": r["e_clk_vi"] / ncyc * 1e15}


def strike(variant, op: ng.OpPoint, work: Path, pol: int = 1, fault=None, td_ps: int = 0,
           tauf_ps: int = round(TAU_F * 1e12)) -> dict:
    """One strike (benches/strike.cir) of the second evaluation on tail node vt0, td_ps after its
    start (the middle of the rising clock edge), fall time tauf_ps; pol=+1 raises the node."""
    op = ng.OpPoint(op.corner, op.vdd, op.temp, op.mismatch, op.seed,
                    {**op.params, "pol": pol, "tauf": f"{tauf_ps}p", "qset": f"{Q_STRIKE:g}",
                     "td": f"{td_ps}p"})
    r = ng.run("strike.cir", work, netlist(variant, fault), op)
    vdd = r["vdd_v"]
    q = r["qset_int"] * pol     # the source's charge, signed by the strike direction
    return {"pol": pol, "td_ps": td_ps, "tauf_ps": tauf_ps,
            "q_fc": q * 1e15, "q_ok": abs(q - Q_STRIKE) <= Q_TOL * Q_STRIKE,
            "out_win_v": r["outp_s"], "out_lose_v": r["outm_s"],
            "out_win_ref_v": r["outp_n"], "out_lose_ref_v": r["outm_n"],
            "drop_cm_v": vdd - r["cm_s_end"], "drop_cm_ref_v": vdd - r["cm_n_end"],
            "e_cycle_fj": -r["qdd_s"] * vdd * 1e15, "e_cycle_ref_fj": -r["qdd_n"] * vdd * 1e15,
            "vt0_max_v": r["vt0_max"], "vdd": vdd, "cpu_s": r["cpu_s"],
            "wave": str(Path(work) / "strike_wave.txt")}


def strike_schedule(delays_ps=STRIKE_DELAYS_PS, taus_ps=STRIKE_TAUS_PS) -> list[tuple[int, int]]:
    """(td_ps, tauf_ps) of every strike: each fall time at each strike time."""
    return [(int(d), int(t)) for t in taus_ps for d in delays_ps]


def strikes_inc(schedule) -> str:
    """benches/strike_sweep.cir's strikes.inc: one struck copy, strike and sense source per
    (td_ps, tauf_ps); the direction is the deck's parameter pol (corner.inc)."""
    if not schedule:
        raise BenchError("strike_sweep: empty schedule")
    lines = [f"* strike schedule written by kusplit: {len(schedule)} strikes, one struck copy each",
             f".csparam nstrike={len(schedule)}"]
    for j, (td, tau) in enumerate(schedule):
        if not (0 <= td and tau > 0):
            raise BenchError(f"strike_sweep: bad strike time/fall time {td} ps / {tau} ps")
        ts = f"{{t0+{td}p}}"
        lines += [f"* strike {j}: td = {td} ps after the start of the evaluation, tau_f = {tau} ps, "
                  f"tau_r = {tau / 5:g} ps",
                  f"XS{j} vdd 0 clk inp inn outp{j} outm{j} dut",
                  f"CP{j} outp{j} 0 {{cload}}", f"CM{j} outm{j} 0 {{cload}}",
                  f"ISET{j} 0 nset{j} EXP(0 {{pol*qset/({tau}p-{tau / 5:g}p)}} {ts} {tau / 5:g}p {ts} {tau}p)",
                  f"VSET{j} nset{j} xs{j}.x1.vt0 0"]
    return "\n".join(lines) + "\n"


_NUM = r"([-+0-9.eE]+)"
_SWEEP_KEYS = ("pre", "q", "outp", "outm", "cm", "vt0_max")
_SWEEP_LINE = re.compile(r"^strike j (\d+) " + " ".join(f"{k} {_NUM}" for k in _SWEEP_KEYS) + r"\s*$", re.M)


def parse_sweep(out: str, schedule, vdd: float, pol: int = 1) -> list[dict]:
    """The per-strike lines of strike_sweep.cir, one per strike of the schedule, in order; any
    line missing, repeated or unparsed is an error (never a short result)."""
    got = [m.groups() for m in _SWEEP_LINE.finditer(out)]
    n_lines = sum(1 for l in out.splitlines() if l.startswith("strike j "))
    if n_lines != len(got):
        raise BenchError(f"strike_sweep: {n_lines - len(got)} strike lines not parsed")
    if [int(g[0]) for g in got] != list(range(len(schedule))):
        raise BenchError(f"strike_sweep: {len(got)} strike lines read, {len(schedule)} strikes scheduled")
    rows = []
    for (td, tau), g in zip(schedule, got):
        try:
            x = dict(zip(_SWEEP_KEYS, (float(v) for v in g[1:])))
        except ValueError:
            raise BenchError(f"strike_sweep: strike line {g[0]} has a value that is not a number: "
                             f"{' '.join(g[1:])}") from None
        q = x["q"] * pol
        if x["pre"] > STRIKE_PRE_V:
            raise BenchError(f"strike_sweep: struck copy {g[0]} differs from the reference by "
                             f"{x['pre'] * 1e3:.3f} mV before any strike")
        rows.append({"td_ps": td, "tauf_ps": tau, "q_fc": q * 1e15,
                     "q_ok": abs(q - Q_STRIKE) <= Q_TOL * Q_STRIKE,
                     "out_win_v": x["outp"], "out_lose_v": x["outm"], "drop_cm_v": vdd - x["cm"],
                     "vt0_max_v": x["vt0_max"], "pre_v": x["pre"]})
    return rows


def strike_sweep(variant, op: ng.OpPoint, work: Path, schedule, fault=None, pol: int = 1) -> dict:
    """Many strikes in one transient (benches/strike_sweep.cir): one struck copy per
    (td_ps, tauf_ps) of the schedule, each struck once in the second evaluation, beside one
    unstruck reference copy.  Returns the reference's outputs and one row per strike."""
    schedule = [(int(d), int(t)) for d, t in schedule]
    op = ng.OpPoint(op.corner, op.vdd, op.temp, op.mismatch, op.seed,
                    {**op.params, "pol": pol, "qset": f"{Q_STRIKE:g}"})
    r, out = ng.run("strike_sweep.cir", work, netlist(variant, fault), op,
                    files={"strikes.inc": strikes_inc(schedule)}, stdout=True)
    if int(r.get("nstrike", -1)) != len(schedule):
        raise BenchError(f"strike_sweep: the deck ran {r.get('nstrike')} strikes, {len(schedule)} scheduled")
    vdd = r["vdd_v"]
    return {"vdd": vdd, "out_win_ref_v": r["outp_n"], "out_lose_ref_v": r["outm_n"],
            "drop_cm_ref_v": vdd - r["cm_n"], "cpu_s": r["cpu_s"],
            "strikes": parse_sweep(out, schedule, vdd, pol)}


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
