"""The noise bench: its model, its generator, its reproducibility and its design.

Simulations here are small (schematic two-path at tt/1.32 V/125 C, where the noise is at its
limit); the graded noise points are the campaign's (test_bench_campaign.py, test_postlayout.py).
"""
import math

import numpy as np
import pytest

from kusplit.sim import benches as B
from kusplit.sim import ngspice as ng
from kusplit.sim import noisebench as NB
from kusplit.sim import noisegen as G
from kusplit.sim import noisemodel as M
from kusplit.sim.corners import HOT
from kusplit.sim.fit import phi_cdf, probit
from kusplit.sim.noisepoint import NoisePoint, split

OP = ng.OpPoint(*HOT)


@pytest.fixture(scope="module")
def env(build_dir):
    """The noise model of the schematic two-path comparator at tt/1.32 V/125 C."""
    return NB.envelope("two", OP, build_dir / "noise" / "model", 0.0)


# ---- the noise model --------------------------------------------------------------------

def test_every_device_with_distinct_drain_and_source_is_noisy():
    devs = M.devices(B.netlist("two"), "two")
    names = {d.name for d in devs}
    assert "MCT_0" not in names and "MCT_1" not in names          # MOS capacitors: d = s
    assert {"MN1_0", "MN2_1", "MP3", "MP6", "MP9", "MN10", "MN14", "MN14B", "MN12", "MN12B", "MN13B", "MN5R_1B"} <= names
    assert len(devs) == 24
    assert {d.group for d in devs if d.name.startswith("MN1_")} == {"input pair"}
    M.check_sizes()


def test_extracted_fingers_merge_into_the_schematic_devices(extracted):
    for v, text in extracted.items():
        sch = {d.name: d for d in M.devices(B.netlist(v), v)}
        pex = {d.name: d for d in M.devices(text, v)}
        assert set(pex) == set(sch), v
        for n, d in pex.items():
            assert d.w_um == pytest.approx(sch[n].w_um) and d.group == sch[n].group, (v, n)


def test_a_netlist_without_devices_is_refused():
    with pytest.raises(M.NoiseModelError):
        M.devices(".subckt x a b\nR1 a b 1k\n.ends\n", "two")


def test_densities_are_sized_from_noise(env):
    """Each device's density comes from .noise of its copy: the input devices at the
    evaluation carry 4kT*gamma*gm-sized densities (a few pA/rtHz), the off devices almost none,
    and the resets are noisy in reset and quiet in evaluation."""
    names = [d.name for d in env.devices]
    s = env.sizing
    t = env.t_rel
    pair = s[names.index("MN1_0")]
    rst = s[names.index("MP3")]
    assert 1.0 < math.sqrt(pair.max()) * 1e12 < 20.0
    assert math.sqrt(pair[t < -0.1e-9].max()) < 0.2 * math.sqrt(pair.max())
    assert rst[t < -0.1e-9].min() > 100 * rst[t > 0.1e-9].max()
    # white at the sizing frequency: 1 GHz and 10 GHz within 20 % for the input pair at its peak
    j = int(np.argmax(pair))
    assert 0.8 < math.sqrt(env.density[1e10][names.index("MN1_0"), j] / pair[j]) < 1.2
    assert 50e-12 < env.t_dec < 1.5e-9 and env.window.start < 0 < env.window.stop


# ---- the generator -----------------------------------------------------------------------

def test_samples_follow_the_envelope():
    w = G.Window(-0.2e-9, 0.4e-9)
    n = len(w.grid)
    env = np.linspace(1e-6, 3e-6, n)[None, :]
    a = G.samples(env, 4000, G.rng_for("test", 1))
    rms = np.sqrt(np.mean(a[0] ** 2, axis=0))
    assert rms[0] == 0 and rms[-1] == 0
    assert np.allclose(rms[1:-1], env[0, 1:-1], rtol=0.06)
    b = G.samples(env, 4000, G.rng_for("test", 1))
    assert np.array_equal(a, b)                          # the same key gives the same samples
    c = G.samples(env, 4000, G.rng_for("test", 2))
    assert not np.array_equal(a, c)
    off = G.samples(np.vstack([env, env]), 10, G.rng_for("t"), enabled=np.array([False, True]))
    on = G.samples(np.vstack([env, env]), 10, G.rng_for("t"))
    assert not off[0].any() and np.array_equal(off[1], on[1])   # switching one off leaves the other


