"""Hold every measured figure against the frozen table (spec/comparator.yaml).

Per graded row: the brief's figure, the frozen limit, the worst measured value
with its corner and variant, the margin, PASS/FAIL.  A row with no measurement
is NOT MEASURED and makes the check fail (never a silent PASS).  The area row
reads the layout's own report (build/layout/<variant>/kusplit_<variant>.json,
written by kusplit.layout.build); without it the row is 'not measured'.
Compared rows are printed beside the paper's figures, never graded; so are the speed and
clock-input rows (clock-input energy, decision delay, highest clock), each with its cross-checks,
which, like the noise cross-checks, fail the check when a ratio leaves its band.
The planted faults recorded by the campaign must be caught.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

from .. import spec as S
from ..circuit import netlist as nl
from .benches import (Q_STRIKE, Q_TOL, STRIKE_AGREE_V, STRIKE_DELAYS_PS, STRIKE_PLANS,
                      STRIKE_TAUS_PS, TAU_F)

LAYOUT = Path("build") / "layout"


def _area(variant, layout_root: Path):
    f = Path(layout_root) / variant / f"kusplit_{variant}.json"
    if not f.exists():
        return None
    info = json.loads(f.read_text())
    if info.get("fault"):
        return None
    return info.get("area_um2")


def rows(res: dict, layout_root: Path = LAYOUT) -> dict:
    spec = S.load()
    R = res["variants"]
    out = {"graded": [], "compared": [], "faults": [], "notes": []}

    def graded(rid, cands, unit, fmt="{:.4g}"):
        """cands: list of (value, variant, where, vdd); worst against the frozen limit."""
        r = S.row(spec, rid)
        f, b = r["frozen"], r["brief"]
        ent = {"id": rid, "brief": b["text"], "frozen": f"{f['op']} {f['value']:g} {f['unit']}",
               "unit": unit}
        if not cands:
            ent.update(status="NOT MEASURED", worst=None, where="-", margin=None)
            out["graded"].append(ent)
            return
        def lim(vdd):
            return f["value"] * (vdd if f["unit"] == "VDD" else 1.0)
        # worst = smallest margin
        def margin(c):
            return (lim(c[3]) - c[0]) if f["op"] == "<=" else (c[0] - lim(c[3]))
        w = min(cands, key=margin)
        ok = all(S.passes(r, c[0], c[3]) for c in cands)
        ent.update(worst=w[0], where=f"{w[1]} @ {w[2]}", margin=margin(w),
                   limit_at_worst=lim(w[3]), status="PASS" if ok else "FAIL",
                   n=len(cands), fmt=fmt)
        out["graded"].append(ent)
        return ent

    graded("energy", [(e["e_fj"], v, e["label"], e["vdd"]) for v in R for e in R[v]["energy"]], "fJ")
    # noise: met only when the 95 % upper bound of the fitted sigma is under the limit (the
    # graded figure is that bound; the fitted sigma and its interval are printed beside it)
    ent = graded("noise", [(_upper(n["fit"]), v, n["label"], n["vdd"])
                           for v in R for n in R[v]["noise"] if "fit" in n], "mV rms")
    if ent and ent.get("worst") is not None:
        n = [x for v in R for x in R[v]["noise"] if "fit" in x and _upper(x["fit"]) == ent["worst"]][0]
        f = n["fit"]
        ent["extra"] = (f"95 % upper bound; fitted sigma {f['sigma']:.3g} mV, interval "
                        f"{f['ci_lo']:.3g}-{f['ci_hi']:.3g} mV, {f['n']} decisions")
    out["xchecks"] = xchecks(R)
    out["speed"] = speed(R)
    out["speed_xchecks"] = speed_xchecks(R)
    ent = graded("offset", [(o["rms_mv"], v, o["label"] + f" ({o['n']} seeds)", o["vdd"])
                            for v in R for o in R[v]["offset"] if "rms_mv" in o], "mV")
    if ent and ent.get("worst") is not None:
        o = [x for v in R for x in R[v]["offset"] if x.get("rms_mv") == ent["worst"]][0]
        ent["extra"] = f"sigma {o['sigma_mv']:.3g} mV, mean {o['mean_mv']:+.3g} mV"
        if o["n"] < 40:
            out["notes"].append(f"offset: short form, {o['n']} seeds (the row asks for 40: kusplit bench --full)")
    trips = [(t["vos_mv"], v, t["label"]) for v in R for t in R[v].get("trip", [])]
    if trips:
        out["notes"].append("systematic offset (noise-free trip point, mV): " + ", ".join(
            f"{v} @ {lb} {x:+.3f}" for x, v, lb in trips))
    areas = [(a, v, "layout bbox", 0) for v in R for a in [_area(v, layout_root)] if a is not None]
    graded("area", areas, "um^2")
    # strike: graded at both tau_f, at the start of the evaluation at every point and over the
    # 13 strike times where the form sweeps; every strike's charge must integrate back to 71 fC
    # within 1 %, every planned strike must have a result, and the sweep deck must agree with the
    # one-strike deck, or the row fails
    _strike_row(out, graded, spec, res, R)

    # ---- compared rows (typical and worst corner) ----
    def by_pt(lst):
        return {s["label"]: s for s in lst}
    if "unhardened" in R:
        un = by_pt(R["unhardened"]["strike_pos"])
        for rid, v in (("swing_gain_two", "two"), ("swing_gain_four", "four")):
            if v not in R:
                continue
            g = {lb: (s["out_win_v"] / un[lb]["out_win_v"] - 1) * 100 for lb, s in by_pt(R[v]["strike_pos"]).items()
                 if lb in un and un[lb]["out_win_v"] > 0.05}
            raw = {lb: (s["out_win_v"], un[lb]["out_win_v"]) for lb, s in by_pt(R[v]["strike_pos"]).items() if lb in un}
            out["compared"].append(_cmp(spec, rid, g, raw))
        g = {lb: (1 - s["drop_cm_v"] / s["drop_cm_ref_v"]) * 100 for lb, s in un.items()}
        out["compared"].append(_cmp(spec, "gain_loss", g, None))
    for v in R:
        g = {lb: (s["e_cycle_fj"] / s["e_cycle_ref_fj"] - 1) * 100 for lb, s in by_pt(R[v]["strike_neg"]).items()}
        c = _cmp(spec, "neg_strike_energy", g, None)
        c["id"] += f" ({v})"
        out["compared"].append(c)

    # ---- planted faults ----
    f = res.get("faults", {})
    ms = f.get("merged_strike") or []
    if ms:
        out["faults"].append(strike_fault(S.row(spec, "strike_two"), ms, res.get("strike_plan", {}).get("fault"),
                                          res.get("source", "schematic")))
    for key, name in (("mn1_offset", "two-path, MN1_0 one finger short"),
                      ("mn1_half_offset", "two-path, MN1_0 at half its width")):
        mo = f.get(key)
        if mo and "rms_mv" in mo:
            r = S.row(spec, "offset")
            out["faults"].append({"fault": name, "row": "offset", "id": mo.get("fault", "mn1_finger"),
                                  "caught": not S.passes(r, mo["rms_mv"]),
                                  "detail": f"rms {mo['rms_mv']:.2f} mV (sigma {mo['sigma_mv']:.2f}, mean "
                                            f"{mo['mean_mv']:+.2f}) over {mo['n']} seeds"})
    for name, err in res.get("errors", []):
        out["notes"].append(f"bench error: {name}: {err}")
    return out


# ---- the strike row ----------------------------------------------------------------------
STRIKE_WORDING = "stricter than the brief's case (td = 0), never easier"


def strike_expected(times: str):
    """The (td_ps, tauf_ps) a strike entry must hold: both tau_f at td = 0 ('start'), at every
    strike time ('sweep') or at the fault's window ('window', post-layout fault only); None for
    anything else."""
    delays = STRIKE_PLANS.get(times) if isinstance(times, str) else None
    if delays is None:
        return None
    return {(d, t) for t in STRIKE_TAUS_PS for d in delays}


def plan_words(times) -> str:
    d = STRIKE_PLANS.get(times) if isinstance(times, str) else None
    if times == "sweep":
        return f"swept td {d[0]}-{d[-1]} ps, {len(d)} times"
    if times == "start":
        return "start only"
    if d:
        return f"td {', '.join(map(str, d))} ps"
    return f"plan {times!r}"


def _num(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def _q_ok(s) -> bool:
    q = s.get("q_fc")
    return _num(q) and abs(q * 1e-15 - Q_STRIKE) <= Q_TOL * Q_STRIKE and s.get("q_ok") is not False


def strike_entry(e: dict) -> dict:
    """One point's strikes: complete against its plan, every charge back to 71 fC, the lowest
    winning output, and per tau_f the output at the start and the worst over the strike times
    (with its time).  problems: why this point cannot pass whatever its outputs."""
    exp = strike_expected(e.get("times"))
    problems, got = [], {}
    if exp is None:
        problems.append(f"unknown strike plan {e.get('times')!r}")
        exp = set()
    for s in e.get("strikes", []):
        key = (s.get("td_ps"), s.get("tauf_ps"))
        v = s.get("out_win_v")
        if not all(isinstance(k, int) and not isinstance(k, bool) for k in key):
            problems.append(f"a strike without its strike time and fall time: {key}")
            continue
        if not _num(v):
            problems.append(f"no output at td {key[0]} ps, tau_f {key[1]} ps")
            continue
        if not _q_ok(s):
            problems.append(f"charge {s.get('q_fc')} fC at td {key[0]} ps, tau_f {key[1]} ps "
                            f"(required {Q_STRIKE * 1e15:g} fC +- {Q_TOL * 100:g} %)")
        got.setdefault(key, []).append(v)
    missing = sorted(exp - got.keys(), key=lambda k: (k[1], k[0]))
    if missing:
        problems.append("missing " + ", ".join(f"td {d} ps/tau_f {t} ps" for d, t in missing))
    per_tau = {}
    for t in sorted({k[1] for k in got}):
        pts = sorted((min(v), d) for (d, tt), v in got.items() if tt == t)
        start = min(got[(0, t)]) if (0, t) in got else None
        per_tau[t] = {"start": start, "worst": pts[0][0], "worst_td": pts[0][1], "n": len(pts)}
    lowest = min((min(v) for v in got.values()), default=None)
    return {"label": e.get("label"), "vdd": e.get("vdd"), "times": e.get("times"), "per_tau": per_tau,
            "lowest": lowest, "problems": problems, "n": sum(len(v) for v in got.values())}


def strike_line(x: dict) -> str:
    """'<point> (swept|start): tau_f 50 ps: start 1.080 V, worst 1.079 V at td 150 ps; ...'"""
    parts = []
    for t, p in x["per_tau"].items():
        st = "-" if p["start"] is None else f"{p['start']:.4f} V"
        if x["times"] != "start":
            parts.append(f"tau_f {t} ps: start {st}, worst {p['worst']:.4f} V at td {p['worst_td']} ps")
        else:
            parts.append(f"tau_f {t} ps: start {st}")
    line = f"{x['label']} ({plan_words(x['times'])}): " + "; ".join(parts)
    if x["problems"]:
        line += " -- " + "; ".join(x["problems"])
    return line


def strike_xchecks(entries: list, pos: dict | None, who: str = "two") -> list[dict]:
    """The sweep deck against the one-strike deck (benches/strike.cir): at every swept point the
    worst strike time of each tau_f (the campaign's confirm runs) and, where pos (label -> the
    one-strike run at the start with tau_f = 100 ps, the compared strike) is given, the start at
    every point.  Each within STRIKE_AGREE_V; a comparison that cannot be made fails."""
    out = []
    tau_pos = round(TAU_F * 1e12)
    band = (-STRIKE_AGREE_V, STRIKE_AGREE_V)

    def xc(lb, what, sweep, single, detail=""):
        if sweep is None or single is None:
            return {"variant": who, "label": lb, "what": what, "ok": False,
                    "detail": detail or "not measured"}
        diff = sweep - single
        return {"variant": who, "label": lb, "what": what, "ratio": diff, "band": band,
                "ok": band[0] <= diff <= band[1] and math.isfinite(diff),
                "detail": f"sweep deck {sweep:.4f} V, one-strike deck {single:.4f} V, difference "
                          f"{diff * 1e3:+.2f} mV{detail}"}
    for e in entries:
        lb = e["label"]
        vals = {}
        for s in e.get("strikes", []):
            k = (s.get("td_ps"), s.get("tauf_ps"))
            if _num(s.get("out_win_v")) and all(isinstance(x, int) for x in k):
                vals[k] = min(s["out_win_v"], vals.get(k, math.inf))
        if pos is not None:
            p = pos.get(lb)
            out.append(xc(lb, f"start, tau_f {tau_pos} ps", vals.get((0, tau_pos)),
                          p["out_win_v"] if p and _q_ok(p) and _num(p.get("out_win_v")) else None))
        if e.get("times") not in ("sweep", "window"):
            continue
        conf = {c.get("tauf_ps"): c for c in e.get("confirm", [])}
        for t in STRIKE_TAUS_PS:
            what = f"worst strike time, tau_f {t} ps"
            mine = [(v, k[0]) for k, v in vals.items() if k[1] == t]
            c = conf.get(t)
            if not mine or c is None or not _q_ok(c) or not _num(c.get("out_win_v")):
                out.append(xc(lb, what, None, None, "no one-strike run at the worst strike time"
                              if mine else "no sweep"))
                continue
            worst = min(mine)[0]
            at = vals.get((c["td_ps"], t))
            if at is None or at != worst:
                out.append(xc(lb, what, None, None, f"the one-strike run at td {c['td_ps']} ps is not "
                                                    "at the sweep's worst strike time"))
                continue
            out.append(xc(lb, what, at, c["out_win_v"], f" (td {c['td_ps']} ps)"))
    return out


def strike_xcheck_lines(xs: list[dict]) -> list[str]:
    return [f"strike cross-check {x['variant']} @ {x['label']}, {x['what']}: {x['detail']} "
            + (f"({'ok' if x['ok'] else 'OUTSIDE'} +-{STRIKE_AGREE_V * 1e3:g} mV)" if "ratio" in x else "(FAILED)")
            for x in xs]


def _strike_row(out, graded, spec, res, R):
    d = R.get("two")
    if d is None or "strike_sweep" not in d:
        graded("strike_two", [], "V")
        return
    entries = [strike_entry(e) for e in d["strike_sweep"]]
    cands = [(s["out_win_v"], "two", f"{e['label']}, td {s['td_ps']} ps, tau_f {s['tauf_ps']} ps", e["vdd"])
             for e in d["strike_sweep"] for s in e.get("strikes", [])
             if _num(s.get("out_win_v"))]
    tau_pos = round(TAU_F * 1e12)
    cands += [(s["out_win_v"], "two", f"{s['label']}, td 0 ps, tau_f {tau_pos} ps (one-strike deck)", s["vdd"])
              for s in d.get("strike_pos", []) if _num(s.get("out_win_v"))]
    ent = graded("strike_two", cands, "V")
    problems = [f"{x['label']}: {p}" for x in entries for p in x["problems"]]
    plan = res.get("strike_plan", {}).get("two")
    kinds = {e["label"]: e.get("times") for e in d["strike_sweep"]}
    if plan is not None:
        problems += [f"{lb}: planned '{k}', {'not run' if lb not in kinds else 'ran ' + repr(kinds[lb])}"
                     for lb, k in plan.items() if kinds.get(lb) != k]
    if not any(x["times"] == "sweep" for x in entries):
        problems.append("no point swept over the strike times")
    bad_q = [s for v in R for s in R[v].get("strike_pos", []) + R[v].get("strike_neg", [])
             if not _q_ok(s) or not _num(s.get("out_win_v"))]
    if bad_q:
        problems.append(f"{len(bad_q)} one-strike runs did not integrate back to 71 fC within 1 % "
                        "(or gave no output)")
    xs = strike_xchecks(d["strike_sweep"], {s["label"]: s for s in d.get("strike_pos", [])})
    out["strike_xchecks"] = xs
    bad_x = [x for x in xs if not x["ok"]]
    if bad_x:
        problems.append(f"{len(bad_x)} of {len(xs)} sweep/one-strike comparisons failed")
    out["strike"] = entries
    if ent is None:
        out["notes"] += [f"strike: {p}" for p in problems]
        return
    n_sw = sum(x["times"] == "sweep" for x in entries)
    ent["extra"] = (f"lowest winning output of {len(cands)} strikes: tau_f {', '.join(map(str, STRIKE_TAUS_PS))} ps, "
                    f"td 0-{STRIKE_DELAYS_PS[-1]} ps in {STRIKE_DELAYS_PS[1] - STRIKE_DELAYS_PS[0]} ps steps at "
                    f"{n_sw} point(s), td 0 at {len(entries) - n_sw}; {STRIKE_WORDING}")
    ent["strike"] = entries
    if problems:
        ent["status"] = "FAIL"
        out["notes"] += [f"strike: {p}" for p in problems]
    out["notes"] += [f"strike_two {strike_line(x)}" for x in entries]
    qs = [s["q_fc"] for e in d["strike_sweep"] for s in e.get("strikes", []) + e.get("confirm", [])
          if _num(s.get("q_fc"))]
    qs += [s["q_fc"] for v in R for s in R[v].get("strike_pos", []) + R[v].get("strike_neg", [])
           if _num(s.get("q_fc"))]
    if qs:
        out["notes"].append(f"strike charge integrated back: {min(qs):.3f}-{max(qs):.3f} fC over {len(qs)} strikes "
                            f"(required {Q_STRIKE*1e15:g} fC +- {Q_TOL*100:g} %)")


def strike_fault(r, entries: list, plan: dict | None, source: str) -> dict:
    """The merged-tails fault against the strike row: caught only when its strikes are complete
    (as planned), every charge integrated back, the sweep deck agrees with the one-strike deck at
    its worst strike times (where it fails: the most sensitive check of the deck), and some winning
    output is under the limit; a broken run catches nothing."""
    xs = [strike_entry(e) for e in entries]
    problems = [f"{x['label']}: {p}" for x in xs for p in x["problems"]]
    kinds = {e["label"]: e.get("times") for e in entries}
    if plan is not None:
        problems += [f"{lb}: planned '{k}', not run as such" for lb, k in plan.items() if kinds.get(lb) != k]
    failing = {}
    for e in entries:
        for s in e.get("strikes", []):
            v = s.get("out_win_v")
            if _num(v) and not S.passes(r, v, e["vdd"]):
                failing.setdefault(e["label"], []).append((s.get("tauf_ps"), s.get("td_ps"), v))
    xc = strike_xchecks(entries, None, "merged tails")
    bad_x = [x for x in xc if not x["ok"]]
    if bad_x:
        problems.append(f"{len(bad_x)} of {len(xc)} sweep/one-strike comparisons failed")
    caught = bool(failing) and not problems
    lines = []
    for x in xs:
        f = sorted(failing.get(x["label"], []))
        what = ("fails at " + ", ".join(f"tau_f {t} ps td {d} ps {v:.3f} V" for t, d, v in f)) if f else "passes"
        lines.append(f"{x['label']} ({plan_words(x['times'])}): {what}")
    detail = (f"fails the strike row at {len(failing)} of {len(xs)} points run; " + "; ".join(lines)
              + ("; NOT GRADABLE: " + "; ".join(problems) if problems else ""))
    return {"fault": "two-path, tail nodes merged" + (" (extracted netlist)" if source == "post-layout" else ""),
            "id": "merged_extracted" if source == "post-layout" else "merged", "row": "strike_two", "caught": caught, "detail": detail,
            "n_fail": len(failing), "n_points": len(xs), "failing": failing, "xchecks": xc}


def _upper(fit: dict) -> float:
    """The 95 % upper bound of a fitted noise sigma; an interval open at the top is unbounded."""
    return math.inf if fit.get("ci_open") else fit["ci_hi"]


XCHECK_FACTOR = 1.5     # the transient-noise figure against the impulse-sensitivity estimate


def xchecks(R: dict) -> list[dict]:
    """Every noise point with an impulse-sensitivity estimate: the fitted sigma against it
    (all devices), and the input-pair-only run against the input pair's share of it."""
    out = []
    for v in R:
        for n in R[v]["noise"]:
            isf = n.get("isf")
            if not isf:
                continue
            pairs = [("all devices", n.get("fit"), isf["sigma_mv"])]
            if "pre" in n:
                pairs.append(("input pair only", n["pre"].get("fit"), isf["groups_mv"].get("input pair")))
            for what, fit, est in pairs:
                if not fit or not est:
                    out.append({"variant": v, "label": n["label"], "what": what, "ok": False,
                                "detail": "not measured"})
                    continue
                r = fit["sigma"] / est
                out.append({"variant": v, "label": n["label"], "what": what, "fit_mv": fit["sigma"],
                            "isf_mv": est, "ratio": r,
                            "ok": 1 / XCHECK_FACTOR <= r <= XCHECK_FACTOR})
    return out


