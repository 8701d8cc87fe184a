"""kusplit command line: one direction of flow, one sub-command per stage."""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from . import kit, spec
from .circuit import netlist as nl
from .circuit.sizing import SizeError
from .sim import ngspice as ng


def _variant(args_variant: str) -> str:
    if args_variant not in nl.VARIANTS:
        raise nl.NetlistError(f"unknown variant '{args_variant}' (choose one of: {', '.join(nl.VARIANTS)})")
    return args_variant


def cmd_netlist(a) -> int:
    v = _variant(a.variant)
    kit.check()
    out = Path(a.output)
    out.mkdir(parents=True, exist_ok=True)
    f = out / f"{nl.subckt_name(v, a.split)}{'' if a.form == 'sim' else '.lvs'}.spi"
    f.write_text(nl.write(v, a.form, a.split))
    print(f"wrote {f}")
    return 0


def cmd_spec(a) -> int:
    print(spec.table(spec.load()))
    return 0


def typical_decisions(variants, workroot: Path, netlists: dict | None = None) -> list[tuple[str, bool, dict]]:
    rows = []
    for v in variants:
        text = netlists[v] if netlists else nl.write(v)
        r = ng.run("decide.cir", workroot / f"decide_{v}{'_pex' if netlists else ''}", text, ng.OpPoint())
        vdd = kit.VDD_NOM
        ok = (r["a_outp"] > 0.9 * vdd and r["a_outm"] < 0.1 * vdd and
              r["b_outp"] < 0.1 * vdd and r["b_outm"] > 0.9 * vdd)
        rows.append((v, ok, r))
    return rows


def cmd_bench(a) -> int:
    kit.check()
    variants = list(nl.VARIANTS) if a.variant == "all" else [_variant(a.variant)]
    post = getattr(a, "post_layout", False)
    if getattr(a, "results", None) is None:
        a.results = "build/bench_pex" if post else "build/bench"
    netlists = None
    if post:
        from .signoff import flow
        netlists = flow.extracted_netlists(Path(a.build), tuple(variants))
        missing = [v for v in variants if v not in netlists]
        if missing:
            print(f"kusplit: no extracted netlist for {', '.join(missing)}: run `kusplit signoff` first",
                  file=sys.stderr)
            return 1
    bad = 0
    for v, ok, r in typical_decisions(variants, Path(a.workdir), netlists):
        print(f"{v:<11} +1 mV -> OUTP {r['a_outp']:.3f} V OUTM {r['a_outm']:.3f} V | "
              f"-1 mV -> OUTP {r['b_outp']:.3f} V OUTM {r['b_outm']:.3f} V  "
              f"{'PASS' if ok else 'FAIL'}")
        bad += not ok
    if getattr(a, "decide_only", True):
        return 1 if bad else 0
    from .sim import campaign
    form = "full" if a.full else ("post" if post else "short")
    if getattr(a, "noise_every_variant", False):
        if form != "post":
            print("kusplit: --noise-every-variant goes with --post-layout (and not --full)", file=sys.stderr)
            return 2
        form = "post-all"
    print(f"characterisation campaign, {form} form, "
          f"{'post-layout (extracted)' if netlists is not None else 'schematic'} netlists, "
          f"{a.workers or 'all'} workers (each ngspice single-threaded)")
    res = campaign.run(form, Path(a.results), a.workers, tuple(variants), netlists=netlists)
    _print_bench(res)
    print(f"{form} campaign: {res['runtime_s']:.0f} s wall on {res['workers']} workers; "
          f"results in {Path(a.results) / 'results.json'}")
    for name, err in res["errors"]:
        print(f"ERROR {name}: {err}")
    return 1 if (bad or res["errors"]) else 0


