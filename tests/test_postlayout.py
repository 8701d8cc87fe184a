"""Post-layout sign-off: the extracted layouts of all three variants still meet the frozen table.

The layouts are built and extracted with Magic (kit magicrc); DRC, LVS and the separation rule
on the same layouts are tests/test_layout.py.  The post-layout form of the characterisation campaign then runs on
the extracted netlists: typical and the four extreme corners, 10-seed Monte Carlo, positive
strikes, transient noise for the graded two-path variant at typical, ss/1.08 V/125 C,
tt/1.32 V/125 C (with the impulse-sensitivity cross-check there) and ff/1.2 V/125 C (its worst point on the full
grid), and for the unhardened variant at ff/1.2 V/125 C, where its noise fails.  A graded row on the one list of figures not
yet met (spec/unmet.yaml) must still fail; every other row must pass.
"""

import pytest

from kusplit import spec as S
from kusplit.circuit import netlist as nl
from kusplit.signoff import extract, parasitics
from kusplit.sim import campaign, check
from kusplit.sim.corners import cores

VARIANTS = ("unhardened", "two", "four")


@pytest.fixture(scope="session")
def post(extracted, build_dir):
    res = campaign.run("post", build_dir / "bench_pex", workers=cores(), quiet=True,
                       netlists=extracted)
    assert res["errors"] == [], res["errors"]
    return res


@pytest.mark.parametrize("variant", VARIANTS)
def test_extracted_devices_match_schematic(extracted, variant):
    text = extracted[variant]
    assert extract.compare(text, nl.write(variant)) == []
    assert extract.parasitic_caps(text) > 20          # parasitics really are in it
    assert "VT0" in text and "DIP" in text            # probed nets keep their names


def test_device_check_catches_a_missized_device(extracted):
    import re
    lines = extracted["two"].splitlines()
    i = next(k for k, l in enumerate(lines) if l.startswith("X") and " INP " in l and " w=" in l)
    lines[i] = re.sub(r" w=([0-9.]+)u", lambda m: f" w={float(m.group(1)) * 0.8:g}u", lines[i])
    assert extract.compare("\n".join(lines), nl.write("two")) != []


ROWS = ("energy", "noise", "offset", "strike_two")


def _expect(r, variant=None):
    if S.is_unmet(r["id"], "post-layout", variant=variant):
        assert r["status"] == "FAIL", ("listed as unmet but passes: take it off spec/unmet.yaml", r)
    else:
        assert r["status"] == "PASS", r


@pytest.mark.parametrize("rid", ROWS)
def test_two_path_post_layout_row(post, build_dir, rid):
    """The signed-off comparator is the extracted two-path layout (the brief: it works when the
    extracted two-path comparator still meets the table): every graded row at the CI corners."""
    two = {**post, "variants": {"two": post["variants"]["two"]}}
    out = check.rows(two, build_dir / "layout")
    _expect([r for r in out["graded"] if r["id"] == rid][0], "two")


@pytest.mark.parametrize("rid", ROWS)
def test_post_layout_row_for_every_variant(post, build_dir, rid):
    out = check.rows(post, build_dir / "layout")
    _expect([r for r in out["graded"] if r["id"] == rid][0])


def test_post_layout_noise_simulated_the_extracted_devices(post):
    """The noise model of every post-layout point was built from the extracted netlist (its
    devices are Magic's instances, fingers merged), and the impulse-sensitivity cross-check holds there."""
    for n in post["variants"]["two"]["noise"]:
        inst = [i for r in n["model"]["devices"] for i in r["instances"]]
        assert inst and not any(i.upper().startswith("XM") for i in inst), inst[:5]
        assert max(len(r["instances"]) for r in n["model"]["devices"]) >= 4      # input pair fingers
    out = check.rows(post)
    assert [(x["what"], x["ok"]) for x in out["xchecks"]] == [("all devices", True)]


def test_post_layout_area_row_passes(post, build_dir):
    out = check.rows(post, build_dir / "layout")
    r = [r for r in out["graded"] if r["id"] == "area"][0]
    assert r["status"] == "PASS" and r["worst"] <= 400, r


