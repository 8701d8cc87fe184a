"""The characterisation campaign: every bench, every variant, short or full form.

Short form (CI): energy, strikes (+/-) and the .noise screen at the five SHORT points;
transient noise at typical for every variant and, for the two-path variant, at the extreme
corners and the hot corner tt/1.32 V/125 C (with the cross-checks there: input pair alone and
the impulse-sensitivity estimate); 10-seed Monte Carlo offset at typical; the planted faults.
Post-layout CI form: the same on the extracted layouts, transient noise for the graded
two-path variant at typical, ss/1.08 V/125 C, tt/1.32 V/125 C (cross-checks there) and
ff/1.2 V/125 C, where the full grid puts the extracted two-path's noise highest.
Full form: energy, strikes and the .noise screen over the 45-point grid; transient noise at
typical, the extremes, the hot 1.32 V/125 C corners and the 4 grid points with the largest
.noise estimate per variant (cross-checks, and the previous TRNOISE bench for comparison, at
the hot corner); 40-seed Monte Carlo offset at typical and the two extremes.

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
FORMS = {
    "short": dict(points=SHORT, noise={"two": (TYPICAL,) + SHORT[1:3] + (HOT,)},
                  noise_all=(TYPICAL,), xcheck={("two", HOT)}, trnoise=False,
                  noise_extra=0, mc_points=(TYPICAL,), mc_seeds=10, fault_seeds=10,
                  fmax_points=(TYPICAL,)),
    # post-layout CI form: the short corners; transient noise only for the graded two-path
    # variant; no negative strikes (compared, not graded: the schematic run reports them)
    "post": dict(points=SHORT, noise={"two": (TYPICAL, SHORT[1], HOT, POST_NOISE_WORST)}, noise_all=(),
                 xcheck={("two", HOT)}, trnoise=False, noise_extra=0,
                 mc_points=(TYPICAL,), mc_seeds=10, fault_seeds=10, neg_strikes=False,
                 fmax_points=(TYPICAL,)),
    "full": dict(points=GRID, noise={v: SHORT[:3] + HOT_CORNERS for v in nl.VARIANTS},
                 noise_all=(), xcheck={(v, HOT) for v in nl.VARIANTS}, trnoise=True,
                 noise_extra=4, mc_points=SHORT[:3], mc_seeds=40, fault_seeds=10,
                 fmax_points=(TYPICAL,)),
}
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
           "faults": {"merged_strike": [], "mn1_offset": None}, "errors": [],
           "source": "post-layout" if netlists is not None else "schematic"}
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
                              pre=x, isf=x, trnoise=x and cfg["trnoise"])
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

    # planted faults (the test suite also runs them on their own)
    if "two" in variants and netlists is None:
        for pt in cfg["points"]:
            def fjob(pt=pt):
                r = B.strike("two", _op(pt), work / "fault_merged" / tag(pt), 1, fault="merged")
                res["faults"]["merged_strike"].append({**_pt(pt), **r})
            pool.add(f"fault merged {tag(pt)}", fjob)
        fs = []
        res["faults"]["mn1_offset"] = {**_pt(TYPICAL), "variant": "two", "samples": fs}
        for seed in range(1, cfg["fault_seeds"] + 1):
            def mjob(seed=seed):
                fs.append(B.offset("two", _op(TYPICAL, mismatch=True, seed=seed),
                                   work / "fault_mn1" / f"s{seed}", fault="mn1_finger"))
            pool.add(f"fault mn1_finger seed {seed}", mjob)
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
    if res["faults"]["mn1_offset"]:
        _offset_stats(res["faults"]["mn1_offset"])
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
