"""Short form of every characterisation bench (the CI run), held against the frozen table.

One session fixture runs the short campaign (benches/*.cir through ngspice,
all three variants, typical plus three extreme corners, 10-seed Monte Carlo,
the planted faults) on all cores; the tests read its results.
"""
import pytest

from kusplit import spec as S
from kusplit.sim import campaign, check
from kusplit.sim.corners import SHORT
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
    for v in VARIANTS:
        for s in short["variants"][v]["strike_pos"] + short["variants"][v]["strike_neg"]:
            assert abs(s["q_fc"] * 1e-15 - Q_STRIKE) <= Q_TOL * Q_STRIKE, (v, s["label"], s["q_fc"])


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
            assert len(m["devices"]) == {"unhardened": 17, "two": 21, "four": 29}[v]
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


def test_planted_fault_merged_tails_fails_strike_row(short):
    r = S.row(S.load(), "strike_two")
    ms = short["faults"]["merged_strike"]
    assert len(ms) == len(SHORT)
    assert any(not S.passes(r, s["out_win_v"], s["vdd"]) for s in ms), ms


def test_planted_fault_mn1_finger_pushes_offset_beyond_limit(short):
    r = S.row(S.load(), "offset")
    mo = short["faults"]["mn1_offset"]
    assert mo["n"] == 10
    assert not S.passes(r, mo["rms_mv"]), mo["rms_mv"]


def test_check_reports_faults_caught_and_area_not_measured(checked):
    assert checked["faults"] and all(f["caught"] for f in checked["faults"])
    area = _row(checked, "area")
    assert area["status"] == "NOT MEASURED" and area["worst"] is None
    assert not check.ok(checked)       # an unmeasured row can never make the check pass
