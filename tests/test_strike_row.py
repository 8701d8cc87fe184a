"""The strike row (strike_two) graded at the harder strike, over time: synthetic results, no
simulation.

The row is graded at tau_f = 50 and 100 ps, at the start of the evaluation at every point and
over the 13 strike times td = 0..600 ps where the form sweeps; the lowest winning output counts.
Every gate is held just inside and just past its limit on each side; a single failing
(td, tau_f) fails the row whichever it is; a charge that does not integrate back, a missing
strike time, fall time or result, or a missing one-strike comparison fails it (a check that
cannot run fails); the worst is the minimum (both orders).
"""

import pytest

from kusplit.sim import benches as B
from kusplit.sim import campaign, check
from kusplit.sim.corners import SHORT

TAUS = B.STRIKE_TAUS_PS
TIMES = B.STRIKE_DELAYS_PS
COLD = {"corner": "ss", "vdd": 1.08, "temp": -55.0, "label": "ss/1.08 V/-55 C"}     # limit 0.81 V
TYP = {"corner": "tt", "vdd": 1.2, "temp": 27.0, "label": "tt/1.2 V/27 C"}          # limit 0.90 V


def _strike(td, tau, out, q=71.0):
    return {"td_ps": td, "tauf_ps": tau, "q_fc": q, "q_ok": abs(q - 71.0) <= 0.71, "out_win_v": out,
            "out_lose_v": 0.0, "drop_cm_v": 1.0, "vt0_max_v": 0.3, "pre_v": 0.0}


def _entry(pt, times, out=None, over=None, q=None, drop=(), confirm_shift=0.0, confirm=True):
    """A strike entry: every (td, tau_f) of its plan at `out` (VDD by default), `over` setting some
    outputs, `q` some charges; `drop` leaves (td, tau_f) out; confirm runs at each tau_f's worst."""
    out = pt["vdd"] if out is None else out
    over, q = over or {}, q or {}
    delays = TIMES if times == "sweep" else (0,)
    st = [_strike(d, t, over.get((d, t), out), q.get((d, t), 71.0)) for t in TAUS for d in delays
          if (d, t) not in drop]
    e = {**pt, "times": times, "fault": None, "strikes": st, "ref": [], "confirm": [], "cpu_s": 0}
    if times == "sweep" and confirm:
        for t in TAUS:
            mine = [s for s in st if s["tauf_ps"] == t]
            if mine:
                w = min(mine, key=lambda s: s["out_win_v"])
                e["confirm"].append({"td_ps": w["td_ps"], "tauf_ps": t, "q_fc": 71.0, "q_ok": True,
                                     "out_win_v": w["out_win_v"] + confirm_shift, "out_lose_v": 0.0})
    return e


def _pos(pt, out=None, q=71.0):
    out = pt["vdd"] if out is None else out
    return {**pt, "pol": 1, "td_ps": 0, "tauf_ps": 100, "q_fc": q, "q_ok": abs(q - 71) <= 0.71,
            "out_win_v": out, "out_lose_v": 0.0, "drop_cm_v": 1.0, "drop_cm_ref_v": 1.1,
            "e_cycle_fj": 70, "e_cycle_ref_fj": 60, "vdd": pt["vdd"]}


def _res(entries=None, pos=None, plan=True, faults=None):
    """Campaign results with the strike row only: by default ss/1.08 V/-55 C swept and typical at
    the start, every output at VDD."""
    entries = [_entry(COLD, "sweep"), _entry(TYP, "start")] if entries is None else entries
    pos = [_pos(COLD), _pos(TYP)] if pos is None else pos
    two = {"energy": [], "strike_pos": pos, "strike_neg": [], "noise_ac": [], "noise": [], "offset": [],
           "strike_sweep": entries}
    res = {"form": "short", "variants": {"two": two}, "faults": {"merged_strike": faults or []},
           "errors": [], "date": "-", "runtime_s": 0, "workers": 1, "source": "schematic"}
    if plan:
        res["strike_plan"] = {"two": {e["label"]: e["times"] for e in entries}}
    return res


