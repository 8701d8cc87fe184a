"""The characterisation campaign: every bench, every variant, short or full form.

Short form (CI): energy, strikes (+/-) and the .noise screen at the five SHORT points;
transient noise at typical for every variant and, for the two-path variant, at the extreme
corners and the hot corner tt/1.32 V/125 C (with the cross-checks there: input pair alone and
the impulse-sensitivity estimate); 10-seed Monte Carlo offset at typical; the planted faults.
Post-layout CI form: the same on the extracted layouts, transient noise for the graded
two-path variant at typical, ss/1.08 V/125 C, tt/1.32 V/125 C (the impulse-sensitivity
cross-check there; the input-pair-only cross-check, a check of the noise model's attribution,
runs on the schematic only, to keep `make test` within its hour on 2 cores: it took 144 s of
CPU in the post-layout form) and
ff/1.2 V/125 C, where the full grid put the extracted two-path's noise highest; and the
unhardened variant's there, where its 95 % bound is over the limit (spec/unmet.yaml).
Full form: energy, strikes and the .noise screen over the 45-point grid; transient noise at
typical, the extremes, the hot 1.32 V/125 C corners and the 4 grid points with the largest
.noise estimate per variant (cross-checks, and the previous TRNOISE bench for comparison, at
the hot corner); 40-seed Monte Carlo offset at typical and the two extremes.

Strikes.  The strike row (strike_two, the two-path variant) is graded at tau_f = 50 and 100 ps
(tau_r = tau_f/5, 71 fC, positive, on vt0): at the start of the evaluation (the brief's case) at
every point of the form, and at 13 strike times td = 0, 50, ..., 600 ps after the start (the
sweep) at the form's sweep points: every grid point in the full form, ss/1.08 V/-55 C (the
hardest strike corner) in both CI forms.  The lowest winning output counts: stricter than the
brief's case, never easier.  The sweep is benches/strike_sweep.cir, one struck copy per strike
beside one unstruck reference in one transient, one run per tau_f (13 struck copies); the
start case is the same deck with 2 struck copies.  Its figure is checked against the one-strike
deck (benches/strike.cir) at the worst strike time of each tau_f (second stage; for the
merged-tails fault too, where the outputs are between the rails) and, at every point, at the
start with tau_f = 100 ps (the one-strike run of the compared strikes).
CPU measured (one core alone, ngspice 45, two-path, ss/1.08 V/-55 C; schematic / extracted
before the drain-gated layout): one-strike deck 6.8 / 12.3 s; sweep deck, 13 strikes of one
tau_f, 34.7 / 87.9 s (13 one-strike runs: 88 / 160 s); start case (2 strikes) 7.3 / 12.9 s.
In `make test` (2 cores, the drain-gated layout, whose extraction simulates slower): short form
226 s CPU for the strike row and its fault (two-path sweep 71, start cases 27, fault sweep 74
and start cases 24, 4 one-strike checks 30), less the 34 s of the fault's 5 one-strike runs it
replaced; post-layout form 226 s two-path sweep, 74 s start cases, 28 s one-strike checks, and
the fault swept over all 13 times 212 s + 30 s: about 6.5 min wall in all.  The post-layout fault
is therefore struck at td 0, 100 and 200 ps only (fault_window: 6 strikes, about a quarter of
that), where the schematic's merged tails collapse; a fault that passes there is not caught.
Rejected: the strikes in successive evaluations of one copy (a strike left 0.3 mV in the next
evaluation's start state and moved a metastable output by 9 mV; with one unstruck cycle between,
56 s schematic for 13 strikes, against 35 s here).
The unhardened and four-path strikes are compared (swing gain), not graded: one strike each,
at the start of the evaluation, tau_f = 100 ps (benches/strike.cir), as the two-path's
strike_pos beside them; negative strikes likewise (energy of the struck cycle).
The merged-tails planted fault runs the strike row's schedule of the form: schematic
(benches.netlist('two', 'merged')) in the short and full forms; in the post-layout form the same
tie on the extracted two-path netlist (fault 'merged_extracted', VT1 renamed VT0) at
ss/1.08 V/-55 C, struck at td 0, 100 and 200 ps with both tau_f.  On the schematic it passes at
the start at all 45 grid points and fails only at ss/1.08 V/-55 C, 50-100 ps into the evaluation
(tau_f 50 ps td 100 ps 0.232 V; tau_f 100 ps td 50 ps 0.360 V, td 100 ps 0.786 V): the CI forms
sweep exactly there.

Speed, in every form (compared, not graded): the decision delay (benches/delay.cir, 1 mV, periodic
steady state) at every point of the form, with the noise bench's decision time (noise_traj.cir)
beside it as its cross-check; the highest clock that still decides 1 mV (benches/fmax.cir,
bisection over the period) at typical for every variant.  Post-layout runs also record the
extracted wiring capacitance of the clock input, the cross-check of the clock-input energy.

Transient noise (kusplit.sim.noisepoint): NOISE_DECISIONS decisions at every point, by count:
a 95 % interval of about +-15 % (-13..-17 % / +16..+21 % measured), so that a point passes only with its upper bound under the
limit (96 decisions gave +-35 %: the typical points, at 0.45 mV, had upper bounds over 0.6 mV).

Results: build/bench/results-<form>.json and build/bench/results.json (latest).
"""
from __future__ import annotations

