"""The check and the fit can fail: synthetic results, no simulation."""
import numpy as np

from kusplit.sim import check
from kusplit.sim.benches import STRIKE_DELAYS_PS, STRIKE_TAUS_PS, netlist
from kusplit.sim.fit import phi_cdf, probit

PT = {"corner": "tt", "vdd": 1.2, "temp": 27.0, "label": "tt/1.2 V/27 C"}


def _sweep(out, q):
    """The strike row swept at typical (13 strike times x 2 tau_f), with the one-strike runs at
    the worst strike time of each tau_f (tests/test_strike_row.py holds the row in detail)."""
    st = [{"td_ps": d, "tauf_ps": t, "q_fc": q, "q_ok": abs(q - 71) <= 0.71, "out_win_v": out, "out_lose_v": 0.0}
          for t in STRIKE_TAUS_PS for d in STRIKE_DELAYS_PS]
    conf = [{"td_ps": 0, "tauf_ps": t, "q_fc": 71.0, "q_ok": True, "out_win_v": out, "out_lose_v": 0.0}
            for t in STRIKE_TAUS_PS]
    return [{**PT, "times": "sweep", "fault": None, "strikes": st, "confirm": conf, "ref": []}]


def _res(e_fj=60.0, sigma=0.3, ci=(0.25, 0.36), rms=5.0, out=1.2, q=71.0):
    strike = {**PT, "q_fc": q, "q_ok": abs(q - 71) <= 0.71, "out_win_v": out, "out_lose_v": 0.0,
              "drop_cm_v": 1.0, "drop_cm_ref_v": 1.1, "e_cycle_fj": 70, "e_cycle_ref_fj": 60, "vdd": 1.2}
    d = {"energy": [{**PT, "e_fj": e_fj, "e_clk_fj": 10, "e_clk_vi_fj": 3}],
         "strike_pos": [strike], "strike_neg": [dict(strike)], "noise_ac": [], "strike_sweep": _sweep(out, q),
         "noise": [{**PT, "fit": {"sigma": sigma, "mu": 0, "ci_lo": ci[0], "ci_hi": ci[1], "n": 100}}],
         "offset": [{**PT, "n": 40, "rms_mv": rms, "sigma_mv": rms, "mean_mv": 0.0, "samples": []}]}
    return {"form": "short", "variants": {"unhardened": d, "two": d}, "faults": {}, "errors": [],
            "date": "-", "runtime_s": 0, "workers": 1}


def _status(out, rid):
    return [r for r in out["graded"] if r["id"] == rid][0]["status"]


def test_good_results_pass_except_unmeasured_area(tmp_path):
    out = check.rows(_res(), tmp_path)
    for rid in ("energy", "noise", "offset", "strike_two"):
        assert _status(out, rid) == "PASS"
    assert _status(out, "area") == "NOT MEASURED" and not check.ok(out)


def test_each_row_can_fail(tmp_path):
    assert _status(check.rows(_res(e_fj=151), tmp_path), "energy") == "FAIL"
    assert _status(check.rows(_res(rms=10.5), tmp_path), "offset") == "FAIL"
    assert _status(check.rows(_res(out=0.8), tmp_path), "strike_two") == "FAIL"     # 0.8 < 0.9 V
    assert _status(check.rows(_res(out=0.899), tmp_path), "strike_two") == "FAIL"   # just past 0.9 V
    assert _status(check.rows(_res(out=0.901), tmp_path), "strike_two") == "PASS"   # just inside
    assert _status(check.rows(_res(sigma=0.7, ci=(0.62, 0.8)), tmp_path), "noise") == "FAIL"
    assert _status(check.rows(_res(q=70.0), tmp_path), "strike_two") == "FAIL"      # charge off by 1.4 %
    assert _status(check.rows(_res(q=71.72), tmp_path), "strike_two") == "FAIL"     # just past +1 %
    assert _status(check.rows(_res(q=70.28), tmp_path), "strike_two") == "FAIL"     # just past -1 %
    assert _status(check.rows(_res(q=71.70), tmp_path), "strike_two") == "PASS"     # just inside
    assert _status(check.rows(_res(q=70.30), tmp_path), "strike_two") == "PASS"