def _row(res, tmp_path):
    out = check.rows(res, tmp_path)
    return out, [r for r in out["graded"] if r["id"] == "strike_two"][0]


def test_good_results_pass_and_print_both_cases(tmp_path):
    out, r = _row(_res(), tmp_path)
    assert r["status"] == "PASS", (r, out["notes"])
    assert all(x["ok"] for x in out["strike_xchecks"]) and len(out["strike_xchecks"]) == 2 + 2
    assert "stricter than the brief's case" in r["extra"] and "never easier" in r["extra"]
    lines = [n for n in out["notes"] if n.startswith("strike_two ")]
    assert any("ss/1.08 V/-55 C (swept td 0-600 ps, 13 times): tau_f 50 ps: start 1.0800 V, worst 1.0800 V at td" in l
               for l in lines), lines
    assert any("tt/1.2 V/27 C (start only): tau_f 50 ps: start 1.2000 V; tau_f 100 ps: start 1.2000 V" in l
               for l in lines), lines
    md = check.report(out, _res(), unmet=False)
    assert "| ss/1.08 V/-55 C | swept td 0-600 ps, 13 times | 50 ps | 1.0800 V |" in md
    assert "Sweep deck against the one-strike deck" in md


@pytest.mark.parametrize("vdd_pt, lim", [(COLD, 0.81), (TYP, 0.90)])
def test_output_gate_just_inside_and_just_past(tmp_path, vdd_pt, lim):
    """0.75*VDD of the point: 1 mV over passes, 1 mV under fails (swept and start points)."""
    times = "sweep" if vdd_pt is COLD else "start"
    for out_v, status in ((lim + 0.001, "PASS"), (lim - 0.001, "FAIL"), (lim - 0.2, "FAIL")):
        ents = [_entry(vdd_pt, times, over={(0, 50): out_v})]
        if vdd_pt is TYP:
            ents.append(_entry(COLD, "sweep"))
        _, r = _row(_res(ents), tmp_path)
        assert r["status"] == status, (out_v, r)


@pytest.mark.parametrize("pt, td, tau", [(TYP, 0, 50), (TYP, 0, 100), (COLD, 0, 50), (COLD, 0, 100),
                                         (COLD, 300, 50), (COLD, 300, 100), (COLD, 600, 50), (COLD, 50, 100)])
def test_a_single_failing_strike_fails_the_row(tmp_path, pt, td, tau):
    """One (td, tau_f) under the limit, every other strike at VDD: the row fails and names it."""
    lim = 0.75 * pt["vdd"]
    ents = [_entry(COLD, "sweep", over={(td, tau): lim - 0.01} if pt is COLD else None),
            _entry(TYP, "start", over={(td, tau): lim - 0.01} if pt is TYP else None)]
    _, r = _row(_res(ents), tmp_path)
    assert r["status"] == "FAIL"
    assert r["worst"] == pytest.approx(lim - 0.01)
    assert r["where"] == f"two @ {pt['label']}, td {td} ps, tau_f {tau} ps", r["where"]


@pytest.mark.parametrize("q, ok", [(71.0, True), (70.30, True), (71.70, True), (70.28, False), (71.72, False),
                                   (35.5, False), (142.0, False)])
def test_charge_gate_each_side_on_any_strike(tmp_path, q, ok):
    """Each strike's charge back to 71 fC within 1 % (70.29-71.71 fC): a swept strike and a
    start strike each fail the row alone, whatever its output."""
    for pt, key in ((COLD, (250, 50)), (COLD, (0, 100)), (TYP, (0, 50))):
        ents = [_entry(COLD, "sweep", q={key: q} if pt is COLD else None),
                _entry(TYP, "start", q={key: q} if pt is TYP else None)]
        out, r = _row(_res(ents), tmp_path)
        assert (r["status"] == "PASS") is ok, (q, key, r, out["notes"])
        if not ok:
            assert any("charge" in n for n in out["notes"])