import json
import math
import time
from pathlib import Path

import numpy as np

from ..circuit import netlist as nl
from ..signoff import parasitics as P
from . import benches as B
from . import ngspice as ng
from .corners import GRID, HOT, HOT_CORNERS, POST_NOISE_WORST, SHORT, TYPICAL, Pool, label, tag
from .noisepoint import NoisePoint

NOISE_DECISIONS = 320       # decisions per noise point
STRIKE_WORST = SHORT[3]     # ss/1.08 V/-55 C, the hardest strike corner: both CI forms sweep here
# strike_sweep: the points where the strike row is swept over its 13 strike times (the start
# case at both tau_f at every other point of the form); fault_strike: the points where the
# merged-tails fault runs, with the same schedule as the row there, or with fault_window at the
# start and 100 and 200 ps later only (benches.STRIKE_FAULT_WINDOW_PS)
FORMS = {
    "short": dict(points=SHORT, noise={"two": (TYPICAL,) + SHORT[1:3] + (HOT,)},
                  noise_all=(TYPICAL,), xcheck={("two", HOT)}, trnoise=False,
                  noise_extra=0, mc_points=(TYPICAL,), mc_seeds=10, fault_seeds=10,
                  fmax_points=(TYPICAL,), strike_sweep=(STRIKE_WORST,), fault_strike=SHORT),
    # post-layout CI form: the short corners; transient noise for the graded two-path variant
    # and the unhardened variant's failing point; no negative strikes (compared, not graded: the
    # schematic run reports them); the merged-tails fault on the extracted netlist at the sweep
    # point only
    "post": dict(points=SHORT, noise={"two": (TYPICAL, SHORT[1], HOT, POST_NOISE_WORST),
                                      "unhardened": (POST_NOISE_WORST,)}, noise_all=(),
                 xcheck={("two", HOT)}, pre=False, trnoise=False, noise_extra=0,
                 mc_points=(TYPICAL,), mc_seeds=10, fault_seeds=10, neg_strikes=False,
                 fmax_points=(TYPICAL,), strike_sweep=(STRIKE_WORST,), fault_strike=(STRIKE_WORST,),
                 fault_window=True),
    "full": dict(points=GRID, noise={v: SHORT[:3] + HOT_CORNERS for v in nl.VARIANTS},
                 noise_all=(), xcheck={(v, HOT) for v in nl.VARIANTS}, trnoise=True,
                 noise_extra=4, mc_points=SHORT[:3], mc_seeds=40, fault_seeds=10,
                 fmax_points=(TYPICAL,), strike_sweep=GRID, fault_strike=GRID),
}
# the post-layout CI form with the two-path's transient-noise points run for every variant and
# both noise cross-checks (the redesign's before/after table in docs/layout.md; not run in CI)
FORMS["post-all"] = {**FORMS["post"], "pre": True,
                     "noise": {v: FORMS["post"]["noise"]["two"] for v in nl.VARIANTS}}
RESULTS = Path("build") / "bench"


def _op(pt, **kw):
    c, v, t = pt
    return ng.OpPoint(c, v, t, **kw)


def _pt(pt):
    return {"corner": pt[0], "vdd": pt[1], "temp": pt[2], "label": label(pt)}


