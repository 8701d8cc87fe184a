"""Our own placer.

A *cell* is a row of units inside one tap-ring frame; a *group* is a grid of cells (rows of
cells, bottom row first) whose frames share their walls: a matched pair with its dummies is one
cell (its guard ring), a tail path is one group (its own tap ring, a figure-8 around the pair
cell and the tail cell).  Unit spacings and ring clearances come from the per-layer extents of
the units (devices.Unit.need / min_offset), not from fixed margins.  A symmetric cell (`sym`)
is point symmetric about its centre with the two sides of every pair exchanged: its units are
centred on one line, mirrored units keep mirrored gaps, and its width and height are even
multiples of the grid so the centre is on the grid.  The router runs its trunks over the
cells, so a cell is only as tall as its devices need.

Groups are placed by the floorplan in kusplit/layout/__init__.py; `gap()` gives the smallest
legal distance between two groups' outer ring edges, including the tail-path separation.
"""
from __future__ import annotations

import dataclasses
import math
from dataclasses import dataclass, field

import klayout.db as db

from . import tech as T
from .devices import Canvas, Term, abba, dummy, latch_half, min_offset, shared_source, single

NMOS_PTAP_GAP = T.PSD_SPACE + 2 * T.PSD_PTAP_ENC + 0.02    # 0.39: two separate p-tap rings (pSD.b)
NW_GAP = T.NW_NTAP_ENC + 0.07 + T.NW_PTAP + 0.01           # ntap ring to ptap ring: NWell 0.31 + NW.f 0.24


@dataclass
class Cell:
    units: list
    name: str = ""
    sym: bool = False      # point symmetric about its centre (A and B of every pair exchanged)
    spread: bool = False   # in a wider frame: the end units at the frame's ends (else all centred)
    # computed
    w: float = 0.0
    h: float = 0.0
    at: list = field(default_factory=list)     # (unit, dx, dy) relative to the inner lower-left corner

    def layout(self, ly, supply):
        for u in self.units:
            u.geometry(ly, supply)
        offs = [min_offset(a, b) for a, b in zip(self.units, self.units[1:])]
        if self.sym:       # mirrored unit pairs keep mirrored gaps (edge to edge)
            gaps = [o - u.aw for o, u in zip(offs, self.units)]
            gaps = [max(g, gaps[len(gaps) - 1 - i]) for i, g in enumerate(gaps)]
            offs = [round(g + u.aw, 4) for g, u in zip(gaps, self.units)]
        xs = [0.0]
        for o in offs:
            xs.append(round(xs[-1] + o, 4))
        if not self.sym:
            needs = [u.need().moved(db.DVector(x, 0)) for u, x in zip(self.units, xs)]
            x0 = T.snap_down(min(n.left for n in needs))
            y0 = T.snap_down(min(n.bottom for n in needs))
            self.w = T.snap_up(max(n.right for n in needs) - x0)
            self.h = T.snap_up(max(n.top for n in needs) - y0)
            self.at = [(u, x - x0, -y0) for u, x in zip(self.units, xs)]
            return self
        # symmetric cell: units centred vertically on one line, the whole row centred in x;
        # width and height are even multiples of the grid so that the centre is on the grid
        if len(offs) % 2:      # even number of units: the middle gap may need one grid step
            mid = len(offs) // 2
            span = xs[-1] + self.units[-1].aw
            if abs(round(span / (2 * T.GRID)) * 2 * T.GRID - span) > 1e-6:
                offs[mid] = round(offs[mid] + T.GRID, 4)
                xs = [0.0]
                for o in offs:
                    xs.append(round(xs[-1] + o, 4))
        xc = round((xs[-1] + self.units[-1].aw) / 2, 4)
        needs = [u.need().moved(db.DVector(x - xc, -u.ah / 2)) for u, x in zip(self.units, xs)]
        hw = T.snap_up(max(max(-n.left, n.right) for n in needs))
        hh = T.snap_up(max(max(-n.bottom, n.top) for n in needs))
        self.w, self.h = round(2 * hw, 4), round(2 * hh, 4)
        self.at = [(u, round(x - xc + hw, 4), round(hh - u.ah / 2, 4)) for u, x in zip(self.units, xs)]
        return self

    def shift(self, i: int, frame_w: float) -> float:
        """x offset of unit i in an inner frame frame_w wide: the row centred, or, for a spread
        cell, the slack shared out so that the first and last units sit at the frame's ends."""
        slack = frame_w - self.w
        if not self.spread or len(self.at) < 2:
            return T.snap(slack / 2)
        return T.snap(slack * i / (len(self.at) - 1))