def _cmp(spec, rid, g: dict, raw):
    b = S.row(spec, rid)["brief"]
    typ = "tt/1.2 V/27 C"
    ent = {"id": rid, "paper": f"{b['value']:g} {b['unit']}", "typ": g.get(typ),
           "range": (min(g.values()), max(g.values())) if g else None,
           "at": {k: round(x, 1) for k, x in g.items()}}
    if raw:
        ent["raw"] = raw
    return ent


def ok(out: dict) -> bool:
    return (all(r["status"] == "PASS" for r in out["graded"]) and not any(
        n.startswith("bench error") for n in out["notes"]) and all(f["caught"] for f in out["faults"])
        and all(x["ok"] for x in out.get("xchecks", []))
        and all(x["ok"] for x in out.get("speed_xchecks", []))
        and all(x["ok"] for x in out.get("strike_xchecks", [])))


# ---- speed and clock input: compared rows, never graded ------------------------------------
TYP = "tt/1.2 V/27 C"
PAPER_CLOCK_GHZ = 1.0       # the seed paper's clock, Table III (this work: 1000 MHz at 1.2 V)
# Cross-check bands (each catches a factor of 2, a swapped edge or sense, a min for a max):
# (The ratios measured on the sizes before the issue-11 redesign, short corners, schematic and
# extracted, every variant: 0.998-1.007, 1.000-1.001, 0.90-0.94 and 1.05-1.10.)
DEC_BAND = (0.9, 1.2)       # decision delay (winner at 0.75 VDD) / noise_traj t_dec (outputs split
                            # by VDD/2 at 1 mV): about 1 when the loser is near 0.25 VDD as the winner
                            # passes 0.75 VDD (both outputs rise together before they split)
