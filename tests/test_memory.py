"""No memory from cycle to cycle (benches/memory.cir, kusplit/sim/memory.py): with the input
alternating +-1 mV every decision is right and every node the drain-gated resets clear is
cleared, at the hardest reset corner (ss/1.08 V/-55 C) and where the leakage is highest
(ff/1.32 V/125 C), on the schematic of every variant and on the extracted layouts."""
from __future__ import annotations

import pytest

from kusplit import spec as S
from kusplit.sim import benches as B
from kusplit.sim import memory as M
from kusplit.sim import ngspice as ng

VARIANTS = ("unhardened", "two", "four")
POINTS = (("ss", 1.08, -55), ("ff", 1.32, 125))


def _ok(v=1.2):
    return {"win_min": 0.99 * v, "lose_max": 0.0, "rst_out_max": 0.0, "rst_drain_min": v,
            "rst_vt_max": 0.0, "rst_x_max": 0.0, "ncheck_done": float(M.NCHECK), "vddv": v}


def test_verdict_just_inside_passes():
    v = 1.2
    r = {**_ok(v), "win_min": B.WIN_FRAC * v, "lose_max": B.LOSE_FRAC * v,
         "rst_out_max": M.FULL_OUT * v, "rst_drain_min": M.FULL_DRAIN * v,
         "rst_vt_max": M.FULL_VT * v, "rst_x_max": M.FULL_X_V}
    assert M.verdict(r) == []


@pytest.mark.parametrize("key,value", [
    ("win_min", B.WIN_FRAC * 1.2 - 1e-4), ("lose_max", B.LOSE_FRAC * 1.2 + 1e-4),
    ("rst_out_max", M.FULL_OUT * 1.2 + 1e-5), ("rst_drain_min", M.FULL_DRAIN * 1.2 - 1e-5),
    ("rst_vt_max", M.FULL_VT * 1.2 + 1e-5), ("rst_x_max", M.FULL_X_V + 1e-6),
    ("ncheck_done", M.NCHECK - 1.0)])
def test_verdict_each_term_just_past_fails(key, value):
    r = {**_ok(), key: value}
    bad = M.verdict(r)
    assert len(bad) == 1, bad


@pytest.mark.parametrize("key", M.KEYS)
def test_verdict_missing_figure_fails(key):
    r = _ok()
    del r[key]
    assert M.verdict(r)


@pytest.mark.parametrize("variant", VARIANTS)
@pytest.mark.parametrize("pt", POINTS, ids=lambda p: f"{p[0]}_{p[1]}V_{p[2]}C")
def test_schematic_has_no_memory(variant, pt, build_dir):
    B.use_netlists(None)
    r = M.run(variant, ng.OpPoint(*pt), build_dir / "memory" / "sch" / variant / f"{pt[0]}{pt[2]}")
    assert M.verdict(r) == [], r


@pytest.mark.parametrize("variant", VARIANTS)
def test_extracted_layout_has_no_memory(variant, extracted, build_dir):
    """Every term holds on the extracted layouts at ss/1.08 V/-55 C but the latch nodes' residue
    while it is listed on spec/unmet.yaml (check memory_x_extracted): then that term must still
    fail (the day it passes, the entry goes) and nothing else may."""
    B.use_netlists(extracted)
    try:
        pt = POINTS[0]
        r = M.run(variant, ng.OpPoint(*pt), build_dir / "memory" / "pex" / variant)
    finally:
        B.use_netlists(None)
    if S.is_unmet_check("memory_x_extracted"):
        assert M.x_failure(r) is not None, ("passes now: take memory_x_extracted off spec/unmet.yaml", r)
        assert M.verdict(r) == [M.x_failure(r)], r
    else:
        assert M.verdict(r) == [], r


@pytest.mark.parametrize("variant", VARIANTS)
def test_extracted_layout_decides_20uV_against_the_previous_1mV(variant, extracted, build_dir):
    """What the latch nodes' residue does to the next decision: +1 mV (a full decision), then
    -20 uV, alternating, at ss/1.08 V/-55 C: every decision still has the input's sign."""
    B.use_netlists(extracted)
    try:
        r = M.run(variant, ng.OpPoint(*POINTS[0]), build_dir / "memory" / "pex_sign" / variant, vd2=M.SIGN_VD)
    finally:
        B.use_netlists(None)
    assert M.sign_verdict(r) == [], r


@pytest.mark.parametrize("win,lose,ok", [(0.5531, 0.5530, True), (0.5530, 0.5530, False), (0.5529, 0.5530, False)])
def test_sign_verdict_each_side(win, lose, ok):
    r = {"win_min": win, "lose_max": lose, "ncheck_done": float(M.NCHECK)}
    assert (M.sign_verdict(r) == []) is ok


@pytest.mark.parametrize("key", ("win_min", "lose_max", "ncheck_done"))
def test_sign_verdict_missing_figure_or_short_run_fails(key):
    r = {"win_min": 0.6, "lose_max": 0.5, "ncheck_done": float(M.NCHECK)}
    del r[key]
    assert M.sign_verdict(r)
    assert M.sign_verdict({"win_min": 0.6, "lose_max": 0.5, "ncheck_done": M.NCHECK - 1.0})


def test_x_failure_each_side():
    assert M.x_failure({"rst_x_max": M.FULL_X_V}) is None
    assert M.x_failure({"rst_x_max": M.FULL_X_V + 1e-6})