@dataclass
class Group:
    name: str
    kind: str                         # 'n' (p-tap ring, VSS) or 'p' (n-tap ring in NWell, VDD)
    rows: list                        # list (bottom first) of list of Cell
    path: int | None = None
    min_width: float = 0.0            # frame at least this wide (the members of one row match)
    # computed
    inner: list = field(default_factory=list)     # (Cell, DBox inner frame) in the group frame
    width: float = 0.0
    height: float = 0.0
    x: float = 0.0                    # placement of the group's outer lower-left corner
    y: float = 0.0

    @property
    def supply(self):
        return "VSS" if self.kind == "n" else "VDD"

    def layout(self, ly):
        for row in self.rows:
            for c in row:
                c.layout(ly, self.supply)
        rw = [sum(c.w for c in row) + T.TAP_W * (len(row) + 1) for row in self.rows]
        W = round(math.ceil(max(rw + [self.min_width]) / (2 * T.GRID) - 1e-6) * 2 * T.GRID, 4)   # centre on the grid
        y = T.TAP_W
        self.inner = []
        for row, wr in zip(self.rows, rw):
            H = max(c.h for c in row)
            x = T.TAP_W
            extra = W - wr
            for i, c in enumerate(row):
                w = c.w + (extra if i == len(row) - 1 else 0.0)
                self.inner.append((c, db.DBox(x, y, x + w, y + H)))
                x += w + T.TAP_W
            y += H + T.TAP_W
        self.width, self.height = W, y
        return self

    def units(self):
        """(unit, x, y) of every unit in the group frame (x, y: unit origin)."""
        out = []
        for c, box in self.inner:
            for i, (u, dx, dy) in enumerate(c.at):
                out.append((u, box.left + c.shift(i, box.width()) + dx, box.bottom + dy))
        return out

    def cells(self) -> list:
        """(tag, sym, centre (x, y) absolute, inner frame DBox absolute) per cell."""
        out = []
        for c, b in self.inner:
            b = b.moved(db.DVector(self.x, self.y))
            out.append((f"{self.name}.{c.name}", c.sym, (round(b.center().x, 4), round(b.center().y, 4)), b))
        return out

    def outer(self) -> db.DBox:
        return db.DBox(self.x, self.y, self.x + self.width, self.y + self.height)

    def extent(self) -> db.DBox:
        """Everything the group draws (NWell included)."""
        m = T.NW_NTAP_ENC + 0.07 if self.kind == "p" else T.PSD_PTAP_ENC
        return self.outer().enlarged(m, m)

    def walls(self) -> list:
        """Ring wall boxes (absolute)."""
        out = []
        for c, b in self.inner:
            b = b.moved(db.DVector(self.x, self.y))
            o = b.enlarged(T.TAP_W, T.TAP_W)
            out += [db.DBox(o.left, o.bottom, o.right, b.bottom), db.DBox(o.left, b.top, o.right, o.top),
                    db.DBox(o.left, b.bottom, b.left, b.top), db.DBox(b.right, b.bottom, o.right, b.top)]
        return out

    def path_activ(self) -> list:
        """Absolute Activ boxes of the tail-path devices (dummies excluded)."""
        out = []
        for u, x, y in self.units():
            if u.path is not None and not u.is_dummy:
                out.append(db.DBox(self.x + x, self.y + y, self.x + x + u.aw, self.y + y + u.ah))
        return out

    def draw(self, cv: Canvas) -> list:
        """Draw devices, pSD and NWell (the ring itself is drawn by draw_rings for all groups
        together, so that shared walls get one set of contacts).  Returns (cell tag, terminal)
        pairs (absolute coordinates)."""
        terms = []
        for c, box in self.inner:
            pb = []
            for i, (u, dx, dy) in enumerate(c.at):
                ux, uy = self.x + box.left + c.shift(i, box.width()) + dx, self.y + box.bottom + dy
                u.draw(cv.sub(ux, uy), ring_y0=self.y + box.bottom - uy, ring_y1=self.y + box.top - uy)
                for t in u.terms:
                    cn = u.join.get(t.net, c.name)
                    terms.append((f"{self.name}.{cn}", Term(t.net, round(ux + t.x, 4), round(uy + t.y, 4))))
                if self.kind == "p":
                    pb.append(u.psd().moved(db.DVector(ux, uy)))
            if pb:
                cv.box(T.PSD, min(b.left for b in pb), min(b.bottom for b in pb),
                       max(b.right for b in pb), max(b.top for b in pb))
        if self.kind == "p":
            e = self.extent()
            cv.box(T.NWELL, e.left, e.bottom, e.right, e.top)
        return terms


