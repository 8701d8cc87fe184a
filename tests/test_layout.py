"""Layout sign-off: build all three variants once per session, then the separation rule, kit DRC
and kit LVS on each, the area row of the frozen specification, pins, tap rings, symmetric routing
of the differential nets, and the planted faults (each must be caught)."""
from __future__ import annotations

import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from kusplit import spec as S
from kusplit.layout import DEFAULT_SEP, PINS, build
from kusplit.layout import tech as T
from kusplit.signoff import drc, lvs, separation

VARIANTS = ("unhardened", "two", "four")
NPATHS = {"unhardened": 1, "two": 2, "four": 4}


@pytest.fixture(scope="session")
def gds(layouts):
    return layouts


def _info(path: Path) -> dict:
    return json.loads(path.with_suffix(".json").read_text())


def test_build_is_deterministic(gds, tmp_path):
    again = build("two", tmp_path, report=False)
    assert again.read_bytes() == gds["two"].read_bytes()


def test_only_kit_lv_mos_cells(gds):
    ly = db.Layout()
    ly.read(str(gds["four"]))
    names = {c.name for c in ly.each_cell()}
    assert names - {"kusplit_four"}, "no device cells"
    assert all(n == "kusplit_four" or n.startswith(("nmos_", "pmos_")) for n in names), names


@pytest.mark.parametrize("w_um", (0.15, 0.225, 0.375, 1.0))
def test_every_source_drain_strip_contacted(w_um):
    """Each source/drain strip of a unit has a contact, whether the kit PCell drew it or the unit
    did: the PCell draws none at 0.225 um (the four-path's tail-reset halves), and DRC does not
    see the open terminals."""
    from kusplit.circuit.netlist import Device
    from kusplit.layout.devices import single
    ly = db.Layout()
    ly.dbu = T.DBU
    u = single(Device("M", "D", "G", "VSS", "VSS", T.NMOS, w_um, 0.13, 1)).geometry(ly, "VSS")
    cont = db.Region(u.cell.begin_shapes_rec(ly.layer(*T.CONT)))
    for ld, b in u.shapes:
        if ld == T.CONT:
            cont.insert(b.to_itype(T.DBU))
    for m in u.geo["m1"]:
        assert not cont.interacting(db.Region(m.to_itype(T.DBU))).is_empty(), (w_um, m)


@pytest.mark.parametrize("variant", VARIANTS)
def test_separation_rule(gds, variant):
    ok, dist, counts = separation.check(str(gds[variant]), DEFAULT_SEP, quiet=True)
    assert len(counts) == NPATHS[variant]
    assert len(dist) == NPATHS[variant] * (NPATHS[variant] - 1) // 2
    assert ok, dist
    assert all(d >= DEFAULT_SEP for d in dist.values())


def test_fault_caps_inside_separation_fails(caps_inside_gds):
    ok, dist, _ = separation.check(str(caps_inside_gds), DEFAULT_SEP, quiet=True)
    assert not ok
    assert dist[(0, 1)] < DEFAULT_SEP


@pytest.mark.parametrize("variant", VARIANTS)
def test_drc_clean(gds, variant):
    n, counts = drc.run(gds[variant], quiet=True)
    assert n == 0, counts


def test_fault_metal1_spacing_fails_drc(gds, tmp_path):
    ly = db.Layout()
    ly.read(str(gds["unhardened"]))
    top = ly.top_cell()
    bb = top.dbbox()
    m1 = ly.layer(*T.METAL1)
    x, y = bb.left + 1.0, bb.bottom - 2.0      # two Metal1 bars 0.10 um apart (M1.b is 0.18)
    top.shapes(m1).insert(db.DBox(x, y, x + 0.3, y + 1.0))
    top.shapes(m1).insert(db.DBox(x + 0.4, y, x + 0.7, y + 1.0))
    bad = tmp_path / "kusplit_unhardened.gds"
    ly.write(str(bad))
    n, counts = drc.run(bad, quiet=True)
    assert counts.get("M1.b", 0) >= 1, counts


@pytest.mark.parametrize("variant", VARIANTS)
def test_lvs_match(gds, variant):
    ok, problems = lvs.run(gds[variant], variant, quiet=True)
    assert ok, problems


