"""Speed and clock-input rows (compared, never graded): decision delay, highest clock, and the
post-layout clock-input energy, each held against an independent figure.

Synthetic results test the gates (each fails just past its limit, and on a factor of 2, a swapped
edge or a swapped sense); ngspice runs on the schematic two-path comparator at typical, and on
its extracted layout for the clock energy, test the benches themselves.
"""
import re

import pytest

from kusplit import spec as S
from kusplit.sim import benches as B
from kusplit.sim import campaign, check
from kusplit.sim import ngspice as ng
from kusplit.sim.corners import TYPICAL, label

TYP = "tt/1.2 V/27 C"
PT = {"corner": "tt", "vdd": 1.2, "temp": 27.0, "label": TYP}


# ---- "decides" (benches/fmax.cir) ---------------------------------------------------------

GOOD = {"vddv": 1.2, "win_min": 1.19, "lose_max": 0.01, "rst_out_max": 0.01, "rst_drain_min": 1.19}


def test_decides_holds_each_threshold_and_fails_just_past_it():
    assert B.decides(GOOD)
    eps = 1e-6
    at_limit = {"win_min": 0.75 * 1.2, "lose_max": 0.25 * 1.2, "rst_out_max": 0.1 * 1.2,
                "rst_drain_min": 0.9 * 1.2}
    past = {"win_min": -eps, "lose_max": +eps, "rst_out_max": +eps, "rst_drain_min": -eps}
    for k, lim in at_limit.items():
        assert B.decides({**GOOD, k: lim}), k
        assert not B.decides({**GOOD, k: lim + past[k]}), k
    # a swapped sense (winner low, loser high) does not decide
    assert not B.decides({**GOOD, "win_min": 0.01, "lose_max": 1.19})


def test_fmax_deck_header_states_the_thresholds_the_code_holds():
    head = "\n".join(l for l in (ng.BENCHES / "fmax.cir").read_text().splitlines() if l.startswith("*"))
    for frac, what in ((B.WIN_FRAC, "winning outputs"), (B.LOSE_FRAC, "losing outputs"),
                       (B.RST_OUT_FRAC, "outputs"), (B.RST_DRAIN_FRAC, "drains")):
        assert re.search(rf"{what}[^*]*?[<>]= {frac:g}\*VDD", head.replace("\n*", " ")), (what, frac)


# ---- bisection over the clock period ------------------------------------------------------

def _bisect(t0, lo=0.25e-9, hi=4e-9, steps=10):
    calls = []

    def at(t):
        calls.append(t)
        return t >= t0
    return B.bisect_period(at, lo, hi, steps), calls


@pytest.mark.parametrize("t0", [0.3e-9, 0.6713e-9, 1.2094e-9, 3.9e-9])
def test_bisection_finds_the_shortest_deciding_period(t0):
    """Ten steps after the two ends: the bracket holds the true limit and is (4-0.25)/2^10 wide;
    the figure is the shortest period that decided (never the longest, never the failing one)."""
    b, calls = _bisect(t0)
    assert len(calls) == 12
    assert b["t_fail"] < t0 <= b["t_pass"]
    assert b["t_pass"] - b["t_fail"] == pytest.approx((4e-9 - 0.25e-9) / 2 ** 10)
    assert max(t for t in calls if t >= t0) == 4e-9 and b["t_pass"] == min(t for t in calls if t >= t0)


def test_bisection_ends_refused_or_bounded():
    with pytest.raises(B.BenchError):
        _bisect(4.1e-9)                       # does not decide at the longest period
    b, calls = _bisect(0.2e-9)                # decides at the shortest: only a bound
    assert b == {"t_pass": 0.25e-9, "t_fail": None} and len(calls) == 2


# ---- the cross-check gates (synthetic results) --------------------------------------------

def _delay(t=300.0, tdec=298.0, prev=None, lb=TYP):
    return {**PT, "label": lb, "t_delay_ps": t, "t_pos_ps": t, "t_neg_ps": t,
            "t_prev_ps": t if prev is None else prev, "t_first_ps": t + 8, "t_dec_ps": tdec,
            "tclk_ns": 4.0, "vdd": 1.2}


def _fmax(f=1.5, td=300.0):
    return {**PT, "f_max_ghz": f, "f_fail_ghz": f * 1.005, "t_pass_ps": 1e3 / f,
            "t_fail_ps": 1e3 / f / 1.005, "t_delay_at_fmax_ps": td, "bounded_below_only": False}


def _R(delays=None, fm=None, e_clk=15.0, vi=3.0, wire=None):
    d = {"energy": [{**PT, "e_fj": 60.0, "e_clk_fj": e_clk, "e_clk_vi_fj": vi}],
         "delay": delays if delays is not None else [_delay()], "fmax": [fm or _fmax()]}
    if wire is not None:
        d["clk_wire_ff"] = wire
    return {"two": d}