STEADY_BAND = (0.99, 1.01)  # delay of evaluation 2 / evaluation 1: the periodic steady state
FMAX_BAND = (0.6, 1.0)      # f_max * 2 t_delay: the evaluation half-period must hold the delay
                            # (<= 1); the reset and the clock edges take the rest
CLK_BAND = (0.8, 1.25)      # post-layout clock energy / (schematic's + C_wire(CLK) VDD^2): the
                            # extracted wiring on CLK is charged from the clock once a cycle; its
                            # couplings to nets that switch against CLK (CLKB) add a little more


def _typ(lst):
    return next((x for x in lst if x["label"] == TYP), None)


def speed(R: dict) -> dict:
    """Per variant: clock-input energy (typical, worst), decision delay (typical, slowest
    corner measured) and the highest clock at typical, from whatever the campaign measured."""
    out = {}
    for v, d in R.items():
        s = {}
        e = d.get("energy", [])
        if e:
            et, ew = _typ(e), max(e, key=lambda x: x["e_clk_fj"])
            s["e_clk"] = {x["label"]: {"e_clk_fj": x["e_clk_fj"], "e_clk_vi_fj": x["e_clk_vi_fj"],
                                       "vdd": x["vdd"]} for x in e}
            s["e_clk_typ"] = et["e_clk_fj"] if et else None
            s["e_clk_vi_typ"] = et["e_clk_vi_fj"] if et else None
            s["e_clk_worst"] = (ew["e_clk_fj"], ew["label"])
        dl = d.get("delay", [])
        if dl:
            dt, ds = _typ(dl), max(dl, key=lambda x: x["t_delay_ps"])
            s["delay_typ_ps"] = dt["t_delay_ps"] if dt else None
            s["delay_slow"] = (ds["t_delay_ps"], ds["label"])
            s["delay_n"] = len(dl)
        f = _typ(d.get("fmax", []))
        if f:
            s["fmax_ghz"] = f["f_max_ghz"]
            s["fmax_fail_ghz"] = f["f_fail_ghz"]
            s["delay_at_fmax_ps"] = f["t_delay_at_fmax_ps"]
        if "clk_wire_ff" in d:
            s["clk_wire_ff"] = d["clk_wire_ff"]
        out[v] = s
    return out