def test_ngspice_applies_the_generated_noise_with_its_density(env, build_dir):
    """The input device's peak .noise density, as a constant envelope over 300 windows, through
    the file source into 1 ohm (benches/noise_psd.cir): ngspice puts a time point on every
    sample and applies exactly the generated values, and the one-sided density of what it
    applied, between 0.5 and 5 GHz, is the .noise density within 10 %."""
    k = [d.name for d in env.devices].index("MN1_0")
    s0 = float(env.sizing[k].max())
    w = G.Window(-0.3e-9, 0.7e-9)
    n = len(w.grid)
    ncyc = 300
    a = G.samples(np.full((1, n), math.sqrt(s0 / (2 * w.nt))), ncyc, G.rng_for("psd", 1))
    work = build_dir / "noise" / "psd"
    work.mkdir(parents=True, exist_ok=True)
    inc = G.write(work, [("0", "n0")], w, a)
    r = ng.run("noise_psd.cir", work, B.netlist("two"), ng.OpPoint(params={"ncyc": ncyc}),
               files={"noise_src.inc": inc})
    assert r["n_rows"] > ncyc * n
    data = np.loadtxt(work / "noise_psd.txt", skiprows=1)
    t, v = data[:, 0], data[:, 1]
    # every sample is a simulator time point (within the 10-digit time resolution of the
    # file), and ngspice applies the generated value there
    f = np.loadtxt(work / "noise.txt")
    # the file ends with two zero rows, one grid step and one clock period after the last sample
    # (the file source's restart falls after the bench's stop time)
    assert not f[-2:, 1:].any() and f[-2, 0] == pytest.approx(f[-3, 0] + w.nt, abs=1e-14)
    assert f[-1, 0] == pytest.approx(f[-3, 0] + G.TCLK, abs=1e-14)
    tg, ag = f[1:-2, 0], f[1:-2, 1]
    i = np.clip(np.searchsorted(t, tg), 1, len(t) - 1)
    miss = np.minimum(np.abs(t[i] - tg), np.abs(t[i - 1] - tg))
    assert miss.max() < 1e-14, miss.max()
    rms = math.sqrt(float(np.mean(ag ** 2)))
    assert np.abs(np.interp(tg, t, v) - ag).max() < 0.01 * rms
    assert math.sqrt(float(np.mean(a[:, :, 1:-1] ** 2))) == pytest.approx(math.sqrt(s0 / (2 * w.nt)), rel=0.02)
    # density: periodograms of the windows on a 4x finer uniform grid, Hann taper
    fine = w.nt / 4
    m = 4 * (n - 3)
    taper = np.hanning(m)
    acc = np.zeros(m // 2 + 1)
    for c in range(ncyc):
        t0 = G.EDGE0 + G.TCLK * (1 + c) + w.grid[1]
        x = np.interp(t0 + fine * np.arange(m), t, v)
        acc += np.abs(np.fft.rfft(x * taper)) ** 2
    psd = 2 * fine * acc / ncyc / np.sum(taper ** 2)
    f = np.fft.rfftfreq(m, fine)
    band = (f >= 0.5e9) & (f <= 5e9)
    expect = s0 * np.sinc(f[band] * w.nt) ** 4
    ratio = float(np.mean(psd[band] / expect))
    assert 0.9 < ratio < 1.1, ratio


# ---- reproducibility ----------------------------------------------------------------------

def _point(build_dir, tag):
    ac = B.noise_ac("two", OP, build_dir / "noise" / f"ac_{tag}")
    p = NoisePoint("two", HOT, 64, build_dir / "noise" / f"point_{tag}", ac, "sch")
    from kusplit.sim.corners import Pool, cores
    pool = Pool(cores(), quiet=True)
    for j in p.jobs():
        pool.add(*j)
    pool.run()
    assert pool.failed == []
    return p.result()


def test_noise_point_run_twice_gives_identical_decisions(build_dir):
    a = _point(build_dir, "a")
    b = _point(build_dir, "b")
    assert a["fit"]["n"] == 64 and len(a["levels"]) == 4
    assert [l["bits"] for l in a["levels"]] == [l["bits"] for l in b["levels"]]
    assert [l["vd_mv"] for l in a["levels"]] == [l["vd_mv"] for l in b["levels"]]
    assert a["fit"]["sigma"] == b["fit"]["sigma"]
    # not a degenerate point: each stage's upper level gives more ones than its lower level and
    # the four levels together hold both decisions (the fit is defined).  A single level may hold
    # no ones (16 decisions at -1 sigma_pred: P(none) ~ 0.45 when sigma is 0.6 sigma_pred).
    lv = a["levels"]
    for stage in (1, 2):
        lo, hi = sorted((l for l in lv if l["stage"] == stage), key=lambda l: l["vd_mv"])
        assert lo["n_one"] < hi["n_one"], lv
    assert 0 < sum(l["n_one"] for l in lv) < sum(l["n_tot"] for l in lv)


# ---- the design: decisions by count, interval about +-15 % --------------------------------

def test_split_counts_whole_chunks():
    assert split(320) == (48, 112)
    assert split(96) == (16, 32)
    with pytest.raises(ValueError):
        split(100)


def test_two_stage_design_gives_about_15_percent_at_320_decisions():
    """Synthetic probit runs of the campaign's design (sigma 1, trip 0.1, prediction 30 % off):
    the median 95 % interval is within +-18 % and holds the true sigma in most runs."""
    rng = np.random.default_rng(5)
    n1, n2 = split(320)
    hw, cover = [], 0
    for _ in range(12):
        sp = 1.3
        x1 = np.array([-sp, sp])
        k1 = rng.binomial(n1, phi_cdf((x1 - 0.1)))
        f1 = probit(x1, k1, [n1, n1])
        s1 = min(max(f1["sigma"], sp / 2), 2 * sp)
        x2 = np.array([f1["mu"] - 1.5 * s1, f1["mu"] + 1.5 * s1])
        k2 = rng.binomial(n2, phi_cdf((x2 - 0.1)))
        f = probit(np.r_[x1, x2], np.r_[k1, k2], [n1, n1, n2, n2])
        hw.append(max(f["ci_hi"] / f["sigma"] - 1, 1 - f["ci_lo"] / f["sigma"]))
        cover += f["ci_lo"] <= 1.0 <= f["ci_hi"]
    assert np.median(hw) < 0.18, hw
    assert cover >= 9


@pytest.mark.parametrize("ndev", (1, G.MAX_COLUMNS, G.MAX_COLUMNS + 1, 33, 40))
def test_every_generated_column_reaches_the_circuit(ndev, build_dir):
    """The generator splits its sources over files of at most MAX_COLUMNS columns (ngspice
    45's file source read 33 columns as garbage, with a warning only); every source's
    waveform arrives at its own node, none is swapped with another, dropped or read as zero."""
    w = G.Window(-0.3e-9, 0.3e-9)
    a = G.samples(np.ones((ndev, len(w.grid))), 2, G.rng_for("cols", ndev))
    a *= (1 + np.arange(ndev))[:, None, None]           # each source its own scale
    work = build_dir / "noise" / f"cols{ndev}"
    work.mkdir(parents=True, exist_ok=True)
    inc = G.write(work, [("0", f"n{k}") for k in range(ndev)], w, a)
    assert len(G.files(ndev)) == -(-ndev // G.MAX_COLUMNS)
    ng.run("noise_cols.cir", work, B.netlist("two"), ng.OpPoint(params={"ncyc": 2}),
           files={"noise_src.inc": inc})
    data = np.loadtxt(work / "noise_cols.txt", skiprows=1)
    t = data[:, 0]
    for k in range(ndev):
        tg = np.concatenate([G.EDGE0 + G.TCLK * (1 + c) + w.grid for c in range(2)])
        ag = np.concatenate([a[k, c] for c in range(2)])
        applied = np.interp(tg, t, data[:, 1 + k])
        assert np.abs(applied - ag).max() < 1e-3 * (1 + k), k


def test_an_unreadable_noise_file_fails_the_run(build_dir):
    """A file source that cannot read its file only warns in ngspice: the runner fails it."""
    w = G.Window(-0.3e-9, 0.3e-9)
    a = G.samples(np.ones((1, len(w.grid))), 2, G.rng_for("cols", "bad"))
    work = build_dir / "noise" / "cols_bad"
    work.mkdir(parents=True, exist_ok=True)
    inc = G.write(work, [("0", "n0")], w, a)
    (work / "noise.txt").write_text("0 garbled\nnot a number\n")
    with pytest.raises(ng.SimError):
        ng.run("noise_cols.cir", work, B.netlist("two"), ng.OpPoint(params={"ncyc": 2}),
               files={"noise_src.inc": inc})