def test_charge_flag_from_the_bench_is_not_overruled(tmp_path):
    ents = [_entry(COLD, "sweep"), _entry(TYP, "start")]
    ents[0]["strikes"][5]["q_ok"] = False
    assert _row(_res(ents), tmp_path)[1]["status"] == "FAIL"


def test_one_strike_run_with_bad_charge_fails_the_row(tmp_path):
    _, r = _row(_res(pos=[_pos(COLD), _pos(TYP, q=72.0)]), tmp_path)
    assert r["status"] == "FAIL"


@pytest.mark.parametrize("drop", [((300, 50),), ((0, 100),), ((600, 100),),
                                  tuple((d, 100) for d in TIMES),          # a whole tau_f
                                  tuple((0, t) for t in TAUS)])            # the start case
def test_a_missing_strike_time_or_fall_time_fails(tmp_path, drop):
    ents = [_entry(COLD, "sweep", drop=drop), _entry(TYP, "start")]
    out, r = _row(_res(ents), tmp_path)
    assert r["status"] == "FAIL" and any("missing" in n for n in out["notes"]), out["notes"]


def test_a_missing_start_strike_at_a_start_point_fails(tmp_path):
    out, r = _row(_res([_entry(COLD, "sweep"), _entry(TYP, "start", drop=((0, 50),))]), tmp_path)
    assert r["status"] == "FAIL"


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), "1.2"])
def test_a_strike_without_a_result_fails(tmp_path, bad):
    ents = [_entry(COLD, "sweep"), _entry(TYP, "start")]
    ents[0]["strikes"][7]["out_win_v"] = bad
    out, r = _row(_res(ents), tmp_path)
    assert r["status"] == "FAIL" and any("no output" in n for n in out["notes"]), out["notes"]


def test_no_sweep_fails_even_if_every_start_passes(tmp_path):
    out, r = _row(_res([_entry(COLD, "start"), _entry(TYP, "start")]), tmp_path)
    assert r["status"] == "FAIL" and any("no point swept" in n for n in out["notes"])


def test_the_plan_is_held(tmp_path):
    """A point planned as swept but run at the start only, or not run, fails; an unknown plan
    fails."""
    res = _res([_entry(COLD, "start"), _entry(TYP, "sweep")])
    res["strike_plan"] = {"two": {COLD["label"]: "sweep", TYP["label"]: "sweep"}}
    assert _row(res, tmp_path)[1]["status"] == "FAIL"
    res = _res()
    res["strike_plan"]["two"]["ff/1.32 V/125 C"] = "start"
    assert _row(res, tmp_path)[1]["status"] == "FAIL"
    ents = [_entry(COLD, "sweep"), _entry(TYP, "start")]
    ents[1]["times"] = "some"
    assert _row(_res(ents, plan=False), tmp_path)[1]["status"] == "FAIL"


def test_without_strike_results_the_row_is_not_measured(tmp_path):
    res = _res()
    del res["variants"]["two"]["strike_sweep"]
    out, r = _row(res, tmp_path)
    assert r["status"] == "NOT MEASURED" and not check.ok(out)


@pytest.mark.parametrize("a, b", [((100, 50), (200, 100)), ((200, 100), (100, 50))])
def test_worst_is_the_minimum_in_both_orders(tmp_path, a, b):
    """Two unequal outputs over the limit: the row's worst, its where and the per-tau_f worst
    are the lower one, whichever order; the start values stay the start values."""
    ents = [_entry(COLD, "sweep", over={a: 0.95, b: 1.00}), _entry(TYP, "start")]
    out, r = _row(_res(ents), tmp_path)
    assert r["status"] == "PASS" and r["worst"] == 0.95
    assert r["where"] == f"two @ {COLD['label']}, td {a[0]} ps, tau_f {a[1]} ps"
    x = [e for e in out["strike"] if e["label"] == COLD["label"]][0]
    assert x["lowest"] == 0.95
    assert x["per_tau"][a[1]]["worst"] == 0.95 and x["per_tau"][a[1]]["worst_td"] == a[0]
    assert x["per_tau"][b[1]]["worst"] == 1.00 and x["per_tau"][b[1]]["worst_td"] == b[0]
    assert x["per_tau"][50]["start"] == x["per_tau"][100]["start"] == 1.08
    # the same two values in the start entries of two points
    ents = [_entry(COLD, "sweep"), _entry(TYP, "start", over={(0, 50): 0.95 + 0.12, (0, 100): 1.00 + 0.12})]
    out, r = _row(_res(ents), tmp_path)
    assert r["worst"] == pytest.approx(1.07) and "tau_f 50 ps" in r["where"]