def _xc(v, label, what, ratio, band, detail):
    return {"variant": v, "label": label, "what": what, "ratio": ratio, "band": band,
            "ok": band[0] <= ratio <= band[1], "detail": detail}


def speed_xchecks(R: dict) -> list[dict]:
    """The decision delay against the noise bench's decision time and against its previous
    evaluation; the highest clock against 1/(2 t_delay) at typical."""
    out = []
    for v, d in R.items():
        for x in d.get("delay", []):
            out.append(_xc(v, x["label"], "decision delay / noise_traj t_dec",
                           x["t_delay_ps"] / x["t_dec_ps"], DEC_BAND,
                           f"{x['t_delay_ps']:.1f} ps / {x['t_dec_ps']:.1f} ps"))
            out.append(_xc(v, x["label"], "decision delay, evaluation 2 / evaluation 1",
                           x["t_delay_ps"] / x["t_prev_ps"], STEADY_BAND,
                           f"{x['t_delay_ps']:.1f} ps / {x['t_prev_ps']:.1f} ps"))
        f, dt = _typ(d.get("fmax", [])), _typ(d.get("delay", []))
        if f:
            if not dt:
                out.append({"variant": v, "label": f["label"], "what": "highest clock x 2 t_delay",
                            "ok": False, "detail": "no decision delay at typical to compare with"})
                continue
            out.append(_xc(v, f["label"], "highest clock x 2 t_delay",
                           f["f_max_ghz"] * 1e9 * 2 * dt["t_delay_ps"] * 1e-12, FMAX_BAND,
                           f"{f['f_max_ghz']:.3f} GHz against 1/(2 x {dt['t_delay_ps']:.1f} ps) = "
                           f"{1e3 / (2 * dt['t_delay_ps']):.3f} GHz"))
    return out