def _label_points(ly, top, name):
    li = ly.layer(*T.METAL3_LBL)
    return [s.dtext.position() for s in top.shapes(li).each() if s.is_text() and s.text_string == name]


def _free_via_stack(ly, top, p):
    """A point on the Metal3 shape under p where a Via3/Metal4/Via4 stack touches no Metal4 of
    the layout (so that a Metal5 bridge from there joins that Metal3 shape and nothing else)."""
    m3 = [s.dbbox() for s in top.shapes(ly.layer(*T.METAL3)).each() if s.dbbox().contains(p)][0]
    m4 = db.Region(top.shapes(ly.layer(*T.METAL4)))
    x = m3.left + 0.2
    while x <= m3.right - 0.2:
        pad = db.DBox(x - 0.15, p.y - 0.15, x + 0.15, p.y + 0.15)
        if m4.interacting(db.Region(pad.enlarged(0.21, 0.21).to_itype(ly.dbu))).is_empty():
            return db.DPoint(x, p.y)
        x += 0.05
    raise AssertionError(f"no free Metal4 spot on the Metal3 shape at {p}")


def _metal5_bridge(ly, top, a, b):
    """Join the Metal3 shapes under a and b through Via3/Metal4/Via4 stacks and a Metal5 L."""
    a, b = _free_via_stack(ly, top, a), _free_via_stack(ly, top, b)
    for p in (a, b):
        top.shapes(ly.layer(*T.VIA3)).insert(db.DBox(p.x - 0.095, p.y - 0.095, p.x + 0.095, p.y + 0.095))
        top.shapes(ly.layer(*T.METAL4)).insert(db.DBox(p.x - 0.15, p.y - 0.15, p.x + 0.15, p.y + 0.15))
        top.shapes(ly.layer(*T.VIA4)).insert(db.DBox(p.x - 0.095, p.y - 0.095, p.x + 0.095, p.y + 0.095))
    m5 = ly.layer(*T.METAL5)
    top.shapes(m5).insert(db.DBox(min(a.x, b.x) - 0.15, a.y - 0.15, max(a.x, b.x) + 0.15, a.y + 0.15))
    top.shapes(m5).insert(db.DBox(b.x - 0.15, min(a.y, b.y) - 0.15, b.x + 0.15, max(a.y, b.y) + 0.15))


def test_fault_short_fails_lvs(gds, tmp_path):
    """Planted fault: OUTP's pin trunk joined to OUTM's (a Metal5 bridge, which touches no other
    net: the router uses Metal2..Metal4 only)."""
    ly = db.Layout()
    ly.read(str(gds["two"]))
    top = ly.top_cell()
    _metal5_bridge(ly, top, _label_points(ly, top, "OUTP")[0], _label_points(ly, top, "OUTM")[0])
    bad = tmp_path / "kusplit_two.gds"
    ly.write(str(bad))
    ok, problems = lvs.run(bad, "two", quiet=True)
    assert not ok
    assert any("OUTP" in p or "OUTM" in p for p in problems), problems


def test_fault_open_fails_lvs(gds, tmp_path):
    ly = db.Layout()
    ly.read(str(gds["two"]))
    top = ly.top_cell()
    p = _label_points(ly, top, "OUTM")[0]
    m3 = ly.layer(*T.METAL3)
    trunk = [s for s in top.shapes(m3).each() if s.dbbox().contains(p)][0]
    bb = trunk.dbbox()
    cut = db.Region(db.DBox(bb.center().x - 0.15, bb.bottom - 0.1, bb.center().x + 0.15, bb.top + 0.1).to_itype(ly.dbu))
    rest = db.Region(top.shapes(m3)) - cut
    top.shapes(m3).clear()
    top.shapes(m3).insert(rest)
    bad = tmp_path / "kusplit_two.gds"
    ly.write(str(bad))
    ok, problems = lvs.run(bad, "two", quiet=True)
    assert not ok
    assert any("OUTM" in p for p in problems), problems


def test_fault_missized_device_fails_lvs(tmp_path):
    """MN5R_0 (the DIM half of path 0's tail reset) drawn 1.5x wide: LVS names that half, not its
    DIP twin MN5R_0B on the same tail node."""
    g = build("two", tmp_path, fault="missize", report=False)
    ok, problems = lvs.run(g, "two", quiet=True)
    assert not ok
    assert any(re.search(r"\bN5R_0\b", p) for p in problems), problems