def _ok(xs, what):
    return [x["ok"] for x in xs if x["what"].startswith(what)]


def test_speed_rows_are_compared_never_graded():
    assert "delay" not in S.GRADED_IDS and "fmax" not in S.GRADED_IDS
    assert [r["id"] for r in S.load()["graded"]] == list(S.GRADED_IDS)
    sp = check.speed(_R(delays=[_delay(300), _delay(640, 630, lb="ss/1.08 V/-55 C"),
                                _delay(250, 248, lb="ff/1.32 V/-55 C")]))["two"]
    assert sp["delay_typ_ps"] == 300 and sp["delay_slow"] == (640, "ss/1.08 V/-55 C")     # max, not min
    assert sp["fmax_ghz"] == 1.5 and sp["e_clk_typ"] == 15.0


def test_delay_against_t_dec_catches_factor_two_and_swapped_edge():
    """Band 0.9..1.2: just inside passes, just outside fails; a factor 2 either way fails, and a
    delay read from the falling edge (the half period, 2 ns, late) fails."""
    lo, hi = check.DEC_BAND
    for t, ok in ((300 * lo * 1.001, True), (300 * hi * 0.999, True), (300 * lo * 0.999, False),
                  (300 * hi * 1.001, False), (600, False), (150, False), (300 + 2000, False)):
        xs = check.speed_xchecks(_R(delays=[_delay(t, 300.0)], fm=_fmax(0.9 / (2 * t * 1e-3))))
        assert _ok(xs, "decision delay / noise_traj") == [ok], (t, xs)


def test_steady_state_gate():
    for prev, ok in ((300 / 1.0099, True), (300 / 0.9901, True), (300 / 1.0101, False), (300 / 0.9899, False)):
        xs = check.speed_xchecks(_R(delays=[_delay(300, 298, prev)]))
        assert _ok(xs, "decision delay, evaluation 2") == [ok], prev


def test_highest_clock_against_delay_catches_factor_two():
    """f_max x 2 t_delay in 0.6..1.0: the evaluation half-period must hold the delay.  The
    measured ratio (0.90) passes, twice and half the clock fail, and the limits hold sharply."""
    lo, hi = check.FMAX_BAND
    for f, ok in ((1.5, True), (3.0, False), (0.75, False), (hi / 0.6 * 0.999, True),
                  (hi / 0.6 * 1.001, False), (lo / 0.6 * 1.001, True), (lo / 0.6 * 0.999, False)):
        xs = check.speed_xchecks(_R(fm=_fmax(f)))
        assert _ok(xs, "highest clock") == [ok], (f, xs)
    # a highest clock with no delay at typical to compare with is a failed check, not a pass
    xs = check.speed_xchecks(_R(delays=[_delay(lb="ss/1.08 V/-55 C")]))
    assert _ok(xs, "highest clock") == [False]


def test_clock_energy_cross_check_catches_factor_two():
    """Post-layout Q+ x VDD against the schematic's plus C_wire(CLK) VDD^2: 15 + 12 fF x 1.44 V^2
    = 32.28 fJ predicted; the band's limits hold sharply and a factor 2 either way fails."""
    out_s = {"speed": check.speed(_R(e_clk=15.0))}
    pred = 15.0 + 12.0 * 1.44
    lo, hi = check.CLK_BAND
    for e, ok in ((pred * 1.07, True), (pred * lo * 1.001, True), (pred * hi * 0.999, True),
                  (pred * lo * 0.999, False), (pred * hi * 1.001, False), (pred * 2, False), (pred / 2, False)):
        out_p = {"speed": check.speed(_R(e_clk=e, wire=12.0))}
        xs = check.clock_xchecks(out_s, out_p)
        assert [x["ok"] for x in xs] == [ok], (e, xs)
        empty = {"graded": [], "notes": [], "faults": []}
        assert check.ok_both({**out_s, **empty}, {**out_p, **empty}) is ok


def _res(e_fj=60.0):
    """A whole campaign result that passes every graded row (area aside)."""
    strike = {**PT, "q_fc": 71.0, "q_ok": True, "out_win_v": 1.2, "out_lose_v": 0.0, "drop_cm_v": 1.0,
              "drop_cm_ref_v": 1.1, "e_cycle_fj": 70, "e_cycle_ref_fj": 60, "vdd": 1.2}
    d = {"energy": [{**PT, "e_fj": e_fj, "e_clk_fj": 10, "e_clk_vi_fj": 3}],
         "strike_pos": [strike], "strike_neg": [dict(strike)], "noise_ac": [],
         "noise": [{**PT, "fit": {"sigma": 0.3, "mu": 0, "ci_lo": 0.25, "ci_hi": 0.36, "n": 320}}],
         "offset": [{**PT, "n": 40, "rms_mv": 5.0, "sigma_mv": 5.0, "mean_mv": 0.0, "samples": []}]}
    return {"form": "short", "variants": {"unhardened": d, "two": dict(d)}, "faults": {}, "errors": [],
            "date": "-", "runtime_s": 0, "workers": 1}