def _print_bench(res) -> None:
    for v, d in res["variants"].items():
        print(f"--- {v}")
        for e in d["energy"]:
            print(f"  energy     {e['label']:<16} {e['e_fj']:6.1f} fJ  (clock input {e['e_clk_fj']:.1f} fJ)")
        for s in d["strike_pos"]:
            print(f"  strike +   {s['label']:<16} Q {s['q_fc']:.3f} fC {'ok' if s['q_ok'] else 'NOT 71 fC'}  "
                  f"OUTP {s['out_win_v']:.3f} V OUTM {s['out_lose_v']:.3f} V  (one strike, td "
                  f"{s.get('td_ps', 0)} ps, tau_f {s.get('tauf_ps', 100)} ps; compared: swing gain)")
        for s in d["strike_neg"]:
            print(f"  strike -   {s['label']:<16} Q {s['q_fc']:.3f} fC {'ok' if s['q_ok'] else 'NOT 71 fC'}  "
                  f"cycle {s['e_cycle_fj']:.1f} fJ vs {s['e_cycle_ref_fj']:.1f} fJ")
        _print_strike_row(d.get("strike_sweep", []), "strike row")
        for n in d["noise"]:
            if "fit" in n:
                f = n["fit"]
                x = ""
                if "isf" in n:
                    x += f"; impulse-sensitivity estimate {n['isf']['sigma_mv']:.3f} mV"
                if "pre" in n:
                    x += f"; input pair only {n['pre']['fit']['sigma']:.3f} mV"
                print(f"  noise      {n['label']:<16} sigma {f['sigma']:.3f} mV [{f['ci_lo']:.3f}, "
                      f"{f['ci_hi']:.3f}] ({f['n']} decisions, every device{x})")
        for o in d["offset"]:
            if "rms_mv" in o:
                print(f"  offset     {o['label']:<16} rms {o['rms_mv']:.2f} mV sigma {o['sigma_mv']:.2f} mV "
                      f"({o['n']} seeds)")
        for x in d.get("delay", []):
            print(f"  delay      {x['label']:<16} {x['t_delay_ps']:6.1f} ps clock 50 % to the winner at "
                  f"0.75*VDD, 1 mV (noise bench's t_dec {x['t_dec_ps']:.1f} ps)")
        for f in d.get("fmax", []):
            print(f"  clock max  {f['label']:<16} {f['f_max_ghz']:.3f} GHz decides 1 mV "
                  f"(period {f['t_pass_ps']:.1f} ps; delay there {f['t_delay_at_fmax_ps']:.1f} ps)")
    ms = res.get("faults", {}).get("merged_strike") or []
    if ms:
        print("--- planted fault: two-path, tail nodes merged"
              + (" (extracted netlist)" if res.get("source") == "post-layout" else ""))
        _print_strike_row(ms, "fault")


def _print_strike_row(entries, what) -> None:
    """The strike row per point (two-path): per tau_f the winning output at the start of the
    evaluation and the worst over the strike times, with its time; the charges."""
    from .sim import check
    if not entries:
        return
    print(f"  {what}: 71 fC on vt0 at the start of the evaluation (the brief's case) and, where swept, "
          f"13 times td 0-600 ps after it; the lowest counts ({check.STRIKE_WORDING})")
    for e in entries:
        x = check.strike_entry(e)
        qs = [s["q_fc"] for s in e.get("strikes", [])]
        q = f"Q {min(qs):.3f}-{max(qs):.3f} fC" if qs else "no strikes"
        print(f"  {what:<10} {check.strike_line(x)}; {q} ({x['n']} strikes)")


def cmd_check(a) -> int:
    from .sim import campaign, check
    if getattr(a, "post_layout", False):
        return _check_post(a)
    res = campaign.load(Path(a.results))
    if res is None:
        print(f"kusplit: no bench results in {a.results}: run `kusplit bench` first (nothing measured)",
              file=sys.stderr)
        return 1
    out = check.rows(res, Path(a.layout))
    print(check.table(out))
    ok = check.ok(out)
    (Path(a.results) / "check.json").write_text(json.dumps(out, indent=1, default=str))
    if a.report:
        Path(a.report).write_text(check.report(out, res))
        print(f"wrote {a.report}")
    print(spec.unmet_table())
    print("CHECK " + ("PASS" if ok else "FAIL"))
    return 0 if ok else 1


def _check_post(a) -> int:
    from .signoff import flow
    from .sim import campaign, check
    res_s, res_p = campaign.load(Path(a.results)), campaign.load(Path(a.results_post))
    if res_s is None or res_p is None:
        print("kusplit: schematic or post-layout bench results missing: run `kusplit bench` and "
              "`kusplit bench --post-layout` first (nothing measured)", file=sys.stderr)
        return 1
    out_s, out_p = check.rows(res_s, Path(a.layout)), check.rows(res_p, Path(a.layout))
    print(check.side_by_side(out_s, out_p))
    for n in out_p["notes"]:
        print(f"post-layout note: {n}")
    ok = check.ok_both(out_s, out_p)
    (Path(a.results_post) / "check.json").write_text(json.dumps(out_p, indent=1, default=str))
    if a.report:
        so = {v: flow.load(v, Path(a.layout).parent) for v in nl.VARIANTS}
        Path(a.report).write_text(check.report_post(out_s, out_p, res_s, res_p, so))
        print(f"wrote {a.report}")
    print(spec.unmet_table())
    print("CHECK (schematic and post-layout) " + ("PASS" if ok else "FAIL"))
    return 0 if ok else 1