def test_the_lowest_counts_even_where_the_start_passes(tmp_path):
    """The brief's case (td 0) passes at 1.08 V, a later strike time fails: the row fails, the
    start output is still printed beside the worst."""
    ents = [_entry(COLD, "sweep", over={(150, 50): 0.5}), _entry(TYP, "start")]
    out, r = _row(_res(ents), tmp_path)
    assert r["status"] == "FAIL" and r["worst"] == 0.5
    line = [n for n in out["notes"] if n.startswith("strike_two ss/")][0]
    assert "tau_f 50 ps: start 1.0800 V, worst 0.5000 V at td 150 ps" in line


# ---- the sweep deck against the one-strike deck -------------------------------------------

@pytest.mark.parametrize("shift, ok", [(0.0, True), (0.0049, True), (-0.0049, True), (0.0051, False),
                                       (-0.0051, False), (0.1, False)])
def test_sweep_against_one_strike_deck_each_side(tmp_path, shift, ok):
    """The confirm run at the worst strike time of each tau_f and the one-strike start run
    (tau_f 100 ps) within 5 mV of the sweep deck, either sign."""
    ents = [_entry(COLD, "sweep", over={(150, 50): 0.95}, confirm_shift=-shift), _entry(TYP, "start")]
    out, r = _row(_res(ents), tmp_path)
    assert all(x["ok"] for x in out["strike_xchecks"]) is ok
    assert (r["status"] == "PASS") is ok
    if not ok:
        assert not check.ok(out) and any("OUTSIDE" in l for l in check.table(out).splitlines())
    pos = [_pos(COLD), _pos(TYP, out=1.2 - shift)]          # the start run at tau_f 100 ps
    out, r = _row(_res(pos=pos), tmp_path)
    assert all(x["ok"] for x in out["strike_xchecks"]) is ok
    assert (r["status"] == "PASS") is ok


def test_sweep_against_one_strike_deck_must_be_made(tmp_path):
    """No confirm run, a confirm run away from the worst strike time, or no one-strike start run
    at a point: the comparison cannot be made and the row fails."""
    ents = [_entry(COLD, "sweep", over={(150, 50): 0.95}, confirm=False), _entry(TYP, "start")]
    assert _row(_res(ents), tmp_path)[1]["status"] == "FAIL"
    ents = [_entry(COLD, "sweep", over={(150, 50): 0.95}), _entry(TYP, "start")]
    ents[0]["confirm"][0]["td_ps"] = 200
    out, r = _row(_res(ents), tmp_path)
    assert r["status"] == "FAIL" and not check.ok(out)
    out, r = _row(_res(pos=[_pos(COLD)]), tmp_path)
    assert r["status"] == "FAIL"
    bad = [x for x in out["strike_xchecks"] if not x["ok"]]
    assert [x["label"] for x in bad] == [TYP["label"]]


# ---- the planted fault --------------------------------------------------------------------

def _fault(over=None, **kw):
    e = _entry(COLD, "sweep", over=over, **kw)
    e["fault"] = "merged"
    return e


