"""kusplit layout: kit PCells, our placer and router, one point-symmetric GDS per variant.

    from kusplit.layout import build
    gds = build("two", "build/layout/two")          # -> Path to kusplit_two.gds

Options: sep (um, minimum edge-to-edge separation between tail paths, default DEFAULT_SEP),
fault ('caps_inside' draws a tail capacitor of path 1 next to that of path 0, 'missize' draws
MN5R_0 1.5x too wide; for tests).

Floorplan.  The whole block is point symmetric about its centre O: the rotation by 180 degrees
maps it onto itself with the two sides of every pair exchanged (INP/INN, DIM/DIP, XP/XM,
OUTP/OUTM) and the tail paths permuted.  The placer builds the lower half and the centre row; the
upper half is drawn as the image of the lower half (the same shapes rotated), so the two sides of
every pair see the same wiring, the same neighbours and the same wells by construction.  Rows from
the bottom (every row centred on the vertical axis through O):

    unhardened  [path0/2] / [latchP/2] / [latchN] / images      (the one path drawn as two halves)
    two         [path0]   / [latchP/2] / [latchN] / images      (path 1 is the image of path 0)
    four        [path0 path1] / [latchP/2] / [latchN] / images  (paths 3 and 2 are the images)

A path group is its tail below its input-pair cell, in one tap ring; the pair faces the latch.  The
tail resets (gates DIM and DIP) have their gates on the pair's drain trunks: in the two- and
four-path variants they and the tail switch take a row of their own between the capacitor and the
pair, the DIM half at its left end and the DIP half at its right end; the unhardened lower half
holds one half (DIM) at the end of its tail row, the upper half its image (DIP).  latchP/2 holds
one half of every latch PMOS and of the drain resets; latchN, centred on O and point symmetric in
itself, holds the latch NMOS pair, the equaliser halves beside it and the four output-reset
halves at its ends: the devices gated by DIM (MN14; MN12 and MN13B in one PCell) on the left,
their images gated by DIP on the right (place.latch_n_group).
"""
from __future__ import annotations

import dataclasses
import json
import time
from pathlib import Path

import klayout.db as db

from . import tech as T
from .devices import Canvas, single
from .place import NW_GAP, draw_rings, gap, half, latch_n_group, latch_p_group, path_group, wall_centrelines
from .route import RTerm, route_all
from ..circuit.sizing import SIZING

DEFAULT_SEP = 2.0          # um; justified in docs/layout.md
PINS = ("CLK", "INP", "INN", "OUTP", "OUTM", "VDD", "VSS")
CANONICAL_PINS = ("CLK", "INP", "OUTP", "VDD", "VSS")      # INN, OUTM: the images of INP, OUTP
PROBED = ("DIP", "DIM", "XP", "XM")
FAULTS = ("caps_inside", "missize")
PAIRS = (("INP", "INN"), ("DIM", "DIP"), ("XP", "XM"), ("OUTP", "OUTM"))
# cluster orders the router tries (0: the largest clusters first; others reshuffled); the routing
# with the least estimated weighted capacitance is kept (it tracks the extracted energy: over 16
# orders, r = 0.8-0.9, about 1 fJ per unit of cost at ff/1.32 V/125 C, two-path).  Each order is
# followed by the router's rip-up-and-reroute pass.  Chosen on the layout with the four
# output-reset halves, before the equaliser was lengthened: the costs of the first 64 orders were
# 35.6-46 (two-path; orders 19, 25, 50 do not route it), 42.9-63 (four-path) and 44.7-55
# (unhardened); of the cheapest six to eight per variant, extracted, order 7 gave the two-path the
# least energy, order 27 the four-path and order 33 the unhardened one (spreads of 3.5, 3.2 and
# 4.0 fJ), and each is the cheapest of the three for its own variant.  Not re-run per order since.
ROUTE_SEEDS = (7, 27, 33)
# the image of path k under the block's point symmetry (rotation by 180 degrees)
PATH_IMAGE = {1: {0: 0}, 2: {0: 1, 1: 0}, 4: {0: 3, 1: 2, 2: 1, 3: 0}}


def image_nets(n: int) -> dict:
    img = {}
    for a, b in PAIRS:
        img[a], img[b] = b, a
    for k, j in PATH_IMAGE[n].items():
        img[f"VS{k}"], img[f"VT{k}"] = f"VS{j}", f"VT{j}"
    return img


def _lower_devices(devs, n):
    """The devices the lower half draws in its path groups.  The one path of the unhardened
    variant is its own image: it is drawn as two halves, the upper one the image, so every path
    device is halved -- but for the tail resets, which the netlist already has in two halves
    (MN5R_0 on DIM, MN5R_0B on DIP, each other's images): the lower half draws MN5R_0 whole."""
    if n != 1:
        return devs
    out = []
    for x in devs:
        if x.path != 0:
            out.append(x)
        elif SIZING[x.key].halves:
            if x.g == "DIM":
                out.append(x)
        else:
            out.append(half(x))
    return out