def cmd_layout(a) -> int:
    from . import layout
    v = _variant(a.variant)
    kit.check()
    gds = layout.build(v, Path(a.output), sep=a.sep)
    print(f"wrote {gds}")
    return 0


def cmd_drc(a) -> int:
    from .signoff import drc
    n, _ = drc.run(Path(a.build) / "layout" / a.variant / f"kusplit_{_variant(a.variant)}.gds")
    return 1 if n else 0


def cmd_lvs(a) -> int:
    from .signoff import lvs
    ok, problems = lvs.run(Path(a.build) / "layout" / a.variant / f"kusplit_{_variant(a.variant)}.gds",
                           a.variant)
    for p in problems[:20]:
        print(f"  {p}")
    return 0 if ok else 1


def cmd_signoff(a) -> int:
    from .signoff import flow
    kit.check()
    variants = list(nl.VARIANTS) if a.variant == "all" else [_variant(a.variant)]
    bad = 0
    for v in variants:
        r = flow.run(v, Path(a.build), a.sep)
        sep = ", ".join(f"{k} {d:.2f} um" for k, d in r["separation_um"].items()) or "one path"
        print(f"{v:<11} area {r['area_um2']:.1f} um^2 | DRC {r['drc_violations']} | LVS "
              f"{'match' if r['lvs_match'] else 'MISMATCH'} | separation {'ok' if r['separation_ok'] else 'FAIL'} "
              f"({sep}) | extraction {r['pex_caps']} caps, devices "
              f"{'agree' if not r['pex_device_diff'] else 'DIFFER: ' + '; '.join(r['pex_device_diff'])}"
              f"  {'PASS' if r['ok'] else 'FAIL'}")
        bad += not r["ok"]
    return 1 if bad else 0


def cmd_datasheet(a) -> int:
    from .sim import campaign, datasheet
    res = campaign.load(Path(a.results))
    if res is None:
        print(f"kusplit: no bench results in {a.results}: run `kusplit bench` first", file=sys.stderr)
        return 1
    res_p = campaign.load(Path(a.results_post)) if getattr(a, "results_post", None) else None
    for f in datasheet.write(res, Path(a.docs), Path(a.layout), res_p):
        print(f"wrote {f}")
    return 0


