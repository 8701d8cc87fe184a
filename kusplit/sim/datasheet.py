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
from . import check as C  # noqa: E402
from .benches import Q_STRIKE, STRIKE_AGREE_V, STRIKE_DELAYS_PS, STRIKE_TAUS_PS, TAU_F  # noqa: E402
from .fit import phi_cdf  # noqa: E402
from .noisepoint import interval_halfwidth  # noqa: E402

DOCS = Path("docs")
DPI = 100
TYP = "tt/1.2 V/27 C"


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


def _xpoint(d):
    """The noise point with the cross-checks (impulse sensitivity), else the worst one."""
    pts = [x for x in d["noise"] if "fit" in x]
    x = [p for p in pts if "isf" in p]
    return x[0] if x else (max(pts, key=lambda p: p["fit"]["ci_hi"]) if pts else None)


def plot_noise(d, v, out: Path, d_post=None):
    """P('1') against the input at the cross-check point, schematic (and post-layout)."""
    runs = [("schematic", _xpoint(d))] + ([("post-layout", _xpoint(d_post))] if d_post else [])
    runs = [(w, n) for w, n in runs if n]
    if not runs:
        return False
    fig, ax = plt.subplots(figsize=(5.5, 3.2))
    for c, (what, n) in enumerate(runs):
        for key, mk, name in (("", "o", "all devices"), ("pre", "s", "input pair only")):
            m = n if key == "" else n.get(key)
            if not m or "fit" not in m:
                continue
            f = m["fit"]
            x = np.array([l_["vd_mv"] for l_ in m["levels"]])
            p = np.array([l_["n_one"] / l_["n_tot"] for l_ in m["levels"]])
            xs = np.linspace(f["mu"] - 3 * f["sigma"], f["mu"] + 3 * f["sigma"], 200)
            col = f"C{2 * c + (key == 'pre')}"
            ax.plot(x, p, mk, color=col, ms=4)
            ax.plot(xs, phi_cdf((xs - f["mu"]) / f["sigma"]), "-", color=col, lw=1,
                    label=f"{what} @ {n['label']}, {name}: {f['sigma']:.3f} mV "
                          f"[{f['ci_lo']:.3f}, {f['ci_hi']:.3f}], {f['n']} dec.")
    ax.set_xlabel("differential input (mV)")
    ax.set_ylabel("P(decision = 1)")
    ax.set_title(f"{v}: transient noise (Gaussian CDF fits, 95 % intervals)", fontsize=8)
    ax.legend(fontsize=5.5, loc="upper left")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)
    return True


def plot_isf(d, v, out: Path, d_post=None):
    """Density and impulse sensitivity along the evaluation, per device group."""
    n = _xpoint(d_post) if d_post else None
    n = n if n and "isf" in n else _xpoint(d)
    if not n or "isf" not in n or "model" not in n:
        return False
    isf = n["isf"]
    taus = np.array(isf["taus_ps"])
    rows = {r["name"]: r for r in n["model"]["devices"]}
    fig, ax = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True)
    seen = {}
    for name, h in isf["h_mv_per_fc"].items():
        g = rows[name]["group"]
        if isf["groups_mv"].get(g, 0) < 0.01 or g in seen:
            continue
        seen[g] = len(seen)
        ax[1].plot(taus, np.abs(h), color=f"C{seen[g]}", lw=1, label=f"{g} ({name})")
        dens = n["model"]["density_pa"][name]
        ax[0].plot(n["model"]["t_ps"], dens, color=f"C{seen[g]}", lw=1, label=f"{g} ({name})")
    ax[0].set_ylabel("drain noise (pA/rtHz, 1 GHz)")
    ax[1].set_ylabel("|h| (mV per fC)")
    ax[1].set_yscale("log")
    ax[1].set_ylim(1e-4, None)
    ax[1].set_xlabel("time after the clock edge (ps); shaded: noise window")
    for a_ in ax:
        a_.axvspan(*n["model"]["window_ps"], color="0.92")
        a_.grid(alpha=0.3)
    ax[0].legend(fontsize=5.5, ncol=2)
    ax[0].set_title(f"{v} {'post-layout' if d_post and n is _xpoint(d_post) else 'schematic'} @ "
                    f"{n['label']}: noise model and impulse sensitivity", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)
    return True