def _lower_paths(devs, n, fault):
    """The path groups of the lower half (bottom row)."""
    cap_finger = SIZING["CT"].finger_um           # the tail capacitor's finger width
    d = {x.name: x for x in devs}
    devs = _lower_devices(devs, n)
    lower = {1: (0,), 2: (0,), 4: (0, 1)}[n]
    groups = []
    for k in lower:
        fcap = None
        if fault == "caps_inside" and n == 2 and k == 0:
            fcap = single(d["MCT_1"], finger_w=cap_finger)
        # a path with both reset halves in the lower half (two- and four-path) gets a reset row:
        # the halves at its two ends see the tail node's wiring alike (the unhardened path's one
        # half in the lower half has its image, the other half, in the upper one)
        groups.append(path_group(devs, k, cap_finger, fcap, reset_row=n > 1))
    return groups


def _even(x):
    return round(-(-x // (2 * T.GRID)) * 2 * T.GRID, 4) if x > 0 else 0.0


def _place(variant, devs, n, sep, fault, ly):
    """Lay out and place the lower half and the centre group; returns (lower groups, centre
    group, (c, Y))."""
    paths = _lower_paths(devs, n, fault)
    lp, ln = latch_p_group(devs), latch_n_group(devs)
    for g in paths + [lp, ln]:
        g.layout(ly)
    if len(paths) > 1:           # the paths of one row keep one frame width
        w = max(g.width for g in paths)
        for g in paths:
            g.min_width = w
            g.layout(ly)
    row_w = sum(g.width for g in paths) + sum(gap(a, b, sep, "x") for a, b in zip(paths, paths[1:]))
    half_w = max(row_w, lp.width, ln.width) / 2
    c = _even(half_w + 0.3)          # a margin for the pins and the outermost ties
    x = c - row_w / 2
    for i, g in enumerate(paths):
        if i:
            x += gap(paths[i - 1], g, sep, "x")
        g.x, g.y = T.snap(x), 0.0
        x = g.x + g.width
    hp = max(g.height for g in paths)
    lp.x, lp.y = T.snap(c - lp.width / 2), T.snap(hp + NW_GAP)
    ln_y = lp.y + lp.height + NW_GAP
    Y = round(T.snap(ln_y + ln.height / 2), 4)
    ln.x, ln.y = round(c - ln.width / 2, 4), round(Y - ln.height / 2, 4)
    return paths, lp, ln, (c, Y)


def _rot(c, Y):
    """The block's symmetry: rotation by 180 degrees about (c, Y)."""
    return db.DCplxTrans(1, 180, False, 2 * c, 2 * Y)


def _rbox(b: db.DBox, c, Y) -> db.DBox:
    return db.DBox(2 * c - b.right, 2 * Y - b.top, 2 * c - b.left, 2 * Y - b.bottom)


def _access_points(walls_by_kind, c, Y):
    """Per ring component (merged walls of one kind): candidate Via1 points on its horizontal
    wall centre lines every 0.41 um, and the tag of its image component."""
    out = []
    for kind, walls in walls_by_kind.items():
        reg = db.Region()
        for w in walls:
            reg.insert(w.to_itype(T.DBU))
        reg.merge()
        comps = sorted(reg.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
        boxes = [p.bbox().to_dtype(T.DBU) for p in comps]
        for ci, poly in enumerate(comps):
            pts = []
            for w, (x0, y0, x1, y1) in zip(walls, wall_centrelines(walls)):
                if y0 != y1 or db.Region(poly).interacting(db.Region(w.to_itype(T.DBU))).is_empty():
                    continue
                xx = x0 + 0.2
                while xx <= x1 - 0.2 + 1e-9:
                    pts.append((T.snap(xx), round(y0, 4)))
                    xx += T.M2_PITCH
            ib = _rbox(boxes[ci], c, Y)
            img = min(range(len(boxes)), key=lambda j: abs(boxes[j].left - ib.left) + abs(boxes[j].bottom - ib.bottom))
            out.append(("VSS" if kind == "n" else "VDD", f"ring{kind}{ci}", sorted(set(pts)), f"ring{kind}{img}"))
    return out


def build(variant: str, outdir, sep: float = DEFAULT_SEP, fault: str | None = None,
          report: bool = True) -> Path:
    from kusplit.circuit.netlist import VARIANTS, devices, subckt_name
    if fault is not None and fault not in FAULTS:
        raise ValueError(f"unknown fault '{fault}' (known: {', '.join(FAULTS)})")
    n = VARIANTS[variant]
    devs = devices(variant)
    if fault == "missize":   # layout-only: MN5R_0 drawn 1.5x too wide (LVS must catch it)
        devs = [dataclasses.replace(d, w_um=round(d.w_um * 1.5, 4)) if d.name == "MN5R_0" else d for d in devs]
    img = image_nets(n)
    t_start = time.perf_counter()
    ly = db.Layout()
    ly.dbu = T.DBU
    top = ly.create_cell(subckt_name(variant))
    cv = Canvas(ly, top)
    paths, lp, ln, (c, Y) = _place(variant, devs, n, sep, fault, ly)
    cv_img = Canvas(ly, top, _rot(c, Y))
    terms = []
    walls = {"n": [], "p": []}
    canon = {"n": [], "p": []}          # the walls of the lower half (their contacts are mirrored)
    cells = {}
    for g in paths + [lp]:
        for tag, t in g.draw(cv):
            terms.append(RTerm(t.net, t.x, t.y, tag))
        for tag, t in g.draw(cv_img):
            terms.append(RTerm(img.get(t.net, t.net), round(2 * c - t.x, 4), round(2 * Y - t.y, 4), "img:" + tag))
        walls[g.kind] += g.walls() + [_rbox(w, c, Y) for w in g.walls()]
        canon[g.kind] += g.walls()
        for tag, sym, centre, box in g.cells():
            cells[tag] = (box, "img:" + tag)
            cells["img:" + tag] = (_rbox(box, c, Y), tag)
    for tag, t in ln.draw(cv):
        terms.append(RTerm(t.net, t.x, t.y, tag))
    walls["n"] += ln.walls()
    for tag, sym, centre, box in ln.cells():
        cells[tag] = (box, tag)
    # p-tap bridges: the NMOS paths of one row are joined across their gap, so their rings form
    # one VSS ring (the bridge is tap, not path diffusion; the separation holds)
    for a, b in zip(paths, paths[1:]):
        if b.x - (a.x + a.width) > 0:
            y0, y1 = max(a.y, b.y), min(a.y + a.height, b.y + b.height)
            for w in (db.DBox(a.x + a.width - T.TAP_W, y0, b.x + T.TAP_W, y0 + T.TAP_W),
                      db.DBox(a.x + a.width - T.TAP_W, y1 - T.TAP_W, b.x + T.TAP_W, y1)):
                walls["n"] += [w, _rbox(w, c, Y)]
                canon["n"].append(w)
    for kind in ("n", "p"):
        self_walls = ln.walls() if kind == ln.kind else []
        draw_rings(cv, walls[kind], kind, contact_sets=(
            (canon[kind], lambda x, y: (round(2 * c - x, 4), round(2 * Y - y, 4))), (self_walls, None)))
    groups = paths + [lp, ln]
    ext = [g.extent() for g in groups] + [_rbox(g.extent(), c, Y) for g in paths + [lp]]
    half_w = max(max(c - e.left, e.right - c) for e in ext) + 0.15
    bounds = (round(c - half_w, 3), round(c + half_w, 3), T.snap(min(e.bottom for e in ext) + 0.2),
              round(max(e.top for e in ext) - 0.2, 3))
    access = {}
    for net, tag, pts, itag in _access_points(walls, c, Y):
        access.setdefault(net, []).append((tag, pts, itag))
    r = route_all(bounds, (c, Y), img, cells, terms, access, CANONICAL_PINS, seeds=ROUTE_SEEDS)
    labels = set(PINS) | {f"VS{k}" for k in range(n)} | {f"VT{k}" for k in range(n)} | set(PROBED)
    r.draw(cv, labels, set(PINS))
    ly.cleanup()
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    gds = outdir / f"{subckt_name(variant)}{'_' + fault if fault else ''}.gds"
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    ly.write(str(gds), opt)
    bb = top.dbbox()
    info = {"variant": variant, "sep_um": sep, "fault": fault, "bbox_um": [bb.left, bb.bottom, bb.right, bb.top],
            "width_um": round(bb.width(), 3), "height_um": round(bb.height(), 3),
            "area_um2": round(bb.width() * bb.height(), 2), "centre_um": [c, Y],
            "tracks": len({tr.track for tr in r.trunks}), "trunks": len(r.trunks), "ties": len(r.ties),
            "router_s": round(r.seconds, 4), "router_cost": r.cost, "router_attempts": r.attempts,
            "build_s": round(time.perf_counter() - t_start, 3),
            "groups": {**{g.name: [round(g.x, 3), round(g.y, 3), round(g.width, 3), round(g.height, 3)] for g in groups},
                       **{"img:" + g.name: [round(2 * c - g.x - g.width, 3), round(2 * Y - g.y - g.height, 3),
                                            round(g.width, 3), round(g.height, 3)] for g in paths + [lp]}},
            "nets": r.stats()}
    (outdir / (gds.stem + ".json")).write_text(json.dumps(info, indent=1, sort_keys=True))
    if report:
        print(f"{gds}: {info['width_um']} x {info['height_um']} um = {info['area_um2']} um^2, "
              f"{info['trunks']} trunks on {info['tracks']} tracks, {info['ties']} Metal4 ties, "
              f"router {info['router_s']*1000:.1f} ms")
    return gds