def cmd_all(a) -> int:
    import time
    kit.check()
    build = Path(a.build)
    t0 = time.time()

    def stage(i, text):
        print(f"[{i}/7] {text}  ({time.time() - t0:.0f} s)", flush=True)
    stage(1, "netlists")
    for v in nl.VARIANTS:
        for form in ("sim", "lvs"):
            cmd_netlist(argparse.Namespace(variant=v, output=build / "netlist", form=form, split="slice"))
    stage(2, "layout and sign-off: DRC, LVS, separation rule, extraction")
    rc = cmd_signoff(argparse.Namespace(variant="all", build=str(build), sep=a.sep))
    stage(3, "benches on the schematic: typical decisions, then the characterisation campaign")
    form_full = bool(a.full)
    rc |= cmd_bench(argparse.Namespace(variant="all", workdir=str(build / "sim"), decide_only=False,
                                       full=form_full, workers=None, results=str(build / "bench")))
    stage(4, "benches on the extracted layouts")
    rc |= cmd_bench(argparse.Namespace(variant="all", workdir=str(build / "sim"), decide_only=False,
                                       full=form_full, workers=None, results=str(build / "bench_pex"),
                                       post_layout=True, build=str(build)))
    stage(5, "specification")
    cmd_spec(a)
    stage(6, "check against the frozen table, schematic and post-layout")
    rc |= cmd_check(argparse.Namespace(results=str(build / "bench"), results_post=str(build / "bench_pex"),
                                       layout=str(build / "layout"), report=a.report, post_layout=True))
    stage(7, "datasheets")
    rc |= cmd_datasheet(argparse.Namespace(results=str(build / "bench"), results_post=str(build / "bench_pex"),
                                           layout=str(build / "layout"), docs=a.docs))
    print(f"main job done in {time.time() - t0:.0f} s: {'PASS' if rc == 0 else 'FAIL (see above)'}")
    return rc


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="kusplit", description=__doc__)
    sub = p.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("netlist", help="write the comparator subcircuit")
    s.add_argument("--variant", required=True)
    s.add_argument("-o", "--output", required=True)
    s.add_argument("--form", choices=("sim", "lvs"), default="sim")
    s.add_argument("--split", choices=nl.SPLITS, default="slice",
                   help="slice (product), shared (paper Fig. 2b, analysis only), merged (planted fault)")
    s.set_defaults(fn=cmd_netlist)
    s = sub.add_parser("spec", help="print the frozen specification table")
    s.set_defaults(fn=cmd_spec)
    s = sub.add_parser("bench", help="typical decision bench, then the characterisation campaign "
                                     "(short form for CI; --full for the 45-point grid)")
    s.add_argument("--variant", default="all")
    s.add_argument("--workdir", default="build/sim")
    s.add_argument("--full", action="store_true", help="full corner grid, 40-seed Monte Carlo")
    s.add_argument("--decide-only", action="store_true", help="only the typical decision bench")
    s.add_argument("--workers", type=int, default=None, help="parallel ngspice jobs (default: cpu count)")
    s.add_argument("--results", default=None,
                   help="results folder (default build/bench, build/bench_pex with --post-layout)")
    s.add_argument("--post-layout", action="store_true",
                   help="characterise the extracted layouts (run `kusplit signoff` first)")
    s.add_argument("--noise-every-variant", action="store_true",
                   help="with --post-layout: transient noise at the CI form's points for every variant")
    s.add_argument("--build", default="build")
    s.set_defaults(fn=cmd_bench)
    s = sub.add_parser("check", help="hold the measured figures against the frozen table")
    s.add_argument("--results", default="build/bench")
    s.add_argument("--layout", default="build/layout", help="layout reports (area row)")
    s.add_argument("--report", default=None, help="also write a markdown report (docs/check-report.md)")
    s.add_argument("--post-layout", action="store_true",
                   help="schematic and post-layout figures side by side (both must pass)")
    s.add_argument("--results-post", default="build/bench_pex")
    s.set_defaults(fn=cmd_check)
    for name, fn, hlp in (("drc", cmd_drc, "kit DRC deck (--no_density) on a built layout"),
                          ("lvs", cmd_lvs, "kit LVS deck against the generated netlist")):
        s = sub.add_parser(name, help=hlp)
        s.add_argument("--variant", required=True)
        s.add_argument("--build", default="build")
        s.set_defaults(fn=fn)
    s = sub.add_parser("layout", help="write the layout (GDS) of one variant")
    s.add_argument("--variant", required=True)
    s.add_argument("-o", "--output", required=True)
    s.add_argument("--sep", type=float, default=2.0, help="declared minimum tail-path separation (um)")
    s.set_defaults(fn=cmd_layout)
    s = sub.add_parser("signoff", help="layout, DRC, LVS, separation rule and extraction per variant")
    s.add_argument("--variant", default="all")
    s.add_argument("--build", default="build")
    s.add_argument("--sep", type=float, default=2.0)
    s.set_defaults(fn=cmd_signoff)
    s = sub.add_parser("datasheet", help="regenerate docs/datasheet-<variant>.md and plots")
    s.add_argument("--results", default="build/bench")
    s.add_argument("--results-post", default="build/bench_pex",
                   help="post-layout results for the post-layout column (skipped if absent)")
    s.add_argument("--layout", default="build/layout")
    s.add_argument("--docs", default="docs")
    s.set_defaults(fn=cmd_datasheet)
    s = sub.add_parser("all", help="the main job")
    s.add_argument("--build", default="build")
    s.add_argument("--sep", type=float, default=2.0)
    s.add_argument("--full", action="store_true", help="full corner grid instead of the short form")
    s.add_argument("--report", default="docs/check-report.md")
    s.add_argument("--docs", default="docs")
    s.set_defaults(fn=cmd_all)
    a = p.parse_args(argv)
    try:
        return a.fn(a)
    except (kit.KitError, nl.NetlistError, SizeError, spec.SpecError, ng.SimError) as e:
        print(f"kusplit: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
