"""Short form of every characterisation bench (the CI run), held against the frozen table.

One session fixture runs the short campaign (benches/*.cir through ngspice,
all three variants, typical plus three extreme corners, 10-seed Monte Carlo,
the planted faults) on all cores; the tests read its results.
"""
import math

import pytest

from kusplit import spec as S
from kusplit.sim import campaign, check
from kusplit.sim.corners import SHORT
from kusplit.sim.corners import cores
from kusplit.sim.benches import Q_STRIKE, Q_TOL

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


@pytest.mark.parametrize("rid", ["energy", "offset", "strike_two"])
def test_graded_row_passes(checked, rid):
    r = _row(checked, rid)
    assert r["status"] == "PASS", r


def test_noise_not_significantly_beyond_limit(short):
    """Statistically justified band: fail only when the 95 % interval lies wholly above
    the limit (false alarm <= 2.5 % if the true sigma is at the limit)."""
    lim = S.row(S.load(), "noise")["frozen"]["value"]
    for v in VARIANTS:
        for n in short["variants"][v]["noise"]:
            f = n["fit"]
            assert f["ci_lo"] <= lim, (v, n["label"], f)
            assert f["ci_lo"] < f["sigma"] < f["ci_hi"] and not f["ci_open"], f


def test_trnoise_sized_from_noise(short):
    """The transient noise source carries the .noise density: na = en/sqrt(2 NT); its time-rms
    over ~20000 grid samples lies between sqrt(2/3) na (linear interpolation) and na, with a
    5 % band for the sampling error (relative sd of an rms of 20000 samples is 0.5 %)."""
    for v in VARIANTS:
        ac = {a["label"]: a for a in short["variants"][v]["noise_ac"]}
        for n in short["variants"][v]["noise"]:
            a = ac[n["label"]]
            assert math.isclose(n["na_mv"], a["na_mv"], rel_tol=1e-9)
            assert math.sqrt(2 / 3) * 0.95 <= n["vn_rms_ratio"] <= 1.05, n["vn_rms_ratio"]
            assert 1.0 < a["en_nv"] < 20.0 and 10 < a["tint_ps"] < 500, a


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