def clock_xchecks(out_s: dict, out_p: dict) -> list[dict]:
    """Post-layout clock-input energy against the schematic's plus the extracted wiring
    capacitance of CLK charged to VDD once a cycle, at every point both measured."""
    out = []
    for v, sp in out_p.get("speed", {}).items():
        ss = out_s.get("speed", {}).get(v, {})
        if "clk_wire_ff" not in sp or "e_clk" not in sp or "e_clk" not in ss:
            continue
        c = sp["clk_wire_ff"]
        for lb, p in sp["e_clk"].items():
            if lb not in ss["e_clk"]:
                continue
            pred = ss["e_clk"][lb]["e_clk_fj"] + c * p["vdd"] ** 2
            out.append(_xc(v, lb, "post-layout clock energy / (schematic + C_wire VDD^2)",
                           p["e_clk_fj"] / pred, CLK_BAND,
                           f"{p['e_clk_fj']:.1f} fJ / ({ss['e_clk'][lb]['e_clk_fj']:.1f} + "
                           f"{c:.2f} fF x {p['vdd']:g}^2 V^2 = {pred:.1f} fJ)"))
    return out


def _xc_line(x):
    if "ratio" not in x:
        return f"{x['what']}, {x['variant']} @ {x['label']}: {x['detail']} (FAILED)"
    return (f"{x['what']}, {x['variant']} @ {x['label']}: {x['detail']}, ratio {x['ratio']:.3f} "
            f"({'ok' if x['ok'] else 'OUTSIDE'} {x['band'][0]:g}..{x['band'][1]:g})")