@pytest.mark.parametrize("variant", VARIANTS)
def test_area_and_router_report(gds, variant):
    info = _info(gds[variant])
    assert info["area_um2"] > 0 and info["tracks"] > 0
    assert info["router_s"] > 0      # printed per variant; timings are not compared in absolute seconds
    # every net of the netlist that leaves a device is routed
    from kusplit.circuit.netlist import devices
    nets = {n for d in devices(variant) for n in (d.d, d.g, d.s)}
    assert nets <= set(info["nets"]) | {"VSS", "VDD"}, nets - set(info["nets"])


@pytest.mark.parametrize("variant", VARIANTS)
def test_area_meets_frozen_spec(gds, variant):
    info = _info(gds[variant])
    row = S.row(S.load(), "area")
    bb = info["bbox_um"]
    assert abs((bb[2] - bb[0]) * (bb[3] - bb[1]) - info["area_um2"]) < 0.05
    assert S.passes(row, info["area_um2"]), (info["area_um2"], row["frozen"])


@pytest.mark.parametrize("variant", VARIANTS)
def test_pins_on_block_edge(gds, variant):
    """Every pin on the block's edge: the A side of a pair and the clock and supplies on the left,
    INN and OUTM (the images of INP and OUTP under the block's symmetry) on the right."""
    ly = db.Layout()
    ly.read(str(gds[variant]))
    top = ly.top_cell()
    bb = top.dbbox()
    pins = [s.dbbox() for s in top.shapes(ly.layer(*T.METAL3_PIN)).each()]
    m3 = db.Region(top.shapes(ly.layer(*T.METAL3)))
    for name in PINS:
        pts = _label_points(ly, top, name)
        assert len(pts) == 1, (name, pts)
        box = [b for b in pins if b.contains(pts[0])]
        assert box, f"{name}: label not on a pin box"
        if name in ("INN", "OUTM"):
            assert abs(box[0].right - bb.right) < 1e-6, f"{name}: pin box not on the block's right edge"
        else:
            assert abs(box[0].left - bb.left) < 1e-6, f"{name}: pin box not on the block's left edge"
        assert (db.Region(box[0].to_itype(ly.dbu)) - m3).is_empty(), f"{name}: pin box not covered by Metal3"


DRAWN = (T.ACTIV, T.GATPOLY, T.CONT, T.METAL1, T.PSD, T.NWELL, T.VIA1, T.METAL2, T.VIA2, T.METAL3, T.VIA3,
         T.METAL4)


def _asymmetry(path: Path) -> dict:
    """Per drawn layer, the area (um^2) of the layout XOR its rotation by 180 degrees about the
    block's centre: the two sides of every pair see the same geometry only if this is empty."""
    ly = db.Layout()
    ly.read(str(path))
    top = ly.top_cell()
    c, y = _info(path)["centre_um"]
    rot = db.DCplxTrans(1, 180, False, 2 * c, 2 * y).to_itrans(ly.dbu)
    out = {}
    for ld in DRAWN:
        reg = db.Region(top.begin_shapes_rec(ly.layer(*ld))).merged()
        diff = reg ^ reg.transformed(rot)
        if not diff.is_empty():
            out[ld] = round(diff.area() * ly.dbu ** 2, 4)
    return out


@pytest.mark.parametrize("variant", VARIANTS)
def test_layout_is_point_symmetric(gds, variant):
    """Every drawn shape has its image: the layout equals its own rotation about the block's
    centre on every drawn layer (labels and pin boxes aside)."""
    assert _asymmetry(gds[variant]) == {}


def test_symmetry_check_catches_a_stray_shape(gds, tmp_path):
    ly = db.Layout()
    ly.read(str(gds["two"]))
    top = ly.top_cell()
    bb = top.dbbox()
    top.shapes(ly.layer(*T.METAL2)).insert(db.DBox(bb.left + 1.0, bb.bottom + 0.1, bb.left + 1.2, bb.bottom + 1.0))
    bad = tmp_path / "kusplit_two.gds"
    ly.write(str(bad))
    bad.with_suffix(".json").write_text(gds["two"].with_suffix(".json").read_text())
    assert T.METAL2 in _asymmetry(bad)