def run(form: str = "short", root: Path = RESULTS, workers: int | None = None,
        variants=tuple(nl.VARIANTS), quiet: bool = False, netlists: dict | None = None) -> dict:
    """netlists: variant -> SPICE text to characterise instead of the schematic (the
    extracted layouts); the planted faults are schematic edits and run only without it."""
    cfg = FORMS[form]
    if netlists is not None:
        missing = [v for v in variants if v not in netlists]
        if missing:
            raise ValueError(f"no extracted netlist for {missing}: run `kusplit signoff` first")
    B.use_netlists(netlists)
    work = Path(root) / form
    t0 = time.time()
    res = {"form": form, "variants": {v: {"energy": [], "strike_pos": [], "strike_neg": [],
                                          "noise_ac": [], "noise": [], "offset": [], "trip": [],
                                          "delay": [], "fmax": []}
                                      for v in variants},
           "faults": {"merged_strike": [], "mn1_offset": None, "mn1_half_offset": None}, "errors": [],
           "source": "post-layout" if netlists is not None else "schematic",
           "strike_plan": {}}
    if "two" in variants:
        res["variants"]["two"]["strike_sweep"] = []
    R = res["variants"]
    if netlists is not None:
        # wiring capacitance on the clock input (Magic): the post-layout clock energy's cross-check
        for v in variants:
            R[v]["clk_wire_ff"] = P.caps(netlists[v])[0].get("CLK", 0.0) * 1e15

    # ---- stage 1: .noise screen (cheap), chooses the transient-noise points --------------
    pool = Pool(workers, quiet)
    for v in variants:
        npts = tuple(cfg["noise"].get(v, ())) + tuple(cfg["noise_all"])
        extra = tuple(dict.fromkeys(p for p in npts if p not in cfg["points"]))
        for pt in tuple(cfg["points"]) + extra:
            def job(v=v, pt=pt):
                r = B.noise_ac(v, _op(pt), work / v / "noise_ac" / tag(pt))
                R[v]["noise_ac"].append({**_pt(pt), **r})
            pool.add(f"noise_ac {v} {tag(pt)}", job)
    pool.run()
    res["errors"] += pool.failed

    # ---- stage 2: everything else -----------------------------------------------------
    # Transient noise (noisepoint): the noise-free trip point (offset bench without mismatch),
    # the noise model along the evaluation at it, then decisions in two stages about it.  The
    # trip point is also measured at typical for every variant (reported as systematic offset).
    pool = Pool(workers, quiet)
    points = {}
    source = "pex" if netlists is not None else "sch"
    # the highest clock first (one job of about 15 sequential runs, it should not trail)
    for v in variants:
        for pt in cfg["fmax_points"]:
            def fmjob(v=v, pt=pt):
                R[v]["fmax"].append({**_pt(pt), **B.fmax(v, _op(pt), work / v / "fmax" / tag(pt))})
            pool.add(f"fmax {v} {tag(pt)}", fmjob)
    # the strike row: the sweeps next (the longest single runs), then the start cases
    if "two" in variants:
        _strike_jobs(pool, cfg, work, res, netlists is not None)
    for v in variants:
        ac = {(r["corner"], r["vdd"], r["temp"]): r for r in R[v]["noise_ac"]}
        npts = list(cfg["noise"].get(v, ())) + [p for p in cfg["noise_all"]
                                                 if p not in cfg["noise"].get(v, ())]
        if cfg["noise_extra"]:
            worst = sorted(ac, key=lambda p: -ac[p]["sigma_est_mv"])
            npts += [p for p in worst if p not in npts][:cfg["noise_extra"]]
        for pt in npts:
            if pt not in ac:
                continue
            x = (v, pt) in cfg["xcheck"]
            npnt = NoisePoint(v, pt, NOISE_DECISIONS, work / v / "noise" / tag(pt), ac[pt], source,
                              pre=x and cfg.get("pre", True), isf=x, trnoise=x and cfg["trnoise"])
            points[(v, pt)] = npnt
            for job in npnt.jobs():
                pool.add(*job)
        if TYPICAL not in npts:
            def tjob(v=v):
                r = B.offset(v, _op(TYPICAL), work / v / "trip" / tag(TYPICAL))
                R[v]["trip"].append({**_pt(TYPICAL), "vos_mv": r["vos_mv"]})
            pool.add(f"trip {v} {tag(TYPICAL)}", tjob)

        for pt in cfg["points"]:
            def djob(v=v, pt=pt):
                w = work / v / "delay" / tag(pt)
                R[v]["delay"].append({**_pt(pt), **B.delay(v, _op(pt), w / "delay"),
                                      **B.decision_time(v, _op(pt), w / "traj")})
            pool.add(f"delay {v} {tag(pt)}", djob)
            def ejob(v=v, pt=pt):
                R[v]["energy"].append({**_pt(pt), **B.energy(v, _op(pt), work / v / "energy" / tag(pt))})
            pool.add(f"energy {v} {tag(pt)}", ejob)
            for pol, key in ((1, "strike_pos"), (-1, "strike_neg"))[:2 if cfg.get("neg_strikes", True) else 1]:
                def sjob(v=v, pt=pt, pol=pol, key=key):
                    r = B.strike(v, _op(pt), work / v / key / tag(pt), pol)
                    R[v][key].append({**_pt(pt), **r})
                pool.add(f"{key} {v} {tag(pt)}", sjob)
        for pt in cfg["mc_points"]:
            samples = []
            R[v]["offset"].append({**_pt(pt), "samples": samples})
            for seed in range(1, cfg["mc_seeds"] + 1):
                def ojob(v=v, pt=pt, seed=seed, samples=samples):
                    samples.append(B.offset(v, _op(pt, mismatch=True, seed=seed),
                                            work / v / "offset" / f"{tag(pt)}_s{seed}"))
                pool.add(f"offset {v} {tag(pt)} seed {seed}", ojob)

    # planted faults (the test suite also runs them on their own); the merged-tails fault's
    # strikes were added with the strike row's (_strike_jobs)
    if "two" in variants and netlists is None:
        for key, fault in (("mn1_offset", "mn1_finger"), ("mn1_half_offset", "mn1_half")):
            fs = []
            res["faults"][key] = {**_pt(TYPICAL), "variant": "two", "fault": fault, "samples": fs}
            for seed in range(1, cfg["fault_seeds"] + 1):
                def mjob(seed=seed, fs=fs, fault=fault):
                    fs.append(B.offset("two", _op(TYPICAL, mismatch=True, seed=seed),
                                       work / f"fault_{fault}" / f"s{seed}", fault=fault))
                pool.add(f"fault {fault} seed {seed}", mjob)
    pool.run()
    res["errors"] += pool.failed

    # ---- reduce -------------------------------------------------------------------------
    for (v, pt), npnt in points.items():
        r = npnt.result()
        R[v]["noise"].append({**_pt(pt), **r})
        if r.get("trip_mv") is not None:
            R[v]["trip"].append({**_pt(pt), "vos_mv": r["trip_mv"]})
    for v in variants:
        for o in R[v]["offset"]:
            _offset_stats(o)
        for key in ("energy", "strike_pos", "strike_neg", "noise_ac", "noise", "trip", "delay", "fmax"):
            R[v][key].sort(key=lambda r: (r["corner"], r["vdd"], r["temp"]))
    for key in ("mn1_offset", "mn1_half_offset"):
        if res["faults"].get(key):
            _offset_stats(res["faults"][key])
    for e in R.get("two", {}).get("strike_sweep", []) + res["faults"]["merged_strike"]:
        e["strikes"].sort(key=lambda s: (s["tauf_ps"], s["td_ps"]))
        e["confirm"].sort(key=lambda s: s["tauf_ps"])
    if "two" in R:
        R["two"]["strike_sweep"].sort(key=lambda r: (r["corner"], r["vdd"], r["temp"]))
    res["faults"]["merged_strike"].sort(key=lambda r: (r["corner"], r["vdd"], r["temp"]))
    B.use_netlists(None)
    res["runtime_s"] = round(time.time() - t0, 1)
    res["workers"] = pool.workers
    res["date"] = time.strftime("%Y-%m-%d %H:%M")
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    text = json.dumps(res, indent=1, default=float)
    (root / f"results-{form}.json").write_text(text)
    (root / "results.json").write_text(text)
    return res