def speed_xcheck_lines(xs: list[dict]) -> list[str]:
    """One line per check and variant (a single point in full; several as their range), then
    every point outside its band in full."""
    groups = {}
    for x in xs:
        groups.setdefault((x["what"], x["variant"]), []).append(x)
    lines = []
    for (what, v), g in groups.items():
        if len(g) == 1:
            lines.append(_xc_line(g[0]))
            continue
        r = [x["ratio"] for x in g if "ratio" in x]
        bad = [x for x in g if not x["ok"]]
        lines.append(f"{what}, {v}: {len(g)} points, ratio {min(r):.3f} to {max(r):.3f} "
                     f"({'all within' if not bad else f'{len(bad)} OUTSIDE'} {g[0]['band'][0]:g}..{g[0]['band'][1]:g})")
        lines += [f"  {_xc_line(x)}" for x in bad]
    return lines


def _ps(x):
    return "-" if x is None else f"{x:.1f}"


def _where(t, unit, fmt="{:.1f}"):
    return "-" if not t else f"{fmt.format(t[0])} {unit} @ {t[1]}"


def _fmax(s):
    if s.get("fmax_ghz") is None:
        return "-"
    if s.get("fmax_fail_ghz") is None:
        return f">= {s['fmax_ghz']:.3f} GHz (decides at the shortest period tried)"
    return f"{s['fmax_ghz']:.3f} GHz (fails at {s['fmax_fail_ghz']:.3f})"


def speed_md(out: dict) -> list[str]:
    """Markdown table of the speed and clock-input rows of one campaign."""
    sp = out.get("speed", {})
    if not any(sp.values()):
        return []
    L = ["", "Speed and clock input (compared, not graded; 1 mV, 250 MHz unless stated):", "",
         "| variant | clock input Q+ x VDD, typical | worst (where) | decision delay, typical | "
         f"slowest (where) | highest clock, typical (paper {PAPER_CLOCK_GHZ:g} GHz) |",
         "|---|---|---|---|---|---|"]
    for v, s in sp.items():
        L.append(f"| {v} | {_ps(s.get('e_clk_typ'))} fJ | {_where(s.get('e_clk_worst'), 'fJ')} | "
                 f"{_ps(s.get('delay_typ_ps'))} ps | {_where(s.get('delay_slow'), 'ps')} | {_fmax(s)} |")
    if out.get("speed_xchecks"):
        L += ["", "Speed cross-checks:", ""] + [f"- {x}" for x in speed_xcheck_lines(out["speed_xchecks"])]
    return L


def speed_side_md(out_s: dict, out_p: dict) -> list[str]:
    """Markdown: schematic and post-layout side by side for the speed and clock-input rows."""
    ss, sp = out_s.get("speed", {}), out_p.get("speed", {})
    L = ["", "Speed and clock input, schematic and post-layout (compared, not graded; 1 mV, "
         "250 MHz unless stated):", "",
         "| variant | row | schematic | post-layout |", "|---|---|---|---|"]
    rows = (("clock input Q+ x VDD, typical", lambda s: f"{_ps(s.get('e_clk_typ'))} fJ"),
            ("clock source integral v*i, typical", lambda s: f"{_ps(s.get('e_clk_vi_typ'))} fJ"),
            ("clock input Q+ x VDD, worst", lambda s: _where(s.get("e_clk_worst"), "fJ")),
            ("decision delay, typical", lambda s: f"{_ps(s.get('delay_typ_ps'))} ps"),
            ("decision delay, slowest corner measured", lambda s: _where(s.get("delay_slow"), "ps")),
            (f"highest clock deciding 1 mV, typical (paper {PAPER_CLOCK_GHZ:g} GHz)", _fmax),
            ("decision delay at that clock", lambda s: f"{_ps(s.get('delay_at_fmax_ps'))} ps"))
    for v in dict.fromkeys(list(ss) + list(sp)):
        for name, fn in rows:
            a = fn(ss[v]) if v in ss else "not run"
            b = fn(sp[v]) if v in sp else "not run"
            L.append(f"| {v} | {name} | {a} | {b} |")
        if "clk_wire_ff" in sp.get(v, {}):
            L.append(f"| {v} | clock input wiring capacitance (Magic) | - | {sp[v]['clk_wire_ff']:.2f} fF |")
    xs = out_p.get("speed_xchecks", []) + clock_xchecks(out_s, out_p)
    if xs:
        L += ["", "Post-layout speed and clock-energy cross-checks:", ""] + [f"- {x}" for x in speed_xcheck_lines(xs)]
    return L


def _fmt(x, unit):
    return "-" if x is None else f"{x:.4g} {unit}"


