"""Short form of every characterisation bench (the CI run), held against the frozen table.

One session fixture runs the short campaign (benches/*.cir through ngspice,
all three variants, typical plus three extreme corners, 10-seed Monte Carlo,
the planted faults) on all cores; the tests read its results.
"""
import pytest

from kusplit import spec as S
from kusplit.sim import campaign, check
from kusplit.sim.corners import SHORT, label
from kusplit.sim.corners import cores
from kusplit.sim.benches import Q_STRIKE, Q_TOL
from kusplit.sim.noisepoint import interval_halfwidth

VARIANTS = ("unhardened", "two", "four")


@pytest.fixture(scope="session")
def short(build_dir):
    res = campaign.run("short", build_dir / "bench", workers=cores(), quiet=True)
    assert res["errors"] == [], res["errors"]
    return res


@pytest.fixture(scope="session")
def checked(short, build_dir):
    return check.rows(short, build_dir / "no-layout")     # area is the layout tests' row


def _row(checked, rid):
    return [r for r in checked["graded"] if r["id"] == rid][0]


def test_every_bench_ran_for_every_variant(short):
    for v in VARIANTS:
        d = short["variants"][v]
        n = len(SHORT)
        assert len(d["energy"]) == n and len(d["strike_pos"]) == n and len(d["strike_neg"]) == n
        assert len(d["offset"]) == 1 and d["offset"][0]["n"] == 10
        assert any("fit" in n for n in d["noise"])


def test_strike_charge_integrates_back_to_71fC(short):
    """Every strike: the one-strike runs of every variant, each struck copy of the sweep deck
    (two-path and the merged-tails fault) and the one-strike confirm runs."""
    n = 0
    for v in VARIANTS:
        for s in short["variants"][v]["strike_pos"] + short["variants"][v]["strike_neg"]:
            assert abs(s["q_fc"] * 1e-15 - Q_STRIKE) <= Q_TOL * Q_STRIKE, (v, s["label"], s["q_fc"])
            n += 1
    for e in short["variants"]["two"]["strike_sweep"] + short["faults"]["merged_strike"]:
        for s in e["strikes"] + e["confirm"]:
            assert s["q_ok"] and abs(s["q_fc"] * 1e-15 - Q_STRIKE) <= Q_TOL * Q_STRIKE, (e["label"], s)
            n += 1
    assert n == 3 * 2 * len(SHORT) + 2 * (26 + 2 * (len(SHORT) - 1)) + 2 + 2


def test_strike_row_swept_at_the_hardest_corner(short, checked):
    """The two-path at ss/1.08 V/-55 C: both tau_f at all 13 strike times; the start case at
    both tau_f at the other short corners; the sweep deck agrees with the one-strike deck at the
    worst strike time of each tau_f and at the start (tau_f 100 ps) at every corner."""
    from kusplit.sim.benches import STRIKE_DELAYS_PS, STRIKE_TAUS_PS
    ents = {e["label"]: e for e in short["variants"]["two"]["strike_sweep"]}
    assert set(ents) == {label(p) for p in SHORT}
    for lb, e in ents.items():
        got = sorted((s["td_ps"], s["tauf_ps"]) for s in e["strikes"])
        times = STRIKE_DELAYS_PS if lb == "ss/1.08 V/-55 C" else (0,)
        assert e["times"] == ("sweep" if len(times) > 1 else "start")
        assert got == sorted((d, t) for d in times for t in STRIKE_TAUS_PS), (lb, got)
    assert len(ents["ss/1.08 V/-55 C"]["confirm"]) == 2
    xs = checked["strike_xchecks"]
    assert len(xs) == len(SHORT) + 2 and all(x["ok"] for x in xs), xs
    r = _row(checked, "strike_two")
    assert "never easier" in r["extra"]


@pytest.mark.parametrize("rid", ["energy", "noise", "offset", "strike_two"])
def test_graded_row_passes_unless_listed_unmet(checked, rid):
    """Every graded row passes on the schematic, except a row on the one list of figures not
    yet met (spec/unmet.yaml), which must still fail: the day it passes, its entry goes."""
    r = _row(checked, rid)
    if S.is_unmet(rid, "schematic"):
        assert r["status"] == "FAIL", ("listed as unmet but passes: take it off spec/unmet.yaml", r)
    else:
        assert r["status"] == "PASS", r


def test_noise_points_counted_and_bounded(short):
    """Every noise point ran its decisions by count, four levels in two stages about the
    noise-free trip point, and its 95 % interval is closed and about +-15 %."""
    for v in VARIANTS:
        pts = short["variants"][v]["noise"]
        assert pts, v
        for n in pts:
            f = n["fit"]
            assert f["n"] == campaign.NOISE_DECISIONS and len(n["levels"]) == 4, (v, n["label"])
            assert not f["ci_open"] and f["ci_lo"] < f["sigma"] < f["ci_hi"], f
            assert interval_halfwidth(f) < 0.25, (v, n["label"], f)
            lo = [l["vd_mv"] for l in n["levels"] if l["vd_mv"] < n["trip_mv"]]
            assert len(lo) == 2, n["levels"]