def test_pair_balance_report_reads_extraction(extracted):
    rows = parasitics.balance(extracted["two"])
    assert [r["pair"] for r in rows] == ["DIM/DIP", "XP/XM", "OUTP/OUTM", "INP/INN"]
    assert all(r["c_a_ff"] > 0 and r["c_b_ff"] > 0 for r in rows)


def test_extracted_layout_has_no_systematic_offset(post):
    """The point-symmetric layout extracts with equal capacitances on both sides of every pair,
    so its noise-free trip point sits at 0 V within the bench's resolution (80 mV / 2^14); the
    layout before it had 0.7-1.7 mV."""
    trips = [(v, t["label"], t["vos_mv"]) for v in VARIANTS for t in post["variants"][v]["trip"]]
    assert {v for v, _, _ in trips} == set(VARIANTS)
    assert all(abs(x) < 0.01 for _, _, x in trips), trips


def test_post_layout_noise_measured_at_the_worst_point_of_the_full_grid(post):
    """CI grades the extracted two-path's noise at typical, ss/1.08 V/125 C, tt/1.32 V/125 C and
    where the full grid put it highest (ff/1.2 V/125 C, docs/check-report.md)."""
    from kusplit.sim.corners import GRID, HOT, POST_NOISE_WORST, SHORT, TYPICAL, label
    assert POST_NOISE_WORST in GRID and POST_NOISE_WORST[2] == max(p[2] for p in GRID)
    got = {n["label"] for n in post["variants"]["two"]["noise"]}
    assert got == {label(p) for p in (TYPICAL, SHORT[1], HOT, POST_NOISE_WORST)}, got
    got = {v: [n["label"] for n in post["variants"][v]["noise"]] for v in ("unhardened", "four")}
    assert got == {"unhardened": [label(POST_NOISE_WORST)], "four": []}, got


def test_post_layout_merged_tails_fault_fails_strike_row(post, build_dir):
    """The merged-tails fault on the extracted two-path netlist (VT1 renamed VT0), struck at
    ss/1.08 V/-55 C at the start and 100 and 200 ps later with both tau_f, fails the strike row
    (its one-strike runs agreeing with the sweep deck)."""
    ms = post["faults"]["merged_strike"]
    assert [(e["label"], e["fault"], e["times"], len(e["strikes"]), len(e["confirm"])) for e in ms] == [
        ("ss/1.08 V/-55 C", "merged_extracted", "window", 6, 2)]
    out = check.rows(post, build_dir / "layout")
    f = [f for f in out["faults"] if f["row"] == "strike_two"]
    assert len(f) == 1 and f[0]["id"] == "merged_extracted", f
    assert f[0]["caught"] != S.is_unmet_fault("merged_extracted"), f


def test_sweep_deck_agrees_with_one_strike_deck_where_the_extracted_fault_is_sensitive(post):
    """The extracted merged tails at ss/1.08 V/-55 C: the one-strike deck at the worst strike time
    of each tau_f agrees with the sweep deck within 5 mV, and the window's outputs span more than
    0.1 V, some between the rails: the strike time moves them (the schematic's merged tails no
    longer fail, so this comparison is made here).  Each strike's charge back to 71 fC."""
    from kusplit.sim.benches import STRIKE_AGREE_V
    e = post["faults"]["merged_strike"][0]
    assert all(s["q_ok"] for s in e["strikes"]), e["strikes"]
    for c in e["confirm"]:
        s = [s for s in e["strikes"] if (s["td_ps"], s["tauf_ps"]) == (c["td_ps"], c["tauf_ps"])][0]
        assert abs(s["out_win_v"] - c["out_win_v"]) <= STRIKE_AGREE_V, (s, c)
    outs = [s["out_win_v"] for s in e["strikes"]]
    assert any(0.1 * e["vdd"] < v < 0.9 * e["vdd"] for v in outs + [c["out_win_v"] for c in e["confirm"]]), outs
    assert max(outs) - min(outs) > 0.1, outs