def report(out: dict, res: dict, unmet: bool = True) -> str:
    lines = [f"# kusplit check report ({res['form']} form)", "",
             f"Generated by `kusplit check` from build/bench/results.json ({res['date']}; "
             f"campaign wall time {res['runtime_s']:.0f} s on {res['workers']} workers).  "
             "Each graded row holds the worst value over every variant and corner measured.", "",
             "| row | brief | frozen | worst measured | where | margin | status |",
             "|---|---|---|---|---|---|---|"]
    for r in out["graded"]:
        w = _fmt(r["worst"], r["unit"])
        if r.get("extra"):
            w += f" ({r['extra']})"
        m = "-" if r["margin"] is None else f"{r['margin']:+.3g} {r['unit']}"
        lines.append(f"| {r['id']} | {r['brief']} | {r['frozen']} | {w} | {r['where']} | {m} | **{r['status']}** |")
    lines += ["", "Compared with the paper (not graded):", "",
              "| row | paper | typical | range over corners |", "|---|---|---|---|"]
    for c in out["compared"]:
        t = "-" if c["typ"] is None else f"{c['typ']:+.1f} %"
        rg = "-" if not c["range"] else f"{c['range'][0]:+.1f} to {c['range'][1]:+.1f} %"
        lines.append(f"| {c['id']} | {c['paper']} | {t} | {rg} |")
    lines += speed_md(out)
    lines += ["", "Planted faults (must be caught):", ""]
    for f in out["faults"]:
        lines.append(f"- {f['fault']} -> {f['row']}: {'caught' if f['caught'] else 'NOT CAUGHT'} ({f['detail']})")
    if out.get("xchecks"):
        lines += ["", "Noise cross-checks (transient noise against the impulse-sensitivity estimate, "
                  f"within a factor {XCHECK_FACTOR:g}):", ""] + [f"- {x}" for x in xcheck_lines(out)]
    lines += strike_md(out)
    if out["notes"]:
        lines += ["", "Notes:", ""] + [f"- {n}" for n in out["notes"]]
    lines += ["", f"Overall: **{'PASS' if ok(out) else 'FAIL'}**", ""]
    if unmet:
        lines += _unmet_md()
    return "\n".join(lines)


def strike_md(out: dict, what: str = "") -> list[str]:
    """Markdown: the strike row per point and tau_f (the start and the worst strike time), then
    the sweep deck against the one-strike deck."""
    xs = out.get("strike", [])
    if not xs:
        return []
    L = ["", f"Strike row{what} (two-path, 71 fC positive on vt0, tau_r = tau_f/5; winning output when the "
         "evaluation half period ends; the lowest over every strike counts, "
         f"{STRIKE_WORDING}):", "",
         "| point | strike times | tau_f | at the start (td 0) | worst over the strike times | at td |",
         "|---|---|---|---|---|---|"]
    for x in xs:
        for t, p in x["per_tau"].items():
            st = "-" if p["start"] is None else f"{p['start']:.4f} V"
            L.append(f"| {x['label']} | {plan_words(x['times'])} | {t} ps | {st} | "
                     f"{p['worst']:.4f} V | {p['worst_td']} ps |")
        if x["problems"]:
            L.append(f"| {x['label']} | FAILS: {'; '.join(x['problems'])} | | | | |")
    xs = out.get("strike_xchecks", []) + [x for f in out.get("faults", []) for x in f.get("xchecks", [])]
    if xs:
        L += ["", f"Sweep deck against the one-strike deck (within +-{STRIKE_AGREE_V * 1e3:g} mV):", ""]
        L += [f"- {x}" for x in strike_xcheck_lines(xs)]
    return L


def _unmet_md() -> list[str]:
    rows = S.unmet()
    out = ["## Figures not yet met (spec/unmet.yaml, the one list CI prints)", ""]
    if not rows:
        return out + ["None.", ""]
    out += ["| row, fault or check | netlist or name | measured | owner |", "|---|---|---|---|"]
    out += [f"| {' | '.join(S.entry_name(e))} | {e['measured']} | {e.get('owner', '-')} |" for e in rows]
    return out + [""]


def table(out: dict) -> str:
    lines = [f"{'row':<11} {'frozen':>14} {'worst':>12}  {'where':<34} {'margin':>12}  status"]
    for r in out["graded"]:
        w = _fmt(r["worst"], r["unit"])
        m = "-" if r["margin"] is None else f"{r['margin']:+.3g}"
        lines.append(f"{r['id']:<11} {r['frozen']:>14} {w:>12}  {r['where']:<34} {m:>12}  {r['status']}")
        lines.append(f"{'':<11} brief: {r['brief']}")
        if r.get("extra"):
            lines.append(f"{'':<11} {r['extra']}")
    for c in out["compared"]:
        t = "-" if c["typ"] is None else f"{c['typ']:+.1f} %"
        lines.append(f"compared {c['id']:<30} paper {c['paper']:>8}  typical {t}")
    for f in out["faults"]:
        lines.append(f"fault {f['fault']}: {'caught' if f['caught'] else 'NOT CAUGHT'} by {f['row']}"
                     + (f" ({f['detail']})" if f["row"] == "strike_two" else ""))
    lines += xcheck_lines(out)
    lines += strike_xcheck_lines(out.get("strike_xchecks", []))
    lines += strike_xcheck_lines([x for f in out["faults"] for x in f.get("xchecks", [])])
    lines += speed_lines(out)
    lines += [f"note: {n}" for n in out["notes"]]
    return "\n".join(lines)


def speed_lines(out: dict, what: str = "") -> list[str]:
    lines = []
    for v, s in out.get("speed", {}).items():
        if s:
            lines.append(f"compared {what}{v}: clock input {_ps(s.get('e_clk_typ'))} fJ typical "
                         f"(worst {_where(s.get('e_clk_worst'), 'fJ')}); decision delay "
                         f"{_ps(s.get('delay_typ_ps'))} ps typical (slowest {_where(s.get('delay_slow'), 'ps')}); "
                         f"highest clock {_fmax(s)} (paper {PAPER_CLOCK_GHZ:g} GHz)")
    return lines + [f"speed cross-check {x}" for x in speed_xcheck_lines(out.get("speed_xchecks", []))]