def strike_plan(pt, cfg, fault: bool = False) -> str:
    """The strike plan at point pt: 'sweep' (13 strike times), 'start' (td 0) or, for the fault
    where the form says so, 'window' (benches.STRIKE_FAULT_WINDOW_PS); both tau_f in each."""
    if fault and cfg.get("fault_window"):
        return "window"
    return "sweep" if pt in cfg["strike_sweep"] else "start"


def strike_times(pt, cfg, fault: bool = False) -> tuple[int, ...]:
    """The strike times (ps after the start of the evaluation) at point pt."""
    return B.STRIKE_PLANS[strike_plan(pt, cfg, fault)]


def _strike_jobs(pool, cfg, work: Path, res: dict, post: bool) -> None:
    """The strike row's runs for the two-path variant and the merged-tails fault: at every point
    of the form both tau_f at the start of the evaluation, and at the sweep points both tau_f at
    every strike time (one benches/strike_sweep.cir run per tau_f there, one run for the start
    case elsewhere).  After each swept tau_f, the one-strike deck at its worst strike time
    (the independent check of the figure; for the fault, where its outputs are between the rails,
    the most sensitive check of the deck).  Each entry records its plan
    ('sweep' or 'start') so that the check can tell a missing strike from one never asked."""
    R_two = res["variants"]["two"]
    fault = "merged_extracted" if post else "merged"
    plan = res["strike_plan"]
    plan["two"] = {}
    plan["fault"] = {}
    runs = [("two", None, cfg["points"], R_two["strike_sweep"]),
            ("fault", fault, cfg["fault_strike"], res["faults"]["merged_strike"])]
    for who, flt, points, dest in runs:
        # sweep points first: the longest runs should not trail at the end of the pool
        for pt in sorted(points, key=lambda p: p not in cfg["strike_sweep"]):
            kind = strike_plan(pt, cfg, flt is not None)
            times = B.STRIKE_PLANS[kind]
            plan[who][label(pt)] = kind
            e = {**_pt(pt), "times": kind, "fault": flt, "strikes": [], "ref": [], "confirm": [],
                 "cpu_s": 0.0}
            dest.append(e)
            groups = [(t,) for t in B.STRIKE_TAUS_PS] if kind == "sweep" else [B.STRIKE_TAUS_PS]
            for taus in groups:
                name = "_".join(f"tau{t}" for t in taus)
                w = work / ("two" if flt is None else f"fault_{flt}") / "strike_sweep" / tag(pt) / name

                def sjob(pt=pt, taus=taus, w=w, e=e, flt=flt, times=times):
                    r = B.strike_sweep("two", _op(pt), w, B.strike_schedule(times, taus), fault=flt)
                    e["strikes"].extend(r["strikes"])
                    e["ref"].append({k: r[k] for k in ("out_win_ref_v", "out_lose_ref_v", "drop_cm_ref_v")})
                    e["cpu_s"] += r["cpu_s"]
                    return r

                def then(r, pt=pt, e=e, flt=flt, kind=kind):
                    if kind == "start":
                        return []
                    jobs = []
                    for tau in sorted({s["tauf_ps"] for s in r["strikes"]}):
                        worst = min((s for s in r["strikes"] if s["tauf_ps"] == tau), key=lambda s: s["out_win_v"])

                        def cjob(tau=tau, td=worst["td_ps"], pt=pt, e=e, flt=flt):
                            w = work / ("two" if flt is None else f"fault_{flt}") / "strike_confirm" / tag(pt)
                            c = B.strike("two", _op(pt), w / f"tau{tau}", 1, fault=flt, td_ps=td, tauf_ps=tau)
                            e["confirm"].append({"td_ps": td, "tauf_ps": tau, "cpu_s": c.get("cpu_s"),
                                                 **{k: c[k] for k in ("q_fc", "q_ok", "out_win_v", "out_lose_v")}})
                        jobs.append((f"strike confirm {'two' if flt is None else 'fault ' + flt} {tag(pt)} "
                                     f"tau_f {tau} ps td {worst['td_ps']} ps", cjob))
                    return jobs
                pool.add(f"strike {kind} {'two' if flt is None else 'fault ' + flt} {tag(pt)} {name}",
                         sjob, then)


def _offset_stats(o):
    x = np.array([s["vos_mv"] for s in sorted(o["samples"], key=lambda s: s["seed"])])
    o["samples"].sort(key=lambda s: s["seed"])
    o["n"] = int(len(x))
    if len(x) >= 2:
        o["rms_mv"] = float(math.sqrt(np.mean(x * x)))
        o["sigma_mv"] = float(np.std(x, ddof=1))
        o["mean_mv"] = float(np.mean(x))


def load(root: Path = RESULTS, form: str | None = None) -> dict | None:
    f = Path(root) / (f"results-{form}.json" if form else "results.json")
    return json.loads(f.read_text()) if f.exists() else None