def test_merged_fault_caught_only_by_a_failing_complete_sweep(tmp_path):
    res = _res(faults=[_fault({(100, 50): 0.23, (50, 100): 0.36}), {**_entry(TYP, "start"), "fault": "merged"}])
    res["strike_plan"]["fault"] = {COLD["label"]: "sweep", TYP["label"]: "start"}
    f = check.rows(res, tmp_path)["faults"][0]
    assert f["caught"] and f["n_fail"] == 1 and f["n_points"] == 2
    assert "tau_f 50 ps td 100 ps 0.230 V" in f["detail"] and "tau_f 100 ps td 50 ps 0.360 V" in f["detail"]
    assert "tt/1.2 V/27 C (start only): passes" in f["detail"]
    # all strikes pass: not caught
    res = _res(faults=[_fault()])
    assert not check.rows(res, tmp_path)["faults"][0]["caught"]
    # a failing output from a broken run (charge off, a strike missing, the plan not met) catches nothing
    for kw in ({"q": {(300, 100): 60.0}}, {"drop": ((600, 50),)}):
        res = _res(faults=[_fault({(100, 50): 0.23}, **kw)])
        out = check.rows(res, tmp_path)
        assert not out["faults"][0]["caught"] and not check.ok(out), kw
    res = _res(faults=[_fault({(100, 50): 0.23})])
    res["strike_plan"]["fault"] = {COLD["label"]: "sweep", TYP["label"]: "start"}
    assert not check.rows(res, tmp_path)["faults"][0]["caught"]
    # the one-strike deck at the fault's worst strike times: 4.9 mV away catches, 5.1 mV does not
    for shift, caught in ((0.0049, True), (-0.0049, True), (0.0051, False), (-0.0051, False)):
        res = _res(faults=[_fault({(100, 50): 0.23}, confirm_shift=shift)])
        f = check.rows(res, tmp_path)["faults"][0]
        assert f["caught"] is caught, (shift, f)
    res = _res(faults=[_fault({(100, 50): 0.23}, confirm=False)])
    assert not check.rows(res, tmp_path)["faults"][0]["caught"]


# ---- the schedule and the campaign's plan -------------------------------------------------

def test_schedule_is_13_times_by_2_fall_times():
    assert TIMES == tuple(range(0, 601, 50)) and len(TIMES) == 13 and TAUS == (50, 100)
    s = B.strike_schedule()
    assert len(s) == 26 and len(set(s)) == 26 and (0, 50) in s and (600, 100) in s
    inc = B.strikes_inc(s)
    assert inc.count("\nXS") == 26 and inc.count("\nISET") == 26 and inc.count("\nVSET") == 26
    assert ".csparam nstrike=26" in inc
    assert "ISET13 0 nset13 EXP(0 {pol*qset/(100p-20p)} {t0+0p} 20p {t0+0p} 100p)" in inc
    assert "ISET12 0 nset12 EXP(0 {pol*qset/(50p-10p)} {t0+600p} 10p {t0+600p} 50p)" in inc
    with pytest.raises(B.BenchError):
        B.strikes_inc([])


def _sweep_out(schedule, pre=0.0, drop=None, garble=None, garble2=None):
    lines = ["q = 7.1e-14", "outp_n = 1.08"]
    for j, (d, t) in enumerate(schedule):
        if j == drop:
            continue
        line = (f"strike j {j} pre {pre:g} q 7.10093E-14 outp 1.08004 outm 3.1E-06 cm 0.1 "
                f"vt0_max 0.45")
        if j == garble:
            line = line.replace("outp 1.08004", "outp nan?")
        if j == garble2:
            line = line.replace("outp 1.08004", "outp 1.0.8")
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_sweep_lines_parsed_strictly():
    s = B.strike_schedule((0, 50), (50, 100))
    rows = B.parse_sweep(_sweep_out(s), s, 1.08)
    assert [(r["td_ps"], r["tauf_ps"]) for r in rows] == s
    assert all(r["q_ok"] and r["q_fc"] == pytest.approx(71.0093) for r in rows)
    assert rows[0]["drop_cm_v"] == pytest.approx(0.98)
    for kw in ({"drop": 2}, {"garble": 1}, {"garble2": 0}, {"pre": 1.01e-4}):
        with pytest.raises(B.BenchError):
            B.parse_sweep(_sweep_out(s, **kw), s, 1.08)
    B.parse_sweep(_sweep_out(s, pre=0.99e-4), s, 1.08)             # just inside
    with pytest.raises(B.BenchError):
        B.parse_sweep(_sweep_out(s + [(100, 50)]), s, 1.08)         # a line more than scheduled
    with pytest.raises(B.BenchError):
        B.parse_sweep(_sweep_out(s), s + [(100, 50)], 1.08)         # a line fewer


