"""Datasheets docs/datasheet-<variant>.md with small PNG plots, from the campaign results.

Everything shown is read from build/bench/results.json and the wrdata files of
the strike runs it points to; nothing is typed in.
"""
from __future__ import annotations

from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .. import spec as S  # noqa: E402
from ..circuit.sizing import SIZING  # noqa: E402
from . import check as C  # noqa: E402
from .benches import NT_NOISE, Q_STRIKE, TAU_F  # noqa: E402
from .fit import phi_cdf  # noqa: E402

DOCS = Path("docs")
DPI = 100
TYP = "tt/1.2 V/27 C"


def _typ(lst):
    for x in lst:
        if x["label"] == TYP:
            return x
    return lst[0] if lst else None


def _wave(path):
    p = Path(path)
    if not p.exists():
        return None
    with p.open() as fh:
        names = fh.readline().split()
    return names, np.loadtxt(p, skiprows=1)


def plot_strike(res, out: Path, at: str = TYP):
    fig, ax = plt.subplots(4, 1, figsize=(6.4, 6.4), sharex=True)
    cols = {"unhardened": "C3", "two": "C0", "four": "C2"}
    for v, d in res["variants"].items():
        s = [x for x in d["strike_pos"] if x["label"] == at]
        w = _wave(s[0]["wave"]) if s else None
        if w is None:
            continue
        names, a = w
        t = a[:, 0] * 1e9
        col = {n: a[:, i] for i, n in enumerate(names)}
        m = (t > 4.5) & (t < 7.2)
        c = cols.get(v, "k")
        if v == "unhardened":
            ax[0].plot(t[m], col["v(inp)"][m] * 1e3 - 700, "k-", lw=1, label="inp - 0.7 V")
            ax[0].plot(t[m], col["v(inn)"][m] * 1e3 - 700, "k--", lw=1, label="inn - 0.7 V")
        ax[1].plot(t[m], col["i(vset)"][m] * 1e3, color=c, lw=1, label=v)
        ax[2].plot(t[m], col["v(outpa)"][m], color=c, lw=1.2, label=f"{v} outp")
        ax[2].plot(t[m], col["v(outma)"][m], color=c, lw=0.8, ls="--")
        ax[3].plot(t[m], col["v(xa.x1.dip)"][m], color=c, lw=1.2, label=f"{v} dip")
        ax[3].plot(t[m], col["v(xa.x1.dim)"][m], color=c, lw=0.8, ls="--")
    ax[0].set_ylabel("input (mV)")
    ax[1].set_ylabel("strike (mA)")
    ax[2].set_ylabel("outputs (V)")
    ax[3].set_ylabel("drains (V)")
    ax[3].set_xlabel("time (ns); strike at 4.975 ns, evaluation ends 6.95 ns")
    for a_ in ax:
        a_.legend(fontsize=6, loc="upper right")
        a_.grid(alpha=0.3)
    fig.suptitle(f"Positive strike {Q_STRIKE*1e15:g} fC on vt0, {at} (solid outp/dip, dashed outm/dim)", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)