def wall_centrelines(walls) -> list:
    """Centre lines (x0, y0, x1, y1) of 0.30 um wall boxes."""
    out = []
    for w in walls:
        if w.width() >= w.height():
            yc = (w.bottom + w.top) / 2
            out.append((w.left + T.TAP_W / 2, yc, w.right - T.TAP_W / 2, yc))
        else:
            xc = (w.left + w.right) / 2
            out.append((xc, w.bottom - T.TAP_W / 2, xc, w.top + T.TAP_W / 2))
    return out


def draw_rings(cv: Canvas, walls: list, kind: str, contact_sets=None):
    """Activ + Metal1 (+ pSD for p-taps) of all walls of one kind, and contacts on a 0.5 um
    pitch along every wall centre line (a contact closer than Cnt.b to one already placed is
    skipped, so shared walls and corners get one set).  contact_sets: (walls, image) pairs
    whose contacts are placed instead, each set on its own walls, with image(x, y) giving each
    contact's image as well (None for a set that is its own image): a wall that two cells of a
    group share then gets the same contacts as its image, whichever of the two walls is met
    first (the walls of the upper half are met in the mirrored order)."""
    reg = db.Region()
    for w in walls:
        reg.insert(w.to_itype(T.DBU))
    reg.merge()
    for p in reg.each():
        for ld in (T.ACTIV, T.METAL1):
            cv.poly(ld, p)
    if kind == "n":
        cv.region(T.PSD, reg.sized(round(T.PSD_PTAP_ENC / T.DBU)))
    c = T.CNT / 2
    for ws, image in (contact_sets if contact_sets is not None else ((walls, None),)):
        for x, y in ring_contacts(ws):
            cv.box(T.CONT, x - c, y - c, x + c, y + c)
            if image is not None:
                xi, yi = image(x, y)
                cv.box(T.CONT, xi - c, yi - c, xi + c, yi + c)
    return reg


def ring_contacts(walls: list) -> list:
    """Contact centres on a 0.5 um pitch along every wall centre line (one set per place)."""
    placed = []
    grid = {}
    for x0, y0, x1, y1 in sorted(wall_centrelines(walls), key=lambda s: (s[1], s[0], s[3], s[2])):
        L = math.hypot(x1 - x0, y1 - y0)
        n = int(L / T.TAP_CNT_PITCH + 1e-6)
        for i in range(n + 1):
            t = 0.0 if n == 0 else i / n
            x, y = T.snap(x0 + t * (x1 - x0)), T.snap(y0 + t * (y1 - y0))
            key = (round(x / 0.5), round(y / 0.5))
            ok = True
            for kx in (key[0] - 1, key[0], key[0] + 1):
                for ky in (key[1] - 1, key[1], key[1] + 1):
                    for px, py in grid.get((kx, ky), ()):
                        if abs(px - x) < T.CNT + T.CNT_SPACE - 1e-6 and abs(py - y) < T.CNT + T.CNT_SPACE - 1e-6:
                            ok = False
            if not ok:
                continue
            grid.setdefault(key, []).append((x, y))
            placed.append((x, y))
    return placed


def gap(a: Group, b: Group, sep: float, axis: str) -> float:
    """Smallest distance between the outer ring edges of a (left/below) and b (right/above)."""
    if a.kind != b.kind:
        g = NW_GAP
        shared = None
    else:
        g = NMOS_PTAP_GAP if a.kind == "n" else T.NW_NTAP_ENC * 2
        shared = -T.TAP_W
    if a.path is not None and b.path is not None and a.path != b.path:
        ao, bo = a.outer(), b.outer()
        if axis == "x":
            ma = min(ao.right - p.right for p in a.path_activ())
            mb = min(p.left - bo.left for p in b.path_activ())
        else:
            ma = min(ao.top - p.top for p in a.path_activ())
            mb = min(p.bottom - bo.bottom for p in b.path_activ())
        need = T.snap_up(sep - ma - mb + 0.02)
        if shared is not None and need <= shared:
            return shared
        return _even(max(g, need))
    return shared if shared is not None else _even(g)