def test_campaign_plans_the_sweep_where_each_form_says():
    """CI forms: the two-path swept at ss/1.08 V/-55 C with both tau_f and all 13 times, the
    start case at the other short corners; the full form sweeps every grid point; the fault runs
    the row's schedule (post-layout: at ss/1.08 V/-55 C, on the extracted netlist)."""
    cold = ("ss", 1.08, -55.0)
    for form in ("short", "post"):
        cfg = campaign.FORMS[form]
        assert tuple(cfg["strike_sweep"]) == (cold,) and cold in cfg["points"]
        assert campaign.strike_times(cold, cfg) == TIMES
        assert all(campaign.strike_times(p, cfg) == (0,) for p in cfg["points"] if p != cold)
    assert set(campaign.FORMS["short"]["fault_strike"]) == set(SHORT)
    assert all(campaign.strike_plan(p, campaign.FORMS["short"], fault=True) ==
               campaign.strike_plan(p, campaign.FORMS["short"]) for p in SHORT)
    assert tuple(campaign.FORMS["post"]["fault_strike"]) == (cold,)
    assert campaign.strike_times(cold, campaign.FORMS["post"], fault=True) == (0, 100, 200)
    full = campaign.FORMS["full"]
    assert len(full["points"]) == 45 and all(campaign.strike_times(p, full) == TIMES for p in full["points"])
    assert set(full["fault_strike"]) == set(full["points"])


def test_campaign_runs_the_plan_and_confirms_the_worst(monkeypatch, tmp_path):
    """With stand-in benches: one sweep run per tau_f at the swept point, one start run
    elsewhere; the one-strike deck at the worst strike time of each tau_f; the fault the same
    schedule; the check grades it and the fault is caught."""
    calls = []

    def sweep(variant, op, work, schedule, fault=None, pol=1):
        calls.append(("sweep", op.tag, fault, tuple(schedule)))
        lim = 0.75 * op.vdd
        out = {(d, t): op.vdd - 0.001 * d / 50 - (0.01 if t == 50 else 0) for d, t in schedule}
        if fault:
            out[(100, 50)] = lim - 0.3
        return {"vdd": op.vdd, "out_win_ref_v": op.vdd, "out_lose_ref_v": 0.0, "drop_cm_ref_v": 1.0, "cpu_s": 1.0,
                "strikes": [_strike(d, t, out[(d, t)]) for d, t in schedule]}

    def strike(variant, op, work, pol=1, fault=None, td_ps=0, tauf_ps=100):
        calls.append(("strike", op.tag, fault, (td_ps, tauf_ps)))
        v = op.vdd - 0.001 * td_ps / 50 - (0.01 if tauf_ps == 50 else 0) + 0.0004
        if fault and (td_ps, tauf_ps) == (100, 50):
            v = 0.75 * op.vdd - 0.3 + 0.0004
        return {**_pos({"corner": op.corner, "vdd": op.vdd, "temp": op.temp, "label": ""}, out=v),
                "td_ps": td_ps, "tauf_ps": tauf_ps, "cpu_s": 1.0}
    monkeypatch.setattr(B, "strike_sweep", sweep)
    monkeypatch.setattr(B, "strike", strike)
    res = {"strike_plan": {}, "variants": {"two": {"strike_sweep": []}}, "faults": {"merged_strike": []}}
    pool = campaign.Pool(2, quiet=True)
    campaign._strike_jobs(pool, campaign.FORMS["short"], tmp_path, res, post=False)
    pool.run()
    assert pool.failed == []
    sw = [c for c in calls if c[0] == "sweep"]
    cold = "ss_1.08V_-55C"
    assert sorted(len(c[3]) for c in sw if c[1] == cold and c[2] is None) == [13, 13]
    assert all(len(c[3]) == 2 and {x[0] for x in c[3]} == {0} for c in sw if c[1] != cold)
    assert sum(1 for c in sw if c[2] == "merged") == 6 and sum(1 for c in sw if c[2] is None) == 6
    conf = sorted((c[2] or "", c[3]) for c in calls if c[0] == "strike")
    # the worst of each tau_f (outputs fall with td; the fault's lowest at td 100 ps, tau_f 50 ps)
    assert conf == [("", (600, 50)), ("", (600, 100)), ("merged", (100, 50)), ("merged", (600, 100))]
    e = [x for x in res["variants"]["two"]["strike_sweep"] if x["label"] == "ss/1.08 V/-55 C"][0]
    assert len(e["strikes"]) == 26 and len(e["confirm"]) == 2
    assert res["strike_plan"]["two"]["ss/1.08 V/-55 C"] == "sweep"
    assert sum(k == "start" for k in res["strike_plan"]["two"].values()) == 4
    # post-layout: the fault on the extracted netlist at the swept point only
    calls.clear()
    res = {"strike_plan": {}, "variants": {"two": {"strike_sweep": []}}, "faults": {"merged_strike": []}}
    pool = campaign.Pool(2, quiet=True)
    campaign._strike_jobs(pool, campaign.FORMS["post"], tmp_path, res, post=True)
    pool.run()
    fs = [c for c in calls if c[0] == "sweep" and c[2]]
    assert [(c[1], c[2], c[3]) for c in fs] == [(cold, "merged_extracted",
                                                 tuple((d, t) for t in TAUS for d in (0, 100, 200)))]
    assert res["strike_plan"]["fault"] == {"ss/1.08 V/-55 C": "window"}
    assert sorted(c[3] for c in calls if c[0] == "strike" and c[2]) == [(100, 50), (200, 100)]
    full = _res(faults=res["faults"]["merged_strike"])
    full["strike_plan"]["fault"] = res["strike_plan"]["fault"]
    f = check.rows(full, tmp_path)["faults"][0]
    assert f["caught"] and "ss/1.08 V/-55 C (td 0, 100, 200 ps): fails at" in f["detail"], f
    assert [x["ok"] for x in f["xchecks"]] == [True, True]