def plot_offset(d, v, out: Path):
    o = max(d["offset"], key=lambda x: x.get("n", 0)) if d["offset"] else None
    if not o or "rms_mv" not in o:
        return False
    x = [s["vos_mv"] for s in o["samples"]]
    fig, ax = plt.subplots(figsize=(5, 3))
    ax.hist(x, bins=max(5, len(x) // 3), color="C0", alpha=0.8)
    ax.axvline(0, color="k", lw=0.8)
    ax.set_xlabel("trip point (mV)")
    ax.set_ylabel("samples")
    ax.set_title(f"{v}: {o['n']} MC seeds at {o['label']}: rms {o['rms_mv']:.2f} mV, "
                 f"sigma {o['sigma_mv']:.2f} mV", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)
    return True


def plot_noise(d, v, out: Path):
    n = _typ([x for x in d["noise"] if "fit" in x])
    if not n:
        return False
    f = n["fit"]
    x = np.array([l_["vd_mv"] for l_ in n["levels"]])
    p = np.array([l_["n_one"] / l_["n_tot"] for l_ in n["levels"]])
    xs = np.linspace(x.min() * 1.6, x.max() * 1.6, 200)
    fig, ax = plt.subplots(figsize=(5, 3))
    ax.plot(x, p, "o", label=f"{int(f['n'])} decisions")
    ax.plot(xs, phi_cdf((xs - f["mu"]) / f["sigma"]), "-",
            label=f"Gaussian CDF: sigma {f['sigma']:.3f} mV [{f['ci_lo']:.3f}, {f['ci_hi']:.3f}]")
    ax.set_xlabel("differential input (mV)")
    ax.set_ylabel("P(decision = 1)")
    ax.set_title(f"{v}: transient noise at {n['label']}", fontsize=8)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)
    return True


def plot_energy(d, v, out: Path):
    e = d["energy"]
    if not e:
        return False
    fig, ax = plt.subplots(figsize=(6, 3))
    xs = np.arange(len(e))
    ax.bar(xs - 0.2, [x["e_fj"] for x in e], 0.4, label="VDD (graded)")
    ax.bar(xs + 0.2, [x["e_clk_fj"] for x in e], 0.4, label="clock input Q+ x VDD")
    ax.axhline(150, color="r", lw=0.8, label="limit 150 fJ")
    ax.set_xticks(xs)
    ax.set_xticklabels([x["label"].replace(" ", "") for x in e], rotation=90, fontsize=5 if len(e) > 10 else 7)
    ax.set_ylabel("fJ per comparison")
    ax.set_title(f"{v}: energy over corners, 250 MHz, 1 mV at 0.7 V", fontsize=8)
    ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)
    return True


def write(res: dict, docs: Path = DOCS, layout_root: Path = C.LAYOUT, res_post: dict | None = None) -> list[Path]:
    docs = Path(docs)
    docs.mkdir(exist_ok=True)
    written = []
    strike_png = docs / "datasheet-strike.png"
    plot_strike(res, strike_png)
    written.append(strike_png)
    cold = docs / "datasheet-strike-ss-cold.png"
    plot_strike(res, cold, "ss/1.08 V/-55 C")
    written.append(cold)
    spec = S.load()
    for v, d in res["variants"].items():
        own = C.rows({**res, "variants": {v: d}, "faults": {}, "errors": []}, layout_root)["graded"]
        post = None
        if res_post and v in res_post.get("variants", {}):
            post = C.rows({**res_post, "variants": {v: res_post["variants"][v]}, "faults": {}, "errors": []},
                          layout_root)["graded"]
        chk = C.rows(res, layout_root)
        pngs = {}
        for kind, fn in (("offset", plot_offset), ("noise", plot_noise), ("energy", plot_energy)):
            p = docs / f"datasheet-{v}-{kind}.png"
            if fn(d, v, p):
                pngs[kind] = p
                written.append(p)
        md = _markdown(res, v, d, own, chk, pngs, spec, post, res_post)
        f = docs / f"datasheet-{v}.md"
        f.write_text(md)
        written.append(f)
    return written