def noise_section(v, d, pngs, d_post=None) -> list[str]:
    """The noise model, every graded point with its 95 % interval, each device group's
    contribution, the cross-checks, and what the model leaves out."""
    L = ["", "## Input-referred noise", "",
         "Every device whose drain and source differ carries a drain-source noise current in the "
         "bench (never in the block): white on a grid NT, its rms at each sample sqrt(S(t)/(2 NT)), "
         "with S(t) the device's own one-sided drain-current density from `.noise` at 1 GHz at its "
         "terminal voltages at time t of the noise-free evaluation (benches/noise_traj.cir, "
         "benches/noise_dev.cir: one isolated copy of the device per 10 ps, its per-device summary).  "
         "That is the trnoise sizing na = en/sqrt(2 NT) with an envelope that follows each device "
         "along the evaluation, so the input pair, the drain resets (their kT/C as they open), the "
         "latch input PMOS, the cross-coupled pairs, the equaliser, the output resets (kT/C on the "
         "outputs), the tail switches and resets and the clock inverter all add their noise where "
         "they have it.  The samples come from a seeded generator (numpy PCG64, root seed and the "
         "point's name; ngspice 45's TRNOISE ignores every seed) through an XSPICE file source "
         "with a breakpoint on every sample (benches/noise_tran.cir): the same command gives the "
         "same decisions, bit for bit.  Noise is on in a window of each evaluation, from 300 ps "
         "before the clock edge to 200 ps after the decision of a 1 mV input.  The figure graded "
         "is the 95 % upper bound of the sigma of a Gaussian CDF fitted (maximum likelihood, "
         "profile-likelihood interval) to P('1') over four levels placed in two stages about the "
         "noise-free trip point; the row is met only when that bound is under the limit.", ""]
    for what, dd in (("schematic", d), ("post-layout", d_post)):
        if not dd:
            continue
        pts = [n for n in dd["noise"] if "fit" in n]
        if not pts:
            continue
        L += [f"Graded points, {what}:", "",
              "| corner | trip (mV) | window (ps) | NT (ps) | decisions | levels (mV) | fitted sigma (mV) "
              "| 95 % interval (mV) | upper bound | CPU (s) |", "|---|---|---|---|---|---|---|---|---|---|"]
        for n in pts:
            f, m = n["fit"], n.get("model", {})
            win = m.get("window_ps", [float("nan")] * 2)
            lv = ", ".join(f"{x['vd_mv']:+.2f}" for x in n["levels"])
            L.append(f"| {n['label']} | {n['trip_mv']:+.3f} | {win[0]:.0f} to {win[1]:.0f} | "
                     f"{m.get('nt_ps', float('nan')):.2f} | {f['n']} | {lv} | {f['sigma']:.3f} | "
                     f"{f['ci_lo']:.3f}-{f['ci_hi']:.3f} | {'**' if f['ci_hi'] > 0.6 else ''}"
                     f"{f['ci_hi']:.3f}{'**' if f['ci_hi'] > 0.6 else ''} | {n.get('cpu_s', 0):.0f} |")
        L.append("")
        for n in pts:
            if "isf" not in n:
                continue
            isf = n["isf"]
            rows = {r["name"]: r for r in n["model"]["devices"]}
            L += [f"Contributions, {what} @ {n['label']} (impulse-sensitivity estimate: each device's "
                  "sensitivity h(tau) of the decision to a charge on it, benches/noise_isf.cir, "
                  "sigma^2 = sum of integral S/2 h^2; the groups add in power):", "",
                  "| group | devices | peak density (pA/rtHz) | contribution (mV) | share of the variance |",
                  "|---|---|---|---|---|"]
            tot = isf["sigma_mv"] ** 2
            for g, mv in sorted(isf["groups_mv"].items(), key=lambda x: -x[1]):
                devs = [nm for nm, r in rows.items() if r["group"] == g]
                pk = max(rows[nm]["peak_pa"] for nm in devs)
                L.append(f"| {g} | {', '.join(devs)} | {pk:.2f} | {mv:.3f} | {mv * mv / tot * 100:.1f} % |")
            L.append(f"| **all** | {len(rows)} devices | | **{isf['sigma_mv']:.3f}** | 100 % |")
            L += ["", "| cross-check | transient noise (mV) | estimate (mV) | ratio |", "|---|---|---|---|",
                  f"| all devices | {n['fit']['sigma']:.3f} [{n['fit']['ci_lo']:.3f}, {n['fit']['ci_hi']:.3f}] | "
                  f"{isf['sigma_mv']:.3f} (impulse sensitivity) | {n['fit']['sigma'] / isf['sigma_mv']:.2f} |"]
            if "pre" in n:
                p = n["pre"]["fit"]
                ip = isf["groups_mv"]["input pair"]
                L.append(f"| input pair only (the previous bench's model) | {p['sigma']:.3f} "
                         f"[{p['ci_lo']:.3f}, {p['ci_hi']:.3f}] | {ip:.3f} (impulse sensitivity) | {p['sigma'] / ip:.2f} |")
            if "trnoise" in n:
                t = n["trnoise"]["fit"]
                ip = isf["groups_mv"]["input pair"]
                L.append(f"| previous bench (TRNOISE on the inputs, not reproducible), same run | "
                         f"{t['sigma']:.3f} [{t['ci_lo']:.3f}, {t['ci_hi']:.3f}] | {ip:.3f} | "
                         f"{t['sigma'] / ip:.2f} |")
            sh = isf.get("outside_window", {})
            L += ["", f"Share of the estimate within 50 ps of the window's start: {sh.get('start', 0):.1e}; "
                  f"within 50 ps of the observation time: {sh.get('end', 0):.1e}.  CPU of the estimate "
                  f"({len(rows)} devices x {len(isf['taus_ps'])} impulse times): {isf['cpu_s']:.0f} s.", ""]
            if "trnoise" in n:
                tn, nw = n["trnoise"], n
                per_old = tn["cpu_s"] / tn["fit"]["n"]
                per_new = nw["cpu_s"] / nw["fit"]["n"]
                eq_old = tn["cpu_s"] * (interval_halfwidth(tn["fit"]) / interval_halfwidth(nw["fit"])) ** 2
                L += [f"CPU in one run at this point: previous bench {per_old:.3f} s per decision "
                      f"({tn['fit']['n']} decisions, 4 fixed levels, 95 % interval "
                      f"{tn['fit']['ci_lo'] / tn['fit']['sigma'] - 1:+.0%}/{tn['fit']['ci_hi'] / tn['fit']['sigma'] - 1:+.0%}); "
                      f"this bench {per_new:.3f} s per decision ({nw['fit']['n']} decisions, "
                      f"{nw['fit']['ci_lo'] / nw['fit']['sigma'] - 1:+.0%}/{nw['fit']['ci_hi'] / nw['fit']['sigma'] - 1:+.0%}): "
                      f"a ratio of {per_old / per_new:.1f} per decision.  Per point, at the same interval "
                      f"(its width goes as 1/sqrt(decisions)): previous bench {eq_old:.0f} s, this bench "
                      f"{nw['cpu_s']:.0f} s, a ratio of {eq_old / nw['cpu_s']:.1f}.", ""]
            L += ["Noise model at this point (drain-current density at 1 GHz, at its peak along the "
                  "evaluation; its ratio at 100 MHz and at 10 GHz to that value):", "",
                  "| device | group | W/L (um), fingers | drain, gate, source | peak (pA/rtHz) | at (ps) | "
                  "100 MHz / 1 GHz | 10 GHz / 1 GHz | contribution (mV) |", "|---|---|---|---|---|---|---|---|---|"]
            for r in n["model"]["devices"]:
                L.append(f"| {r['name']} | {r['group']} | {r['w_um']:g}/{r['l_um']:g}, {r['nf']} | "
                         f"{r['d']}, {r['g']}, {r['s']} | {r['peak_pa']:.2f} | {r['t_peak_ps']:.0f} | "
                         f"{r['r100m']:.2f} | {r['r10g']:.2f} | {isf['devices_mv'].get(r['name'], 0):.3f} |")
            L.append("")
    if "isf" in pngs:
        L += [f"![noise model and impulse sensitivity](datasheet-{v}-isf.png)", ""]
    if "noise" in pngs:
        L += [f"![noise](datasheet-{v}-noise.png)", ""]
    L += ["What the model leaves out: flicker noise below the sizing frequency (the density is "
          "taken at 1 GHz; the 100 MHz / 1 GHz column shows how much 1/f adds there, and lower "
          "frequencies act as a slowly wandering offset, which the offset row holds); the induced "
          "gate noise and the gate resistance noise are counted as drain current with the gate "
          "held (as `.noise` of the isolated device gives them), not as a current into the gate "
          "node, and their correlation with the channel noise is dropped; the extracted layout "
          "has no wiring resistance (Magic extracts capacitance only), so no resistor noise; "
          "the devices' noise outside the window (the share at the window's edges above is the "
          "check); the densities are those of the noise-free trajectory at the trip point, which "
          "after the decision no longer describe the winning and losing sides (noise then cannot "
          "change the decision).", "",
          ".noise screen at every corner measured (one input device at the integration operating "
          "point, benches/noise_ac.cir; the integrator estimate of the input pair alone, used to "
          "choose the points and place the first levels):", "",
          "| corner | en (nV/rtHz) | t_int (ps) | estimate (mV) |", "|---|---|---|---|"]
    for a in d["noise_ac"]:
        L.append(f"| {a['label']} | {a['en_nv']:.2f} | {a['tint_ps']:.0f} | {a['sigma_est_mv']:.3f} |")
    return L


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