def test_failed_speed_cross_check_fails_the_check_and_rows_print(tmp_path):
    res = _res()
    for v in res["variants"]:
        res["variants"][v] = {**res["variants"][v], "delay": [_delay()], "fmax": [_fmax()]}
    out = check.rows(res, tmp_path)
    assert all(x["ok"] for x in out["speed_xchecks"])
    md = check.report(out, res, unmet=False)
    assert "| two | 10.0 fJ |" in md and "300.0 ps" in md and "1.500 GHz" in md
    bad = _res()
    for v in bad["variants"]:
        bad["variants"][v] = {**bad["variants"][v], "delay": [_delay()], "fmax": [_fmax(3.0)]}
    out_b = check.rows(bad, tmp_path)
    assert not check.ok(out_b) and "OUTSIDE" in check.report(out_b, bad, unmet=False)
    # post-layout beside the schematic in the post-layout report
    post = _res(e_fj=120)
    for v in post["variants"]:
        post["variants"][v] = {**post["variants"][v], "delay": [_delay(570, 566)], "fmax": [_fmax(0.8, 580)],
                               "clk_wire_ff": 11.3}
    post["variants"]["two"]["energy"] = [{**PT, "e_fj": 120, "e_clk_fj": 33.0, "e_clk_vi_fj": 4.3}]
    out_p = check.rows(post, tmp_path)
    md = check.report_post(out, out_p, res, post, {})
    row = next(l for l in md.splitlines() if l.startswith("| two | decision delay, typical |"))
    assert row == "| two | decision delay, typical | 300.0 ps | 570.0 ps |"
    assert any(l.startswith("| two | clock input Q+ x VDD, typical | 10.0 fJ | 33.0 fJ |") for l in md.splitlines())


# ---- the campaign schedules the speed benches in every form --------------------------------

def test_campaign_runs_delay_at_every_point_and_fmax_at_typical(monkeypatch, tmp_path):
    """Every form: the decision delay (with its t_dec) at every point of the form for every
    variant, the highest clock at typical, and post-layout the clock wiring capacitance.
    The benches are replaced by stand-ins here (the ngspice runs are the tests below)."""
    calls = []

    def fake(kind, **out):
        def f(variant, op, work, *a, **k):
            calls.append((kind, variant, op.tag))
            return dict(out)
        return f
    strike = {"pol": 1, "q_fc": 71.0, "q_ok": True, "out_win_v": 1.2, "out_lose_v": 0, "out_win_ref_v": 1.2,
              "out_lose_ref_v": 0, "drop_cm_v": 1, "drop_cm_ref_v": 1, "e_cycle_fj": 60,
              "e_cycle_ref_fj": 60, "vt0_max_v": 0.1, "vdd": 1.2, "wave": ""}
    monkeypatch.setattr(B, "noise_ac", fake("noise_ac", sigma_est_mv=0.4))
    monkeypatch.setattr(B, "energy", fake("energy", e_fj=60, e_clk_fj=15, e_clk_vi_fj=3))
    monkeypatch.setattr(B, "strike", fake("strike", **strike))

    def fake_sweep(variant, op, work, schedule, fault=None, pol=1):
        calls.append(("strike_sweep", variant, op.tag))
        return {"vdd": op.vdd, "out_win_ref_v": 1.2, "out_lose_ref_v": 0.0, "drop_cm_ref_v": 1.0, "cpu_s": 0.0,
                "strikes": [{"td_ps": d, "tauf_ps": t, "q_fc": 71.0, "q_ok": True, "out_win_v": 1.2,
                             "out_lose_v": 0.0, "drop_cm_v": 1.0, "vt0_max_v": 0.3, "pre_v": 0.0}
                            for d, t in schedule]}
    monkeypatch.setattr(B, "strike_sweep", fake_sweep)
    monkeypatch.setattr(B, "offset", fake("offset", seed=None, vos_mv=0.0, res_mv=0.0))
    monkeypatch.setattr(B, "delay", fake("delay", **{k: v for k, v in _delay().items() if k not in PT}))
    monkeypatch.setattr(B, "decision_time", fake("decision_time", t_dec_ps=298.0))
    monkeypatch.setattr(B, "fmax", fake("fmax", **{k: v for k, v in _fmax().items() if k not in PT}))
    nets = {v: "* extracted\nC1 CLK VSS 10f\nC2 CLK CLKB 1.5f\nC3 DIP VSS 3f\n" for v in ("unhardened", "two", "four")}
    for form in campaign.FORMS:
        cfg = dict(campaign.FORMS[form], noise={}, noise_all=(), noise_extra=0, mc_points=(), fault_seeds=0)
        monkeypatch.setitem(campaign.FORMS, form, cfg)
        for netlists in (None, nets):
            calls.clear()
            res = campaign.run(form, tmp_path / form, workers=2, quiet=True, netlists=netlists)
            assert res["errors"] == []
            for v in ("unhardened", "two", "four"):
                d = res["variants"][v]
                assert sorted(x["label"] for x in d["delay"]) == sorted(label(p) for p in cfg["points"])
                assert all(x["t_dec_ps"] == 298.0 for x in d["delay"])
                assert [x["label"] for x in d["fmax"]] == [label(TYPICAL)]
                if netlists:
                    assert d["clk_wire_ff"] == pytest.approx(11.5)
                else:
                    assert "clk_wire_ff" not in d
            assert sum(c[0] == "fmax" for c in calls) == 3