def _even(x: float) -> float:
    """Round up to an even number of grid steps (keeps the symmetry axis on the grid)."""
    return round(math.ceil(x / (2 * T.GRID) - 1e-6) * 2 * T.GRID, 4)


# ---------------------------------------------------------------- group builders

def _by_name(devs):
    return {d.name: d for d in devs}


def pair_cell(d, a_name, b_name, supply, flip=False, src_bus=None, bus_right="right", src_join=None):
    """A matched pair sharing its source, interdigitated (devices.drain_order), with a dummy at
    each end, the right one rotated: the cell is point symmetric (A and B exchanged).  src_join:
    the name of another cell of the group whose cluster of the source net the source bus
    terminal joins."""
    a, b = d[a_name], d[b_name]
    fw = a.w_um / a.ng
    pair = abba(a, b, flip, drop2=True, src_bus=src_bus, gate_mid=True)
    if src_bus:      # the source bus terminal near the tail's switches (right, left, middle,
        ns = pair.strips.count(pair.strips[0])      # centre: the centre strip when ns is odd)
        centre = ns // 2 if ns % 2 else ns // 2 - 1
        pair.bus_k = {"right": ns - 2, "left": 1, "centre": centre}.get(bus_right, ns // 2 - 1)
    if src_join:
        pair.join = {a.s: src_join}
    return Cell([dummy(a.model, fw, a.l_um, supply, drop2=True), pair,
                 dummy(a.model, fw, a.l_um, supply, rot=True, drop2=True)], f"{a_name}/{b_name}", sym=True)


def tail_resets(d, k: int, pair: str, mirror_last: bool = False) -> list:
    """The tail resets of path k that the lower half draws, as units: MN5R_k (gate DIM) and
    MN5R_kB (gate DIP), gate bars towards the pair above, their gate terminals joining the drain
    clusters of the pair cell named `pair` (Unit.join: the router drops a Metal2 column from the
    drain's trunk over the pair to the gate, instead of a trunk of the drain in the tail and a
    Metal4 tie).  A path that is its own image (unhardened) is given only MN5R_k: its image,
    MN5R_kB, is drawn by the upper half.  mirror_last: MN5R_kB mirrored (its gate contact on its
    right)."""
    names = [n for n in (f"MN5R_{k}", f"MN5R_{k}B") if n in d]
    out = []
    for i, n in enumerate(names):
        u = single(d[n], mirror=mirror_last and i == len(names) - 1 and i > 0)
        u.join = {d[n].g: pair}
        out.append(u)
    return out


def path_group(devs, k: int, cap_finger: float, fault_cap=None, reset_row=False) -> Group:
    """Tail path k in one figure-8 tap ring: its tail below its input-pair cell, the pair facing
    the latch above.  The tail resets (gates DIM and DIP) reach the drain trunks over the pair
    (tail_resets); the pair's common source VS<k> (its bus terminal over the middle) reaches down
    to the switch's trunk in the row below, so that no VS<k> trunk runs over the pair beside the
    drain trunks (two-path, extracted: VS0 had 1.09 fF to DIM against 0.63 fF to DIP with one,
    0.63 fF to each without).
    reset_row=True: the capacitor alone in the bottom cell, the resets and the switch in a row of
    their own between it and the pair, the resets at the row's two ends: outside the pair's
    terminals, so that their gate columns reach the drain trunks above, and alike to the tail
    node's wiring (in the tail row, the DIP half beside the capacitor took 0.07 fF from VT0, the
    DIM half 0.007 fF).  A strike moves one path's tail node and common source; what they couple
    unequally onto DIM and DIP is a differential error, which the two halves are there to avoid.
    reset_row=False: one tail cell, the resets at its left end, then the capacitor in two halves
    with the tail switch between them (a capacitor of an odd finger count is one unit, the switch
    right of it).
    fault_cap: an extra unit drawn next to the capacitor (planted fault)."""
    d = _by_name(devs)
    # the common source's terminal on the pair's axis where the path is not its own image (two-
    # and four-path): VS0 to DIM/DIP extracted 0.63/0.63 fF (two-path) and 0.34/0.31 fF
    # (four-path), against 0.62/0.64 and 0.42/0.31 one source strip to the left.  The unhardened
    # path is its own image, so its VS0 couples alike to both drains anyway; there the centre
    # strip would put the terminal's column beside the switch's VS0 landing.
    pair = pair_cell(d, f"MN1_{k}", f"MN2_{k}", "VSS", src_bus="bot", bus_right="centre" if reset_row else "mid",
                     src_join=f"tail{k}")
    ct = d[f"MCT_{k}"]
    extra = [fault_cap] if fault_cap is not None else []
    resets = tail_resets(d, k, pair.name, mirror_last=reset_row)    # gate contacts at the row's ends
    switch = single(d[f"MN5_{k}"])
    if reset_row:
        cap = [single(ct, finger_w=cap_finger)] + extra
        for u in cap:              # gate bar away from the pair
            u.rot = True
        row = resets[:1] + [switch] + resets[1:]
        return Group(f"path{k}", "n", [[Cell(cap, f"cap{k}")], [Cell(row, f"tail{k}", spread=True)], [pair]], k)
    if max(1, round(ct.w_um / cap_finger)) % 2 == 0:
        h = half(ct)     # one device in two units: the layout versus schematic check adds them
        tail = [single(h, finger_w=cap_finger)] + extra + [switch, single(h, finger_w=cap_finger)]
    else:
        tail = [single(ct, finger_w=cap_finger)] + extra + [switch]
    for u in tail:              # gate bars away from the pair cell above
        u.rot = True
    return Group(f"path{k}", "n", [[Cell(resets + tail, f"tail{k}")], [pair]], k)


def half(dev):
    """The same device at half its width (half its fingers): a device whose image under the
    block's point symmetry is itself is drawn as two halves, one of them the image of the other;
    the layout-versus-schematic check adds parallel halves back into W."""
    return dataclasses.replace(dev, w_um=round(dev.w_um / 2, 4), ng=max(1, dev.ng // 2))


def latch_p_group(devs) -> Group:
    """The lower latch PMOS row (its image is the upper one): one half of each latch PMOS and of
    the drain resets, MP3/MP4 (VDD shared), MP6+MP8 (one PCell, XP shared), MP7+MP9 (rotated)."""
    d = _by_name(devs)
    row = [shared_source(half(d["MP3"]), half(d["MP4"])), latch_half(half(d["MP6"]), half(d["MP8"])),
           latch_half(half(d["MP7"]), half(d["MP9"]), rot=True)]
    return Group("latchP", "p", [[Cell(row, "MP3/MP4/MP6/MP8/MP7/MP9")]])


def latch_n_group(devs) -> Group:
    """The latch NMOS in one row centred on the block's centre of symmetry, point symmetric in
    itself: MN12+MN13B | MN14 | MN10/MN11 | MN14B' | (MN13+MN12B)' (the primed units rotated).
    Every device but the latch pair is gated by a drain.  The output resets come in four
    one-finger halves, two per output, one on each drain; they are paired by gate, not by
    output: MN12 (OUTP) and MN13B (OUTM), both gated by DIM, share their source in one PCell
    (OUTP VSS OUTM, one gate bar), and its image MN13 + MN12B is gated by DIP, so each drain
    reaches only its own half of the row.  (Paired by output -- OUTP's two halves in one PCell,
    its two gates contacted apart -- both drains had to cross the row: two-path, extracted, 16
    cluster orders each, 160-165 fJ at ff/1.32 V/125 C against 154-158 fJ.)  The equaliser halves
    sit next to the latch pair, the reset units at the row's ends: XP/XM cross only the middle
    of the row, the outputs the whole of it.  With the reset units next to the pair and the
    equaliser at the ends the energy was 3-4 fJ lower, but XP/XM took 6-6.6 fF instead of
    4.4-5.4 fF and the extracted two-path comparator did not decide 1 mV within the evaluation at
    ss/1.08 V/-55 C at 13 of 16 cluster orders (it did at every one in this order).  The reset
    units stand where the latch pair's dummies stood: with the extra halves the row would
    otherwise have been about 2 um wider, and it sets the block's width."""
    d = _by_name(devs)
    left = shared_source(d["MN12"], d["MN13B"], drop2=True)
    right = shared_source(d["MN13"], d["MN12B"], drop2=True)
    right.rot = True
    row = [left, single(d["MN14"]), abba(d["MN10"], d["MN11"], drop2=True), single(d["MN14B"], rot=True),
           right]
    return Group("latchN", "n", [[Cell(row, "MN12/MN13B/MN14/MN10/MN11/MN14B/MN13/MN12B", sym=True)]])