def speed_section(v, d, d_post=None) -> list[str]:
    """Decision delay at every corner measured and the highest clock at typical, schematic and
    post-layout side by side, with the cross-checks (compared, never graded)."""
    runs = [("schematic", d)] + ([("post-layout", d_post)] if d_post else [])
    if not any(x.get("delay") or x.get("fmax") for _, x in runs):
        return []
    L = ["", "## Speed (compared, not graded)", "",
         "Decision delay (benches/delay.cir): from the clock's 50 % rising crossing to the winning "
         "output's rising crossing of 0.75*VDD, 1 mV at 0.7 V, 250 MHz, 3 fF loads, in the periodic "
         "steady state (the third evaluation; the first after the DC point is shown beside it).  The "
         "figure is the slower of +1 mV (OUTP wins) and -1 mV (OUTM wins).  Cross-check: the noise "
         "bench's own decision time (benches/noise_traj.cir, outputs split by VDD/2 at 1 mV), from "
         "the same 50 % point.", ""]
    outs = {w: {"speed": C.speed({v: x}), "speed_xchecks": C.speed_xchecks({v: x})} for w, x in runs}
    dl = {w: {x["label"]: x for x in dd.get("delay", [])} for w, dd in runs}
    labels = list(dict.fromkeys(lb for w in dl for lb in dl[w]))
    if labels:
        head = "| corner |" + "".join(f" {w} delay (ps) | +1 / -1 mV (ps) | first cycle (ps) | t_dec (ps) |"
                                       for w, _ in runs)
        L += [head, "|---|" + "---|---|---|---|" * len(runs)]
        for lb in labels:
            row = f"| {lb} |"
            for w, _ in runs:
                x = dl[w].get(lb)
                row += (" - | - | - | - |" if x is None else
                        f" {x['t_delay_ps']:.1f} | {x['t_pos_ps']:.1f} / {x['t_neg_ps']:.1f} | "
                        f"{x['t_first_ps']:.1f} | {x['t_dec_ps']:.1f} |")
            L.append(row)
        L += [""] + [f"Slowest corner measured, {w}: {C._where(outs[w]['speed'][v].get('delay_slow'), 'ps')}."
                     for w, _ in runs if outs[w]["speed"][v].get("delay_slow")]
    L += ["", "Highest clock (benches/fmax.cir, typical only): the comparator decides 1 mV at a clock "
          "period when, for +1 mV and for -1 mV, in the periodic steady state (three cycles checked "
          "after two), the winning output is >= 0.75*VDD and the losing output <= 0.25*VDD at the end "
          "of the evaluation half-period, and the outputs are <= 0.1*VDD and the preamplifier drains "
          ">= 0.9*VDD at the end of the reset half-period.  The period is bisected between 0.25 ns and "
          "4 ns in 10 steps (edges 50 ps at every period); 1.1 and 1.5 times the period found must "
          f"decide too.  The seed paper ran its comparator at {C.PAPER_CLOCK_GHZ:g} GHz (Table III, 65 nm).", "",
          "| | " + " | ".join(w for w, _ in runs) + " |", "|---|" + "---|" * len(runs)]
    for name, fn in (("highest clock deciding 1 mV", C._fmax),
                     ("decision delay at that clock", lambda s: f"{C._ps(s.get('delay_at_fmax_ps'))} ps"),
                     ("decision delay at 250 MHz", lambda s: f"{C._ps(s.get('delay_typ_ps'))} ps")):
        L.append(f"| {name} | " + " | ".join(fn(outs[w]["speed"][v]) for w, _ in runs) + " |")
    xs = [(w, outs[w]["speed_xchecks"]) for w, _ in runs]
    if d_post is not None:
        xs.append(("post-layout", C.clock_xchecks(outs["schematic"], outs["post-layout"])))
    if any(x for _, x in xs):
        L += ["", "Cross-checks (each ratio within its band, or the check fails):", ""]
        L += [f"- {w}: {line}" for w, x in xs for line in C.speed_xcheck_lines(x)]
    return L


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
        dp = res_post["variants"].get(v) if res_post else None
        for kind, fn in (("offset", plot_offset), ("noise", lambda d_, v_, p_: plot_noise(d_, v_, p_, dp)),
                         ("isf", lambda d_, v_, p_: plot_isf(d_, v_, p_, dp)), ("energy", plot_energy)):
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
          "smaller, because most of that charge flows while the CLK voltage is still rising.", ""]
    dp = res_post["variants"].get(v) if res_post else None
    pe = {e["label"]: e for e in (dp or {}).get("energy", [])}
    if pe:
        L += ["Schematic and post-layout side by side (the extracted wiring on CLK is charged from the "
              "clock source every cycle: it adds to Q+ x VDD, and, being a capacitance that gives its "
              "charge back, little to the source's integral v*i):", "",
              "| corner | VDD energy (fJ) | clock Q+ x VDD (fJ) | clock integral v*i (fJ) | post-layout VDD "
              "energy (fJ) | post-layout clock Q+ x VDD (fJ) | post-layout clock integral v*i (fJ) |",
              "|---|---|---|---|---|---|---|"]
    else:
        L += ["| corner | VDD energy (fJ) | clock Q+ x VDD (fJ) | clock integral v*i (fJ) |", "|---|---|---|---|"]
    for e in d["energy"]:
        row = f"| {e['label']} | {e['e_fj']:.1f} | {e['e_clk_fj']:.1f} | {e['e_clk_vi_fj']:.1f} |"
        if pe:
            p = pe.get(e["label"])
            row += (" - | - | - |" if p is None else
                    f" {p['e_fj']:.1f} | {p['e_clk_fj']:.1f} | {p['e_clk_vi_fj']:.1f} |")
        L.append(row)
    if "energy" in pngs:
        L += ["", f"![energy](datasheet-{v}-energy.png)"]
    L += speed_section(v, d, dp)
    L += noise_section(v, d, pngs, res_post["variants"].get(v) if res_post else None)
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
    taus = " and ".join(f"{t} ps" for t in STRIKE_TAUS_PS)
    swept = [x["label"] for x in chk.get("strike", []) if x["times"] == "sweep"]
    swept = ", ".join(swept) if swept else "none in this campaign: the row then fails"
    L += ["", "## Single-event strike on tail node vt0", "",
          f"ngspice EXP current source as a double exponential, Q = {Q_STRIKE*1e15:g} fC, "
          f"tau_r = tau_f/5, injected into vt0 (one of the paths) in the second evaluation; 1 mV input "
          "(OUTP wins), output read when the evaluation half period ends (6.95 ns).  tau_r = tau_f/5 is "
          "the ratio Wrobel et al. (IEEE TNS 61(4), 2014) showed keeps the double exponential accurate, "
          "as the paper used.  The double-exponential form itself is Messenger's (IEEE TNS 1982): a fast "
          "rise for the prompt drift collection and a slower fall, tau_f, for the collection that "
          "follows.  The bench integrates each strike's source current through its 0 V sense source back "
          "to the charge and fails unless it is 71 fC within 1 %.  PSP has no junction breakdown: "
          "vt0 voltages are not physical.", "",
          f"**The strike row (two-path) is graded at tau_f = {taus}**, at the start of the evaluation "
          "(the middle of the rising clock edge: the brief's case) at every corner measured, and where "
          f"the campaign sweeps ({swept}; ss/1.08 V/-55 C in the CI forms, every corner in the full "
          "form) at the "
          f"{len(STRIKE_DELAYS_PS)} strike times td = {STRIKE_DELAYS_PS[0]}, {STRIKE_DELAYS_PS[1]}, ..., "
          f"{STRIKE_DELAYS_PS[-1]} ps after the start.  The lowest winning output over all of them counts: "
          f"this is {C.STRIKE_WORDING}.  Later strikes matter because the tail resets are gated by the "
          "preamplifier drains and stay on for the first 100-200 ps of the evaluation, shunting a strike "
          "at the start.  The sweep runs one struck copy per strike beside one unstruck reference in one "
          "transient (benches/strike_sweep.cir); its figure is checked against the one-strike deck "
          "(benches/strike.cir) at the worst strike time of each tau_f and at the start with "
          f"tau_f = {TAU_F*1e12:g} ps, within {STRIKE_AGREE_V*1e3:g} mV."]
    ent = [x for x in chk.get("strike", [])] if v == "two" else []
    if ent:
        L += ["", "| corner | strike times | tau_f | at the start (td 0) | worst over the strike times | at td |",
              "|---|---|---|---|---|---|"]
        for x in ent:
            for t, p in x["per_tau"].items():
                st = "-" if p["start"] is None else f"{p['start']:.4f} V"
                L.append(f"| {x['label']} | {C.plan_words(x['times'])} | {t} ps | {st} | "
                         f"{p['worst']:.4f} V | {p['worst_td']} ps |")
    L += ["", f"One strike at the start with tau_f = {TAU_F*1e12:g} ps (tau_r = {TAU_F*1e12/5:g} ps; "
          "benches/strike.cir), every variant: the compared strikes (swing gain, gain loss) and, for the "
          "two-path, the one-strike check of the sweep deck.", "",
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
