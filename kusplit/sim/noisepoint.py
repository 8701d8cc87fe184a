"""One noise point of the campaign, as jobs for the pool: trip point -> noise model -> two
stages of decisions -> probit fit, with the cross-checks where asked.

Decisions by count (no time limit): `n_total` decisions in all, in transients of CHUNK
decisions after a noise-free warm-up cycle each.  Stage 1 spends about 30 % of them on two
levels at mu0 +- 1.0 sigma_pred (mu0: the noise-free trip point; sigma_pred: the .noise screen's
integrator estimate, times LATCH_FACTOR when every device is on); stage 2 spends the rest on two
levels at mu1 +- 1.5 sigma1 from the stage-1 fit (clamped to sigma_pred/2 .. 2 sigma_pred): the
probit's information on sigma per decision is largest near 1.5 sigma from the trip point.  The
fit uses all four levels.  320 decisions give a 95 % interval of about +-15 %: synthetic probit
runs of this design (tests/test_noise.py) give -14/+16 % in the median, the 72 points of the
full-form campaigns -13..-17 % / +16..+21 %.

Cross-checks (chosen points): `pre` runs the same design with only the input pair's noise
(the present bench's model); `isf` computes the impulse-sensitivity estimate of every device
(noisebench.estimate); `trnoise` runs the previous bench (input pair only, TRNOISE, not
reproducible) for the one-run comparison of its figure and its CPU cost.
"""
from __future__ import annotations

import math

import numpy as np

from . import benches as B
from . import noisebench as NB
from . import ngspice as ng
from .corners import tag
from .fit import probit

CHUNK = 16
STAGE1_SHARE = 0.3
STAGE1_SPAN = 1.0
STAGE2_SPAN = 1.5
LATCH_FACTOR = 1.4          # latch and resets add ~40 % to the input pair (ISF, docs/datasheet)
TRNOISE_LEVELS = (-1.2, -0.4, 0.4, 1.2)     # the previous bench's levels (x screen estimate)


def split(n_total: int) -> tuple[int, int]:
    """Decisions per level in stage 1 and stage 2 (whole chunks) for n_total in all."""
    if n_total < 4 * CHUNK or n_total % (2 * CHUNK):
        raise ValueError(f"noise point: {n_total} decisions is not a multiple of {2 * CHUNK} >= {4 * CHUNK}")
    n1 = CHUNK * max(1, round(STAGE1_SHARE * n_total / 2 / CHUNK))
    return n1, n_total // 2 - n1


def _op(pt, **kw):
    return ng.OpPoint(pt[0], pt[1], pt[2], **kw)