def side_by_side(out_s: dict, out_p: dict | None) -> str:
    """Schematic and post-layout worst values per graded row, brief and frozen beside them."""
    lines = [f"{'row':<11} {'frozen':>14} {'schematic':>14} {'post-layout':>14}  status",
             "-" * 100]
    post = {r["id"]: r for r in (out_p or {}).get("graded", [])}
    for r in out_s["graded"]:
        p = post.get(r["id"])
        ws = _fmt(r["worst"], r["unit"])
        wp = "not run" if p is None else _fmt(p["worst"], p["unit"])
        st = r["status"] if p is None else (r["status"] if r["status"] != "PASS" else p["status"])
        lines.append(f"{r['id']:<11} {r['frozen']:>14} {ws:>14} {wp:>14}  {st}")
        lines.append(f"{'':<11} brief: {r['brief']}")
        if p is not None:
            lines.append(f"{'':<11} worst at: schematic {r['where']}; post-layout {p['where']}")
    for what, o in (("schematic", out_s), ("post-layout", out_p)):
        if o is None:
            continue
        lines += [f"strike_two {what} {strike_line(x)}" for x in o.get("strike", [])]
        lines += [f"{what} {x}" for x in strike_xcheck_lines(o.get("strike_xchecks", []))]
        lines += [f"{what} fault {f['fault']}: {'caught' if f['caught'] else 'NOT CAUGHT'} by {f['row']} "
                  f"({f['detail']})" for f in o.get("faults", []) if f["row"] == "strike_two"]
    lines += speed_lines(out_s, "schematic ")
    if out_p is not None:
        lines += speed_lines(out_p, "post-layout ")
        lines += [f"clock-energy cross-check {x}" for x in speed_xcheck_lines(clock_xchecks(out_s, out_p))]
    return "\n".join(lines)


def ok_both(out_s: dict, out_p: dict | None) -> bool:
    return ok(out_s) and (out_p is None or all(r["status"] == "PASS" for r in out_p["graded"])
                          and not any(n.startswith("bench error") for n in out_p["notes"])
                          and all(x["ok"] for x in out_p.get("xchecks", []))
                          and all(x["ok"] for x in out_p.get("speed_xchecks", []))
                          and all(x["ok"] for x in out_p.get("strike_xchecks", []))
                          and all(f["caught"] for f in out_p.get("faults", []))
                          and all(x["ok"] for x in clock_xchecks(out_s, out_p)))


def xcheck_lines(out: dict) -> list[str]:
    lines = []
    for x in out.get("xchecks", []):
        if "ratio" in x:
            lines.append(f"noise cross-check {x['variant']} @ {x['label']}, {x['what']}: transient "
                         f"{x['fit_mv']:.3f} mV, impulse-sensitivity estimate {x['isf_mv']:.3f} mV, "
                         f"ratio {x['ratio']:.2f} ({'ok' if x['ok'] else 'OUTSIDE'} 1/{XCHECK_FACTOR:g}..{XCHECK_FACTOR:g})")
        else:
            lines.append(f"noise cross-check {x['variant']} @ {x['label']}, {x['what']}: {x['detail']}")
    return lines


def report_post(out_s: dict, out_p: dict, res_s: dict, res_p: dict, signoff: dict) -> str:
    """Markdown: the schematic report, then the post-layout column and the sign-off table."""
    lines = [report(out_s, res_s, unmet=False).replace("Overall:", "Schematic overall:"), "",
             "## Post-layout (Magic extraction of the signed-off layouts)", "",
             f"Campaign of {res_p['date']}, {res_p['form']} form, {res_p['runtime_s']:.0f} s wall on "
             f"{res_p['workers']} workers; the mis-sized input device is a schematic edit and runs there "
             "only, the merged tails are also tied on the extracted two-path netlist.", "",
             "| row | brief | frozen | schematic worst | post-layout worst | where (post-layout) | status |",
             "|---|---|---|---|---|---|---|"]
    post = {r["id"]: r for r in out_p["graded"]}
    for r in out_s["graded"]:
        p = post[r["id"]]
        wp = _fmt(p["worst"], p["unit"]) + (f" ({p['extra']})" if p.get("extra") else "")
        lines.append(f"| {r['id']} | {r['brief']} | {r['frozen']} | {_fmt(r['worst'], r['unit'])} | {wp} | "
                     f"{p['where']} | **{p['status']}** |")
    if out_p["notes"]:
        lines += ["", "Post-layout notes:", ""] + [f"- {n}" for n in out_p["notes"]]
    if out_p.get("xchecks"):
        lines += ["", "Post-layout noise cross-checks:", ""] + [f"- {x}" for x in xcheck_lines(out_p)]
    lines += strike_md(out_p, " post-layout")
    if out_p.get("faults"):
        lines += ["", "Post-layout planted faults (must be caught):", ""]
        lines += [f"- {f['fault']} -> {f['row']}: {'caught' if f['caught'] else 'NOT CAUGHT'} ({f['detail']})"
                  for f in out_p["faults"]]
    lines += speed_side_md(out_s, out_p)
    lines += ["", "## Sign-off per variant", "",
              "| variant | area (um^2) | DRC violations (full deck, no density) | LVS | separation (um, pair: distance) | extracted caps | devices vs schematic |",
              "|---|---|---|---|---|---|---|"]
    for v, so in signoff.items():
        if so is None:
            lines.append(f"| {v} | not run | | | | | |")
            continue
        sep = ", ".join(f"{k}: {d:.2f}" for k, d in so["separation_um"].items()) or "one path"
        lines.append(f"| {v} | {so['area_um2']:.1f} | {so['drc_violations']} | "
                     f"{'match' if so['lvs_match'] else 'MISMATCH'} | {sep} | {so['pex_caps']} | "
                     f"{'agree' if not so['pex_device_diff'] else '; '.join(so['pex_device_diff'])} |")
    lines += ["", f"Overall (schematic and post-layout): **{'PASS' if ok_both(out_s, out_p) else 'FAIL'}**", ""]
    lines += _unmet_md()
    return "\n".join(lines)
