"""Probit fit: P('1' | vd) = Phi((vd - mu)/sigma) by maximum likelihood (numpy only).

The 95 % interval of sigma is the profile-likelihood interval: every sigma whose
best log-likelihood (over mu) lies within chi2(1, 0.95)/2 = 1.92 of the maximum;
its ends are found on a grid and then by bisection between grid points.
"""
from __future__ import annotations

import math

import numpy as np



def _erf(z):
    """erf to 1.5e-7 (Abramowitz & Stegun 7.1.26), vectorised."""
    z = np.asarray(z, float)
    s = np.sign(z)
    a = np.abs(z)
    t = 1.0 / (1.0 + 0.3275911 * a)
    y = 1.0 - (((((1.061405429 * t - 1.453152027) * t) + 1.421413741) * t - 0.284496736) * t
               + 0.254829592) * t * np.exp(-a * a)
    return s * y

CHI2_1_95 = 3.841458820694124


def phi_cdf(z):
    return 0.5 * (1.0 + _erf(np.asarray(z, float) / math.sqrt(2.0)))


def loglik(x, k, n, mu, sigma) -> float:
    p = np.clip(phi_cdf((x - mu) / sigma), 1e-12, 1 - 1e-12)
    return float(np.sum(k * np.log(p) + (n - k) * np.log(1 - p)))


def _best_mu(x, k, n, sigma, mus):
    ll = [loglik(x, k, n, m, sigma) for m in mus]
    i = int(np.argmax(ll))
    # refine around the grid optimum
    lo, hi = mus[max(i - 1, 0)], mus[min(i + 1, len(mus) - 1)]
    for _ in range(30):
        a, b = lo + (hi - lo) / 3, hi - (hi - lo) / 3
        if loglik(x, k, n, a, sigma) < loglik(x, k, n, b, sigma):
            lo = a
        else:
            hi = b
    m = (lo + hi) / 2
    return m, loglik(x, k, n, m, sigma)


def probit(x, k, n) -> dict:
    """x: input levels; k: '1' counts; n: decisions per level.  Units of x kept."""
    x, k, n = (np.asarray(a, float) for a in (x, k, n))
    span = float(np.max(x) - np.min(x))
    if span <= 0:
        raise ValueError("probit: need at least two input levels")
    mus = np.linspace(np.min(x) - span, np.max(x) + span, 81)
    sigmas = np.geomspace(span / 200, span * 10, 240)
    prof = np.array([_best_mu(x, k, n, s, mus)[1] for s in sigmas])
    i = int(np.argmax(prof))
    # golden refinement of sigma on log scale around the grid optimum
    lo, hi = math.log(sigmas[max(i - 1, 0)]), math.log(sigmas[min(i + 1, len(sigmas) - 1)])
    for _ in range(30):
        a, b = lo + (hi - lo) / 3, hi - (hi - lo) / 3
        if _best_mu(x, k, n, math.exp(a), mus)[1] < _best_mu(x, k, n, math.exp(b), mus)[1]:
            lo = a
        else:
            hi = b
    sigma = math.exp((lo + hi) / 2)
    mu, llmax = _best_mu(x, k, n, sigma, mus)
    cut = llmax - CHI2_1_95 / 2
    inside = np.nonzero(prof >= cut)[0]
    if len(inside) == 0:
        inside = np.array([i])

    def crossing(a, b):
        """log-sigma where the profile crosses the cut between grid points a (inside) and b."""
        la, lb = math.log(sigmas[a]), math.log(sigmas[b])
        for _ in range(40):
            m = (la + lb) / 2
            if _best_mu(x, k, n, math.exp(m), mus)[1] >= cut:
                la = m
            else:
                lb = m
        return math.exp((la + lb) / 2)
    i0, i1 = int(inside.min()), int(inside.max())
    ci_lo = crossing(i0, i0 - 1) if i0 > 0 else float(sigmas[0])
    ci_hi = crossing(i1, i1 + 1) if i1 < len(sigmas) - 1 else float(sigmas[-1])
    return {"sigma": sigma, "mu": mu, "ci_lo": min(ci_lo, sigma), "ci_hi": max(ci_hi, sigma),
            "ci_open": bool(prof[0] >= cut or prof[-1] >= cut),
            "n": int(n.sum())}