# ---- the benches themselves (ngspice, schematic two-path at typical) -----------------------

@pytest.fixture(scope="module")
def typ_delay(tmp_path_factory):
    w = tmp_path_factory.mktemp("delay")
    op = ng.OpPoint()
    return B.delay("two", op, w / "delay"), B.decision_time("two", op, w / "traj")


def test_delay_is_symmetric_steady_and_agrees_with_t_dec(typ_delay):
    d, x = typ_delay
    assert d["tclk_ns"] == pytest.approx(4.0) and 0 < d["t_delay_ps"] < 2000
    assert d["t_pos_ps"] == pytest.approx(d["t_neg_ps"], rel=0.01)       # the schematic is symmetric
    assert d["t_delay_ps"] == pytest.approx(d["t_prev_ps"], rel=0.01)    # periodic steady state
    lo, hi = check.DEC_BAND
    assert lo <= d["t_delay_ps"] / x["t_dec_ps"] <= hi, (d, x)


def test_delay_bench_refuses_a_swapped_sense(tmp_path):
    """With the input reversed the output the deck takes for the winner loses: no delay."""
    with pytest.raises((B.BenchError, ng.SimError)):
        B.delay("two", ng.OpPoint(params={"vd": "-1m"}), tmp_path)


@pytest.fixture(scope="module")
def typ_fmax(tmp_path_factory):
    return B.fmax("two", ng.OpPoint(), tmp_path_factory.mktemp("fmax"))


def test_highest_clock_bracketed_and_cross_checked(typ_fmax, typ_delay):
    """The bisection ran its count of steps; the run at the period found decided and the run just
    past it (the other end of the bracket) did not; the highest clock is within the band of
    1/(2 t_delay); the delay at that clock fits in its evaluation half-period."""
    f, (d, _) = typ_fmax, typ_delay
    assert not f["bounded_below_only"] and f["steps"] == B.FMAX_STEPS
    runs = {round(r["tclk_ps"], 3): r for r in f["runs"]}
    assert runs[round(f["t_pass_ps"], 3)]["decides"] and not runs[round(f["t_fail_ps"], 3)]["decides"]
    assert f["t_pass_ps"] - f["t_fail_ps"] < 4.0
    assert all(r["decides"] for r in f["runs"] if r["tclk_ps"] >= f["t_pass_ps"])
    ratio = f["f_max_ghz"] * 1e9 * 2 * d["t_delay_ps"] * 1e-12
    lo, hi = check.FMAX_BAND
    assert lo <= ratio <= hi, (ratio, f["f_max_ghz"], d["t_delay_ps"])
    assert f["t_delay_at_fmax_ps"] < f["t_pass_ps"] / 2


def test_clock_energy_after_extraction_against_wiring(extracted, tmp_path):
    """The extracted two-path's clock-input energy at typical against the schematic's plus the
    extracted wiring capacitance of CLK charged to VDD."""
    from kusplit.signoff import parasitics
    op = ng.OpPoint()
    B.use_netlists({"two": extracted["two"]})
    try:
        ep = B.energy("two", op, tmp_path / "pex")
    finally:
        B.use_netlists(None)
    es = B.energy("two", op, tmp_path / "sch")
    wire = parasitics.caps(extracted["two"])[0]["CLK"] * 1e15
    out_s = {"speed": check.speed({"two": {"energy": [{**PT, **es}]}})}
    out_p = {"speed": check.speed({"two": {"energy": [{**PT, **ep}], "clk_wire_ff": wire}})}
    xs = check.clock_xchecks(out_s, out_p)
    assert len(xs) == 1 and xs[0]["ok"], xs
    assert 0 < ep["e_clk_vi_fj"] < ep["e_clk_fj"] and ep["e_clk_fj"] > es["e_clk_fj"]