def test_noise_row_is_graded_by_the_upper_bound(tmp_path):
    """Met only when the 95 % upper bound of the fitted sigma is under 0.6 mV: just under
    passes, just over fails, a point estimate under the limit with its bound over it fails, and
    an interval open at the top fails."""
    assert _status(check.rows(_res(sigma=0.5, ci=(0.43, 0.599)), tmp_path), "noise") == "PASS"
    assert _status(check.rows(_res(sigma=0.5, ci=(0.43, 0.601)), tmp_path), "noise") == "FAIL"
    assert _status(check.rows(_res(sigma=0.55, ci=(0.45, 0.7)), tmp_path), "noise") == "FAIL"
    r = _res(sigma=0.3, ci=(0.25, 0.36))
    r["variants"]["two"]["noise"][0]["fit"]["ci_open"] = True
    assert _status(check.rows(r, tmp_path), "noise") == "FAIL"
    out = check.rows(_res(sigma=0.5, ci=(0.43, 0.601)), tmp_path)
    row = [x for x in out["graded"] if x["id"] == "noise"][0]
    assert row["worst"] == 0.601 and "fitted sigma 0.5" in row["extra"]


def _xres(fit_mv, est_mv, pre_mv=None, pair_mv=None):
    r = _res(sigma=fit_mv, ci=(fit_mv * 0.9, fit_mv * 1.1))
    n = dict(r["variants"]["two"]["noise"][0])
    n["isf"] = {"sigma_mv": est_mv, "groups_mv": {"input pair": pair_mv or est_mv * 0.7}}
    if pre_mv is not None:
        n["pre"] = {"fit": {"sigma": pre_mv, "ci_lo": pre_mv * 0.9, "ci_hi": pre_mv * 1.1, "n": 320}}
    r["variants"]["two"] = {**r["variants"]["two"], "noise": [n]}
    return r


def test_noise_cross_check_catches_a_factor_of_two(tmp_path):
    """Transient figure against the impulse-sensitivity estimate, within a factor 1.5 either
    way: 1.49 and 1/1.49 pass, 1.51, 1/1.51, 2 and 1/2 fail, and a failed cross-check fails
    the check; the input-pair-only run is held the same way."""
    for ratio, ok in ((1.0, True), (1.49, True), (1 / 1.49, True), (1.51, False), (1 / 1.51, False),
                      (2.0, False), (0.5, False)):
        out = check.rows(_xres(0.4 * ratio, 0.4), tmp_path)
        assert [x["ok"] for x in out["xchecks"]] == [ok], (ratio, out["xchecks"])
    out = check.rows(_xres(0.4, 0.4, pre_mv=0.6, pair_mv=0.28), tmp_path)       # 2.1x: caught
    assert [x["ok"] for x in out["xchecks"]] == [True, False]
    assert not check.ok(out)


def test_area_read_from_layout_report(tmp_path):
    for v, a in (("unhardened", 300.0), ("two", 420.0)):
        (tmp_path / v).mkdir()
        (tmp_path / v / f"kusplit_{v}.json").write_text(f'{{"area_um2": {a}, "fault": null}}')
    out = check.rows(_res(), tmp_path)
    r = [r for r in out["graded"] if r["id"] == "area"][0]
    assert r["status"] == "FAIL" and r["worst"] == 420.0


def test_probit_recovers_sigma_within_interval():
    rng = np.random.default_rng(7)
    x = np.array([-0.9, -0.3, 0.3, 0.9])
    n = np.full(4, 400)
    k = rng.binomial(400, phi_cdf((x - 0.05) / 0.5))
    f = probit(x, k, n)
    assert f["ci_lo"] < 0.5 < f["ci_hi"] and abs(f["sigma"] - 0.5) < 0.1
    assert f["ci_hi"] - f["ci_lo"] < 0.25


def test_fault_netlists_differ_where_intended():
    merged = netlist("two", "merged")
    assert " VT1 " not in merged and merged.count(" VT0 ") >= 4
    mis = netlist("two", "mn1_finger").splitlines()
    good = netlist("two").splitlines()
    diff = [(a, b) for a, b in zip(good, mis) if a != b]
    assert len(diff) == 1 and diff[0][0].startswith("XMN1_0 ")
    half = netlist("two", "mn1_half").splitlines()
    diff = [(a, b) for a, b in zip(good, half) if a != b]
    assert len(diff) == 1 and diff[0][0].startswith("XMN1_0 ")
    assert "w=2u" in diff[0][1] and "ng=2" in diff[0][1] and "w=4u" in diff[0][0] and "ng=4" in diff[0][0]