def test_datasheet_describes_the_strike_as_graded(tmp_path):
    """The two-path datasheet says the row is graded at both tau_f, at the start and over the
    strike times, stricter than the brief's case, never easier, and lists each point's start
    and worst (with its time)."""
    from kusplit.sim import datasheet
    res = _res([_entry(COLD, "sweep", over={(150, 50): 0.95}), _entry(TYP, "start")])
    d = res["variants"]["two"]
    d["strike_neg"] = [dict(p, pol=-1) for p in d["strike_pos"]]
    for p in d["strike_pos"] + d["strike_neg"]:
        p["wave"] = str(tmp_path / "no-wave.txt")
    datasheet.write(res, tmp_path / "docs", tmp_path / "no-layout")
    md = (tmp_path / "docs" / "datasheet-two.md").read_text()
    assert "graded at tau_f = 50 ps and 100 ps" in md and "stricter than the brief's case" in md
    assert "never easier" in md and "the campaign sweeps (ss/1.08 V/-55 C;" in md
    assert "| ss/1.08 V/-55 C | swept td 0-600 ps, 13 times | 50 ps | 1.0800 V | 0.9500 V | 150 ps |" in md
    assert "| tt/1.2 V/27 C | start only | 100 ps | 1.2000 V | 1.2000 V | 0 ps |" in md


@pytest.mark.parametrize("key, bad", [("td_ps", None), ("tauf_ps", None), ("td_ps", 150.5), ("q_fc", "71"),
                                      ("q_fc", None), ("q_fc", float("nan"))])
def test_a_strike_with_unreadable_fields_fails(tmp_path, key, bad):
    ents = [_entry(COLD, "sweep"), _entry(TYP, "start")]
    ents[0]["strikes"][3][key] = bad
    out, r = _row(_res(ents), tmp_path)
    assert r["status"] == "FAIL" and not check.ok(out), (key, bad)