def _markdown(res, v, d, own, chk, pngs, spec, post=None, res_post=None):
    L = [f"# kusplit comparator, variant `{v}`: datasheet", "",
         f"Regenerated by `kusplit datasheet` from the {res['form']} campaign of {res['date']} "
         f"(`kusplit bench{' --full' if res['form'] == 'full' else ''}`).  IHP SG13G2, "
         "sg13_lv_nmos/sg13_lv_pmos only, ngspice 45 with the kit's .spiceinit and cornerMOSlv.lib.", "",
         "## Graded rows (worst over the corners measured; for the strike row the two-path variant)", "",
         ("Post-layout: the same benches on the Magic extraction of the signed-off layout "
          f"({res_post['form']} form, {res_post['date']})." if post else
          "Post-layout: not run (`kusplit signoff` then `kusplit bench --post-layout`)."), "",
         "| row | brief | frozen | schematic worst | where | status | post-layout worst | where | status |",
         "|---|---|---|---|---|---|---|---|---|"]
    pmap = {r["id"]: r for r in (post or [])}
    for r in own:
        if r["id"] == "strike_two" and v != "two":
            continue
        w = "-" if r["worst"] is None else f"{r['worst']:.4g} {r['unit']}"
        if r.get("extra"):
            w += f" ({r['extra']})"
        p = pmap.get(r["id"])
        if p is None:
            pw, pwhere, pst = "not run", "-", "-"
        else:
            pw = "-" if p["worst"] is None else f"{p['worst']:.3g} {p['unit']}"
            if p.get("extra"):
                pw += f" ({p['extra']})"
            pwhere, pst = p["where"], p["status"]
        L.append(f"| {r['id']} | {r['brief']} | {r['frozen']} | {w} | {r['where']} | {r['status']} | "
                 f"{pw} | {pwhere} | {pst} |")
    L += ["", "## Energy per comparison", "",
          "Graded: all charge drawn from VDD over 4 whole cycles (each evaluation followed by the reset "
          "that recharges it) times VDD, per comparison — the energy this block takes from its supply.  "
          "The clock-input figure (charge the clock source delivers while charging the CLK gates, times "
          "VDD) is printed beside it but not graded: that energy is spent by the clock driver, which "
          "belongs to the clock tree, not to this block.  The clock source's own energy integral(v*i) is "
          "smaller, because most of that charge flows while the CLK voltage is still rising.", "",
          "| corner | VDD energy (fJ) | clock Q+ x VDD (fJ) | clock integral v*i (fJ) |", "|---|---|---|---|"]
    for e in d["energy"]:
        L.append(f"| {e['label']} | {e['e_fj']:.1f} | {e['e_clk_fj']:.1f} | {e['e_clk_vi_fj']:.1f} |")
    if "energy" in pngs:
        L += ["", f"![energy](datasheet-{v}-energy.png)"]
    s = SIZING["MIN"]
    L += ["", "## Input-referred noise", "",
          f".noise of one input device ({s.w_um:g}/{s.l_um:g} um, the pair's side) biased at the "
          "integration operating point read from a transient (benches/noise_ac.cir): spot density "
          "en at 1 GHz.  Each input gets a trnoise source of rms na = en/sqrt(2 NT) on the grid "
          f"NT = {NT_NOISE*1e12:.4g} ps, so the pair's differential density is sqrt(2) en.  "
          "The estimate sqrt(2 en^2/(2 t_int)) is the ideal integrator over t_int (edge to a 0.4 V "
          "drain drop).  The figure is the sigma of a Gaussian CDF fitted (maximum likelihood) to "
          "P('1') over four input levels centred on the noise-free trip point (systematic offset, "
          "Offset section), with the 95 % profile-likelihood interval.  Only the "
          "input pair's noise is modelled (the latch and reset devices add none in trnoise).", "",
          "| corner | en .noise (nV/rtHz) | t_int (ps) | estimate (mV) | trnoise na (mV) | "
          "trnoise rms/na | decisions | fitted sigma (mV) | 95 % interval |",
          "|---|---|---|---|---|---|---|---|---|"]
    ac = {a["label"]: a for a in d["noise_ac"]}
    for n in d["noise"]:
        a = ac.get(n["label"], {})
        if "fit" not in n:
            continue
        f = n["fit"]
        L.append(f"| {n['label']} | {a.get('en_nv', float('nan')):.2f} | {a.get('tint_ps', float('nan')):.0f} | "
                 f"{a.get('sigma_est_mv', float('nan')):.3f} | {n['na_mv']:.3f} | {n['vn_rms_ratio']:.3f} | "
                 f"{f['n']} | {f['sigma']:.3f} | {f['ci_lo']:.3f}-{f['ci_hi']:.3f} |")
    L += ["", "trnoise rms/na: the time-rms of the linearly interpolated trnoise waveform over na; "
          "sqrt(2/3) = 0.816 if ngspice sampled only between grid points, 1 at grid points only.", "",
          ".noise screen at every corner measured (no transient):", "",
          "| corner | en (nV/rtHz) | t_int (ps) | estimate (mV) |", "|---|---|---|---|"]
    for a in d["noise_ac"]:
        L.append(f"| {a['label']} | {a['en_nv']:.2f} | {a['tint_ps']:.0f} | {a['sigma_est_mv']:.3f} |")
    if "noise" in pngs:
        L += ["", f"![noise](datasheet-{v}-noise.png)"]
    L += ["", "## Offset (Monte Carlo)", "",
          "Fixed seeds 1..N, `.lib cornerMOSlv.lib mos_<corner>_mismatch` with `.options seed=N`, one "
          "ngspice run per sample; the trip point by successive approximation over +-40 mV (14 steps) in one "
          "running transient at 250 MHz, one decision per cycle after a warm-up cycle (benches/offset.cir): "
          "the comparator is in its periodic steady state, as in use.  Graded: rms about zero (a "
          "systematic offset counts).", "",
          "| corner | seeds | rms (mV) | sigma (mV) | mean (mV) |", "|---|---|---|---|---|"]
    for o in d["offset"]:
        if "rms_mv" in o:
            L.append(f"| {o['label']} | {o['n']} | {o['rms_mv']:.2f} | {o['sigma_mv']:.2f} | {o['mean_mv']:+.2f} |")
    if d.get("trip"):
        L += ["", "Systematic offset (the same bench without mismatch; the noise sweeps are centred on it):", "",
              "| corner | trip point (mV) |", "|---|---|"]
        for t in d["trip"]:
            L.append(f"| {t['label']} | {t['vos_mv']:+.3f} |")
    if "offset" in pngs:
        L += ["", f"![offset](datasheet-{v}-offset.png)"]
    L += ["", "## Single-event strike on tail node vt0", "",
          f"ngspice EXP current source as a double exponential, Q = {Q_STRIKE*1e15:g} fC, "
          f"tau_f = {TAU_F*1e12:g} ps, tau_r = tau_f/5 = {TAU_F*1e12/5:g} ps, injected at the middle of the "
          "rising clock edge of the second evaluation into vt0 (one of the paths).  tau_r = tau_f/5 is "
          "the ratio Wrobel et al. (IEEE TNS 61(4), 2014) showed keeps the double exponential accurate, "
          "as the paper used.  The double-exponential form itself is Messenger's (IEEE TNS 1982): a fast "
          "rise for the prompt drift collection and a slower fall, tau_f, for the collection that "
          "follows.  tau_f = 100 ps is a collection time of the order of 100 ps for a bulk junction, "
          "and it is long against the preamplifier's integration (t_int 50-120 ps in the noise table), "
          "so the struck tail stays raised for the whole integration: the harder case for this "
          "circuit.  The bench integrates the source current through a 0 V sense source back "
          "to the charge and fails unless it is 71 fC within 1 %.  Output read at the end of the "
          "evaluation half period (6.95 ns), 1 mV input (OUTP wins).  PSP has no junction breakdown: "
          "vt0 voltages are not physical.", "",
          "| corner | Q integrated (fC) | struck OUTP (V) | struck OUTM (V) | drain CM drop struck / normal (V) |",
          "|---|---|---|---|---|"]
    for s in d["strike_pos"]:
        L.append(f"| {s['label']} | {s['q_fc']:.3f} | {s['out_win_v']:.3f} | {s['out_lose_v']:.3f} | "
                 f"{s['drop_cm_v']:.3f} / {s['drop_cm_ref_v']:.3f} |")
    L += ["", "Negative strike (charge pulled out of vt0): energy of the struck cycle against the same "
          "cycle unstruck (the paper: +101.6 % unhardened, roughly doubled; compared, not graded).", "",
          "| corner | Q (fC) | struck cycle (fJ) | normal (fJ) | rise |", "|---|---|---|---|---|"]
    for s in d["strike_neg"]:
        L.append(f"| {s['label']} | {s['q_fc']:.3f} | {s['e_cycle_fj']:.1f} | {s['e_cycle_ref_fj']:.1f} | "
                 f"{(s['e_cycle_fj']/s['e_cycle_ref_fj']-1)*100:+.1f} % |")
    L += ["", "Compared with the paper (not graded):", "", "| row | paper | typical | over corners |",
          "|---|---|---|---|"]
    for c in chk["compared"]:
        if "swing_gain" in c["id"] and v not in c["id"]:
            continue
        t = "-" if c["typ"] is None else f"{c['typ']:+.1f} %"
        rg = "-" if not c["range"] else f"{c['range'][0]:+.1f} to {c['range'][1]:+.1f} %"
        L.append(f"| {c['id']} | {c['paper']} | {t} | {rg} |")
    L += ["", "Swing gain = struck winning output of this variant over the unhardened one, minus 1; "
          "corners where the unhardened comparator did not decide (output below 50 mV) are left out "
          "of the range and listed in the strike table above.", "",
          "![strike waveforms, typical](datasheet-strike.png)", "",
          "![strike waveforms, ss/1.08 V/-55 C](datasheet-strike-ss-cold.png)", ""]
    return "\n".join(L)