def _ring_holes(ly, top):
    """Holes of the merged tap Activ (Activ that no gate poly crosses), as regions."""
    act = db.Region(top.begin_shapes_rec(ly.layer(*T.ACTIV))).merged()
    poly = db.Region(top.begin_shapes_rec(ly.layer(*T.GATPOLY)))
    taps = act.not_interacting(poly)
    devs = act.interacting(poly)
    holes = []
    for p in taps.each():
        for h in range(p.holes()):
            holes.append(db.Region(db.Polygon(list(p.each_point_hole(h)))))
    return holes, devs


def _rings_per_path(path: Path):
    ly = db.Layout()
    ly.read(str(path))
    top = ly.top_cell()
    holes, devs = _ring_holes(ly, top)
    regions, _ = separation.path_regions(str(path))
    owners = []
    for h in holes:
        owners.append({k for k, r in regions.items() if not (r & h).is_empty()})
    outside = devs - sum((h for h in holes), db.Region())
    return owners, outside


@pytest.mark.parametrize("variant", VARIANTS)
def test_every_device_in_a_ring_and_one_path_per_ring(gds, variant):
    owners, outside = _rings_per_path(gds[variant])
    assert outside.is_empty(), f"device Activ outside every tap ring: {outside.count()} polygon(s)"
    assert all(len(o) <= 1 for o in owners), owners
    assert {k for o in owners for k in o} == set(range(NPATHS[variant]))


def test_fault_caps_inside_shares_a_ring(caps_inside_gds):
    owners, _ = _rings_per_path(caps_inside_gds)
    assert any(len(o) > 1 for o in owners), owners


@pytest.mark.parametrize("variant", VARIANTS)
def test_differential_nets_routed_symmetrically(gds, variant):
    nets = _info(gds[variant])["nets"]
    for a, b in (("DIM", "DIP"), ("OUTP", "OUTM")):
        for k in ("m3_um", "m4_um"):
            x, y = nets[a][k], nets[b][k]
            assert abs(x - y) <= 0.05 * max(x, y, 1e-9), (a, b, k, x, y)
        assert abs(nets[a]["via3"] - nets[b]["via3"]) <= 1, (a, b, nets[a]["via3"], nets[b]["via3"])


# ---------------------------------------------------------------- extracted pair balance
BALANCE_PCT = 0.5        # total capacitance of the two sides of a pair, per cent of the larger
BALANCE_COUPLING_FF = 0.02  # largest difference between mirrored couplings (C(A,X) vs C(B,X'))


@pytest.fixture(scope="session")
def pex(extracted):
    return extracted


def balance_failures(spice: str) -> list:
    from kusplit.signoff import parasitics
    bad = []
    for r in parasitics.balance(spice):
        if r["mismatch_pct"] > BALANCE_PCT:
            bad.append(f"{r['pair']}: {r['c_a_ff']:.2f} vs {r['c_b_ff']:.2f} fF ({r['mismatch_pct']:.1f} %)")
        if r["worst_coupling_ff"] >= BALANCE_COUPLING_FF:
            bad.append(f"{r['pair']}: {r['worst']}")
    return bad


@pytest.mark.parametrize("variant", VARIANTS)
def test_extracted_pairs_balanced(pex, variant):
    """Both sides of DIM/DIP, XP/XM, OUTP/OUTM and INP/INN see the same wiring capacitance in the
    Magic extraction.  0.1 fF of imbalance on a drain moves the trip point by 0.5 mV (1.2 mV
    against CLK), so the point-symmetric layout is held to 0.5 % and 0.02 fF (it extracts equal to
    the last digit; the earlier mirrored-routing layout had 1-2 % and a 0.9-1.7 mV offset)."""
    bad = balance_failures(pex[variant])
    assert not bad, bad


def test_balance_check_catches_an_unbalanced_pair(pex):
    """Planted fault: 0.5 fF more on DIM (about 7 % of it) must fail the balance check."""
    text = pex["unhardened"].replace("\n.ends", "\nCFAULT DIM VSS 0.5f\n.ends")
    bad = balance_failures(text)
    assert any(b.startswith("DIM/DIP") for b in bad), bad