class NoisePoint:
    def __init__(self, variant, pt, n_total, work, screen: dict, source: str,
                 pre=False, isf=False, trnoise=False, trnoise_cyc=48):
        self.v, self.pt, self.n_total = variant, pt, n_total
        self.work, self.screen, self.source = work, screen, source
        self.want = {"pre": pre, "isf": isf, "trnoise": trnoise}
        self.trnoise_cyc = trnoise_cyc
        self.n1, self.n2 = split(n_total)
        self.env = None
        self.trip = None
        self.runs = {"all": {}, "pre": {}}        # mode -> {(stage, level): [chunk results]}
        self.levels = {"all": {}, "pre": {}}      # mode -> {(stage, level): vd_mv}
        self.pending = {}                          # (mode, stage) -> chunks left
        self.hs = {}
        self.isf_cpu = {}                          # run -> CPU s (one writer each: thread-safe)
        self.isf_trip_mv = None
        self.trn = []

    # ---- jobs ------------------------------------------------------------------------------
    def jobs(self):
        name = f"{self.v} {tag(self.pt)}"
        return [(f"noise trip {name}", self._trip, self._after_trip)]

    def _trip(self):
        r = B.offset(self.v, _op(self.pt), self.work / "trip")
        self.trip = r["vos_mv"]
        return r

    def _after_trip(self, _):
        return [(f"noise model {self.v} {tag(self.pt)}", self._envelope, self._after_env)]

    def _envelope(self):
        self.env = NB.envelope(self.v, _op(self.pt), self.work / "model", self.trip)
        return self.env

    def _sigma_pred(self, mode):
        s = self.screen["sigma_est_mv"]
        return s * (LATCH_FACTOR if mode == "all" else 1.0)

    def _after_env(self, _):
        jobs = self._stage(mode="all", stage=1, centre=self.trip, sigma=self._sigma_pred("all"))
        if self.want["pre"]:
            jobs += self._stage(mode="pre", stage=1, centre=self.trip, sigma=self._sigma_pred("pre"))
        if self.want["isf"]:
            jobs.append((f"noise isf trip {self.v} {tag(self.pt)}", self._isf_trip, self._isf_jobs))
        if self.want["trnoise"]:
            jobs += self._trnoise_jobs()
        return jobs

    def _isf_trip(self):
        self.isf_trip_mv, self.isf_cpu["trip"] = NB.isf_trip(self.v, _op(self.pt),
                                                             self.work / "isf" / "trip", self.env)
        return self.isf_trip_mv

    def _isf_jobs(self, trip_mv):
        taus = NB.isf_taus(self.env)
        jobs = []
        for k, d in enumerate(self.env.devices):
            def job(k=k):
                h, cpu = NB.isf(self.v, _op(self.pt), self.work / "isf" / self.env.devices[k].name,
                                self.env, k, taus, cpu=True, trip_mv=trip_mv)
                self.hs[k] = (taus, h)
                self.isf_cpu[k] = cpu
                return k
            jobs.append((f"noise isf {self.v} {tag(self.pt)} {d.name}", job, None))
        return jobs

    def _stage(self, mode, stage, centre, sigma):
        n = self.n1 if stage == 1 else self.n2
        span = STAGE1_SPAN if stage == 1 else STAGE2_SPAN
        groups = None if mode == "all" else ("MIN",)
        jobs = []
        self.pending[(mode, stage)] = 2 * (n // CHUNK)
        for i, sgn in enumerate((-1, 1)):
            vd = round(centre + sgn * span * sigma, 5)
            self.levels[mode][(stage, i)] = vd
            self.runs[mode][(stage, i)] = [None] * (n // CHUNK)
            for c in range(n // CHUNK):
                key = ("noise", self.source, self.v, tag(self.pt), mode, stage, i, c)
                def job(vd=vd, key=key, i=i, c=c):
                    r = NB.decisions(self.v, _op(self.pt), self.work / mode / f"s{stage}_l{i}_c{c}",
                                     self.env, vd, CHUNK, key, groups=groups)
                    self.runs[mode][(stage, i)][c] = r
                    return r
                jobs.append((f"noise {mode} {self.v} {tag(self.pt)} stage {stage} vd={vd:.3g} mV #{c}",
                             job, lambda _, mode=mode, stage=stage: self._chunk_done(mode, stage)))
        return jobs

    def _chunk_done(self, mode, stage):
        self.pending[(mode, stage)] -= 1
        if self.pending[(mode, stage)] or stage == 2:
            return []
        x, k, n = self._data(mode, stages=(1,))
        sp = self._sigma_pred(mode)
        if 0 < k.sum() < n.sum():
            f = probit(x, k, n)
            sigma = min(max(f["sigma"], sp / 2), 2 * sp)
            mu = min(max(f["mu"], self.trip - 2 * sp), self.trip + 2 * sp)
        else:                                  # no information on sigma: keep the prediction
            sigma, mu = sp, self.trip
        return self._stage(mode, 2, mu, sigma)

    def _trnoise_jobs(self):
        a = self.screen
        lv = [round(self.trip + f * a["sigma_est_mv"], 4) for f in TRNOISE_LEVELS]
        jobs = []
        for i, vd in enumerate(lv):
            def job(vd=vd, i=i):
                r = B.noise_trnoise(self.v, _op(self.pt), self.work / "trnoise" / f"l{i}", vd,
                                    a["na_mv"], self.trnoise_cyc)
                self.trn.append(r)
                return r
            jobs.append((f"noise trnoise {self.v} {tag(self.pt)} vd={vd:.3g} mV", job, None))
        return jobs

    # ---- results ---------------------------------------------------------------------------
    def _data(self, mode, stages=(1, 2)):
        x, k, n = [], [], []
        for (stage, i), rs in sorted(self.runs[mode].items()):
            if stage not in stages or any(r is None for r in rs):
                continue
            x.append(self.levels[mode][(stage, i)])
            k.append(sum(r["n_one"] for r in rs))
            n.append(sum(r["n_tot"] for r in rs))
        return np.array(x, float), np.array(k, float), np.array(n, float)

    def _mode_result(self, mode):
        lv = []
        for (stage, i), rs in sorted(self.runs[mode].items()):
            if any(r is None for r in rs):
                return None
            lv.append({"stage": stage, "vd_mv": self.levels[mode][(stage, i)],
                       "n_one": sum(r["n_one"] for r in rs), "n_tot": sum(r["n_tot"] for r in rs),
                       "bits": "".join(r["bits"] for r in rs)})
        if sum(l["n_tot"] for l in lv) != self.n_total:
            return None
        x, k, n = self._data(mode)
        cpu = sum(r["cpu_s"] for rs in self.runs[mode].values() for r in rs)
        return {"levels": lv, "fit": probit(x, k, n), "cpu_s": cpu, "sigma_pred_mv": self._sigma_pred(mode)}

    def result(self) -> dict:
        out = {"corner": self.pt[0], "vdd": self.pt[1], "temp": self.pt[2], "trip_mv": self.trip,
               "n_target": self.n_total, "screen_mv": self.screen.get("sigma_est_mv")}
        if self.env is None:
            return out
        out["model"] = self.env.summary()
        m = self._mode_result("all")
        if m:
            out.update(m)
        if self.want["pre"]:
            p = self._mode_result("pre")
            if p:
                out["pre"] = p
        if self.want["isf"] and len(self.hs) == len(self.env.devices):
            est = NB.estimate(self.env, self.hs)
            taus = next(iter(self.hs.values()))[0]
            out["isf"] = {**est, "cpu_s": sum(self.isf_cpu.values()), "taus_ps": [t * 1e12 for t in taus],
                          "trip_mv": self.isf_trip_mv,
                          "h_mv_per_fc": {self.env.devices[k].name: [x * 1e-12 for x in h]
                                          for k, (_, h) in sorted(self.hs.items())},
                          "outside_window": NB.outside_window(self.env, self.hs)}
        if self.want["trnoise"] and len(self.trn) == len(TRNOISE_LEVELS):
            lv = sorted(self.trn, key=lambda r: r["vd_mv"])
            out["trnoise"] = {"levels": lv, "na_mv": self.screen["na_mv"],
                              "fit": probit([r["vd_mv"] for r in lv], [r["n_one"] for r in lv],
                                            [r["n_tot"] for r in lv]),
                              "cpu_s": sum(r["cpu_s"] for r in lv)}
        return out


def interval_halfwidth(fit: dict) -> float:
    """Relative half-width of the 95 % interval (the larger side)."""
    s = fit["sigma"]
    return max(fit["ci_hi"] / s - 1, 1 - fit["ci_lo"] / s) if s > 0 else math.inf