def test_noise_model_sized_from_noise_for_every_device(short):
    """Each point's noise model holds every noisy device, each with a .noise density along the
    evaluation; the window opens before the clock edge and closes after the decision."""
    for v in VARIANTS:
        for n in short["variants"][v]["noise"]:
            m = n["model"]
            assert len(m["devices"]) == {"unhardened": 19, "two": 24, "four": 34}[v]
            assert {r["group"] for r in m["devices"]} >= {"input pair", "drain resets", "latch input PMOS",
                                                          "latch cross-coupled PMOS", "latch output resets"}
            pair = [r for r in m["devices"] if r["group"] == "input pair"]
            assert all(1.0 < r["peak_pa"] < 20.0 for r in pair), pair
            assert m["window_ps"][0] < 0 < m["t_dec_ps"] < m["window_ps"][1]


def test_noise_cross_checks_hold(checked):
    """At the hot corner: the fitted sigma within a factor 1.5 of the impulse-sensitivity
    estimate, and the input-pair-only run within 1.5 of the input pair's share of it."""
    x = checked["xchecks"]
    assert {(c["variant"], c["label"], c["what"]) for c in x} == {
        ("two", "tt/1.32 V/125 C", "all devices"), ("two", "tt/1.32 V/125 C", "input pair only")}
    assert all(c["ok"] for c in x), x


def test_energy_reports_clock_separately(short):
    for v in VARIANTS:
        for e in short["variants"][v]["energy"]:
            assert 0 < e["e_clk_vi_fj"] < e["e_clk_fj"] and e["e_fj"] > 0


def test_planted_fault_merged_tails_fails_strike_row(short, checked):
    """The merged tails run the row's schedule (swept at ss/1.08 V/-55 C, the start elsewhere)
    and fail it: some complete, charge-checked strike under 0.75*VDD.  While the schematic's
    fault is listed on spec/unmet.yaml as not caught, it must still pass every strike (a listed
    miss; the day it fails, the entry goes); the extracted netlist's fault is
    tests/test_postlayout.py's."""
    r = S.row(S.load(), "strike_two")
    ms = short["faults"]["merged_strike"]
    assert {e["label"] for e in ms} == {label(p) for p in SHORT}
    fails = any(not S.passes(r, s["out_win_v"], e["vdd"]) for e in ms for s in e["strikes"])
    f = [f for f in checked["faults"] if f["row"] == "strike_two"][0]
    assert f["id"] == "merged" and f["n_points"] == len(SHORT), f
    if S.is_unmet_fault("merged"):
        assert not fails and not f["caught"], ("caught now: take 'merged' off spec/unmet.yaml", f)
    else:
        assert fails and f["caught"], f


def test_sweep_deck_agrees_with_one_strike_deck_where_it_is_sensitive(short, checked):
    """The merged tails at ss/1.08 V/-55 C: the one-strike deck at the worst strike time of each
    tau_f agrees with the sweep deck within 5 mV, and there the outputs are between the rails
    (where a 0.3 mV change in the start state moved one by 9 mV when strikes shared a copy), and
    the strike time moves them (td reaches the source).  Each strike's charge back to 71 fC."""
    from kusplit.sim.benches import STRIKE_AGREE_V
    e = [e for e in short["faults"]["merged_strike"] if e["label"] == "ss/1.08 V/-55 C"][0]
    assert e["times"] == "sweep" and len(e["confirm"]) == 2
    f = [f for f in checked["faults"] if f["row"] == "strike_two"][0]
    assert [x["ok"] for x in f["xchecks"]] == [True, True], f["xchecks"]
    for c in e["confirm"]:
        s = [s for s in e["strikes"] if (s["td_ps"], s["tauf_ps"]) == (c["td_ps"], c["tauf_ps"])][0]
        assert abs(s["out_win_v"] - c["out_win_v"]) <= STRIKE_AGREE_V
    if S.is_unmet_fault("merged"):
        return      # the schematic's fault is not caught: the sensitive comparison is the extracted one's
    assert any(0.1 < c["out_win_v"] < 0.9 * e["vdd"] for c in e["confirm"]), e["confirm"]
    outs = [s["out_win_v"] for s in e["strikes"] if s["tauf_ps"] == 50]
    assert max(outs) - min(outs) > 0.1, outs


@pytest.mark.parametrize("key,fid", (("mn1_offset", "mn1_finger"), ("mn1_half_offset", "mn1_half")))
def test_planted_fault_mis_sized_input_pushes_offset_beyond_limit(short, key, fid):
    """A planted fault listed on spec/unmet.yaml (not caught when it was entered) must still
    escape -- a listed miss, reported, not a pass -- every other one must be caught."""
    r = S.row(S.load(), "offset")
    mo = short["faults"][key]
    assert mo["n"] == 10 and mo["fault"] == fid
    if S.is_unmet_fault(fid):
        assert S.passes(r, mo["rms_mv"]), ("caught now: take it off spec/unmet.yaml", mo["rms_mv"])
    else:
        assert not S.passes(r, mo["rms_mv"]), mo["rms_mv"]


def test_check_reports_faults_caught_and_area_not_measured(checked):
    assert checked["faults"]
    for f in checked["faults"]:
        assert f["caught"] != S.is_unmet_fault(f.get("id", "merged")), f
    area = _row(checked, "area")
    assert area["status"] == "NOT MEASURED" and area["worst"] is None
    assert not check.ok(checked)       # an unmeasured row can never make the check pass
