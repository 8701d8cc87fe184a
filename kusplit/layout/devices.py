"""Device units: one kit SG13_dev nmos/pmos PCell plus the gate bars, contacts and Via1 landings
that our placer and router need.

Local frame of a unit: Activ from x=0 to aw, bottom at y=0.  Gate fingers of the net on the
'top' bar are contacted left of the Activ, fingers of the net on the 'bottom' bar right of it.
A unit whose fingers all belong to one net has its bar directly on the poly ends (no 0.18 um
gap); a dummy (gate and strips on the supply) ties its gate below the finger onto the supply
Metal1.  Source/drain strips on the group's supply net drop on Metal1 to the tap ring below;
every other strip and every gate contact gets a Via1 landing: a terminal (net, x, y) of the
router, which draws the Metal2 column from there.

Each unit also reports, per layer, the bounding box of what it draws, from which the placer
derives unit-to-unit spacings and the ring clearance (tech.py rule values).
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field

import klayout.db as db

from . import tech as T

_LIB_LOADED = False


def load_kit_pcells():
    """Register the kit's SG13_dev library in the pip klayout module (no copies)."""
    global _LIB_LOADED
    if _LIB_LOADED:
        return
    k = str(T.klayout_tech_dir())
    for p in (k + "/python", k + "/python/pycell4klayout-api/source/python"):
        if p not in sys.path:
            sys.path.append(p)
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    if db.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("kit library SG13_dev did not register")
    _LIB_LOADED = True


class Canvas:
    """Draws boxes (um) into a cell through a transform."""

    def __init__(self, layout: db.Layout, cell: db.Cell, trans: db.DCplxTrans | None = None):
        self.ly, self.cell = layout, cell
        self.t = trans or db.DCplxTrans()
        self._li = {}

    def li(self, ld):
        if self.cell is None:
            return None
        if ld not in self._li:
            self._li[ld] = self.ly.layer(*ld)
        return self._li[ld]

    def sub(self, dx=0.0, dy=0.0, mirror=False):
        t = db.DCplxTrans(1, 0, mirror, dx, dy)
        c = Canvas(self.ly, self.cell, self.t * t)
        c._li = self._li
        return c

    def box(self, ld, x0, y0, x1, y1):
        if self.cell is None:
            return
        b = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.li(ld)).insert(b.transformed(self.t))

    def poly(self, ld, p: db.Polygon):
        """Insert an integer polygon (layout units) through the transform."""
        if self.cell is None:
            return
        self.cell.shapes(self.li(ld)).insert(p.to_dtype(self.ly.dbu).transformed(self.t))

    def region(self, ld, r: db.Region):
        for p in r.each():
            self.poly(ld, p)

    def text(self, ld, s, x, y):
        if self.cell is None:
            return
        p = self.t * db.DPoint(x, y)
        self.cell.shapes(self.li(ld)).insert(db.DText(s, db.DTrans(db.DVector(p.x, p.y))))

    def inst(self, cell_index, x, y, rot=False):
        if self.cell is None:
            return
        self.cell.insert(db.DCellInstArray(cell_index, self.t * db.DCplxTrans(1, 180 if rot else 0, False, x, y)))

    def pt(self, x, y):
        return self.t * db.DPoint(x, y)


_PCELLS: dict = {}


def pcell(ly: db.Layout, model: str, w: float, l: float, ng: int):
    """Static cell of the kit PCell (cached per layout); returns (cell, geometry dict)."""
    key = (id(ly), model, round(w, 4), round(l, 4), ng)
    if key in _PCELLS and _PCELLS[key][2] is ly:
        return _PCELLS[key][:2]
    load_kit_pcells()
    name = "nmos" if model == T.NMOS else "pmos"
    params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng, "model": model}
    var = ly.create_cell(name, "SG13_dev", params)
    if var is None:
        raise RuntimeError(f"SG13_dev {name} PCell could not be created with {params}")
    # make static under a fixed name
    tmp = ly.create_cell("__tmp")
    inst = tmp.insert(db.CellInstArray(var.cell_index(), db.Trans()))
    inst.convert_to_static()
    st = ly.cell(tmp.each_inst().__next__().cell_index)
    st.name = f"{name}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")
    tmp.delete()
    geo = {"poly": [], "m1": [], "activ": None}
    ia, ip, im = ly.layer(*T.ACTIV), ly.layer(*T.GATPOLY), ly.layer(*T.METAL1)
    act = db.Region(st.begin_shapes_rec(ia)).merged()
    geo["activ"] = act.bbox().to_dtype(ly.dbu)
    seen = set()
    for s in st.each_shape(ip):
        b = s.dbbox()
        k = (round(b.left, 3), round(b.bottom, 3))
        if k not in seen:
            seen.add(k)
            geo["poly"].append(b)
    seen = set()
    for s in st.each_shape(im):
        b = s.dbbox()
        k = (round(b.left, 3), round(b.bottom, 3))
        if k not in seen:
            seen.add(k)
            geo["m1"].append(b)
    geo["poly"].sort(key=lambda b: b.left)
    geo["m1"].sort(key=lambda b: b.left)
    if len(geo["poly"]) != ng or len(geo["m1"]) != ng + 1:
        raise RuntimeError(f"unexpected PCell geometry for {params}: {len(geo['poly'])} gates, {len(geo['m1'])} strips")
    cont = db.Region(st.begin_shapes_rec(ly.layer(*T.CONT)))
    geo["bare"] = [i for i, m in enumerate(geo["m1"]) if cont.interacting(db.Region(m.to_itype(ly.dbu))).is_empty()]
    _PCELLS[key] = (st, geo, ly)       # the layout is kept: a new one may reuse its id
    return st, geo



@dataclass
class Term:
    net: str
    x: float          # Via1 centre (local frame)
    y: float


PAD = 0.31            # Metal1 pad over a gate contact (area 0.096 >= M1.d 0.09)
BAR = 0.30            # poly bar height (contact 0.16 + 2 x 0.07)
PAD_X = 0.30          # gate contact centre distance from the Activ edge


def _bb(boxes):
    return db.DBox(min(b.left for b in boxes), min(b.bottom for b in boxes),
                   max(b.right for b in boxes), max(b.top for b in boxes))


@dataclass
class Unit:
    """One PCell instance with its own strip and finger net assignment."""
    model: str
    w: float                  # total width of the PCell (all fingers)
    l: float
    strips: list              # ng+1 nets, left to right
    fingers: list             # ng gate nets
    top: str | None = None    # gate net on the top bar (left contact)
    bot: str | None = None    # gate net on the bottom bar (right contact)
    role: str = ""            # e.g. 'MN1_0/MN2_0', 'dummy'
    devs: tuple = ()          # netlist device names realised by this unit
    path: int | None = None
    rot: bool = False         # drawn rotated by 180 degrees about the Activ centre
    drop2: bool = False       # supply strips drop to the ring above as well as below
    gate_mid: bool = False    # gate contacts near the middle (over the drain strips next to the
                              # centre; point symmetric) instead of at the unit's ends
    src_bus: str | None = None  # 'bot'/'top': the source strips (not a supply) are joined by Metal1
                                # buses above and below the Activ; one terminal on that bus
    bus_net: str | None = None  # general form: the strips of this net joined by Metal1 buses on
    bus_sides: tuple = ()       # these sides ('top', 'bot'),
    bus_term: str | None = None  # the terminal on this side's bus,
    bus_k: int | None = None    # over this strip of the net (index among its strips)
    pad_x: dict = field(default_factory=dict)   # side -> 'end': contact right of the Activ (top bar)
    pad_strip: dict = field(default_factory=dict)  # side -> strip index the contact sits over
    join: dict = field(default_factory=dict)   # net -> another cell of the group: this unit's
                                                # terminals of that net join that cell's cluster
    geo: dict = field(default=None, repr=False)
    cell: object = field(default=None, repr=False)

    @property
    def ng(self):
        return len(self.fingers)

    @property
    def is_dummy(self):
        return self.top is None and self.bot is not None and set(self.strips) == {self.bot} \
            and set(self.fingers) == {self.bot}

    def geometry(self, ly, supply: str):
        """Instantiate the PCell and compute every shape, the terminals and the per-layer
        extents in the local frame."""
        self.cell, self.geo = pcell(ly, self.model, self.w, self.l, self.ng)
        g = self.geo
        a = g["activ"]
        assert abs(a.left) < 1e-6 and abs(a.bottom) < 1e-6, a
        self.aw, self.ah = a.right, a.top
        self.pbot = min(p.bottom for p in g["poly"])
        self.ptop = max(p.top for p in g["poly"])
        self.supply = supply
        shapes = []              # (layer, DBox)
        terms = []
        drops = []               # supply Metal1 to the ring: (x0, x1, y, dir), dir -1 down / +1 up
        add = lambda ld, x0, y0, x1, y1: shapes.append((ld, db.DBox(x0, y0, x1, y1)))
        two = self.top is not None and self.bot is not None
        if self.is_dummy:
            p = g["poly"][0]
            fc = (p.left + p.right) / 2
            add(T.GATPOLY, fc - BAR / 2, self.pbot - BAR, fc + BAR / 2, p.bottom)
            add(T.CONT, fc - 0.08, self.pbot - BAR / 2 - 0.08, fc + 0.08, self.pbot - BAR / 2 + 0.08)
            m = g["m1"]
            # one Metal1 block from the ring up to the poly end: ties the gate and both strips
            drops.append((m[0].left, m[-1].right, self.pbot, -1))
            drops += [(s.left, s.right, T.snap(self.ah / 2), -1) for s in m]
            if self.drop2:
                drops += [(s.left, s.right, T.snap(self.ah / 2), 1) for s in m]
        else:
            dtop = max([self.ah] + [T.snap(self.ah / 2) + (0.225 if self.ah >= 0.45 else PAD / 2)])
            bus_net, bus_sides, bus_term, bus_k = self.bus_net, tuple(self.bus_sides), self.bus_term, self.bus_k
            if self.src_bus:
                bus_net, bus_sides, bus_term = self.strips[0], ("top", "bot"), self.src_bus
            bus_top = T.snap(dtop + T.M1_S) + T.M1_W if bus_net else None
            mid_x = None
            if self.gate_mid:
                # the top contact over the drain strip of the bottom-bar device (A) nearest the
                # centre, the bottom one over its point image (a drain of B): the same in every
                # drain order, so A's drain columns always head down there
                bot_drain = {self.strips[j + 1] if j % 2 == 0 else self.strips[j]
                             for j, f in enumerate(self.fingers) if f == self.bot}
                cands = [(m.left + m.right) / 2 for n, m in zip(self.strips, g["m1"]) if n in bot_drain]
                mid_x = round(min(cands, key=lambda x: (abs(x - self.aw / 2), x)), 4)
            for side, net in (("top", self.top), ("bot", self.bot)):
                if net is None:
                    continue
                idx = [i for i, n in enumerate(self.fingers) if n == net]
                if not idx:
                    continue
                gap = T.GAT_SPACE if two and self.top != self.bot else 0.0
                if side == "top":
                    xc = -PAD_X if mid_x is None else mid_x
                else:
                    xc = self.aw + PAD_X if mid_x is None else round(self.aw - mid_x, 4)
                if self.pad_x.get(side) == "end":
                    xc = self.aw + PAD_X if side == "top" else -PAD_X
                if side in self.pad_strip:
                    m = g["m1"][self.pad_strip[side]]
                    xc = round((m.left + m.right) / 2, 4)
                if gap and side in bus_sides and 0 < xc < self.aw:
                    # the contact pad over the Activ keeps M1.b to the bus
                    gap = max(gap, T.snap_up(bus_top + T.M1_S + PAD / 2 - BAR / 2 - self.ptop))
                if side == "top":
                    by0 = self.ptop + gap
                    by1 = by0 + BAR
                else:
                    by1 = self.pbot - gap
                    by0 = by1 - BAR
                xc = self._clear_landing(xc, (by0 + by1) / 2, bus_net)
                for i in idx:
                    p = g["poly"][i]
                    if side == "top" and gap:
                        add(T.GATPOLY, p.left, p.top, p.right, by0)
                    elif side == "bot" and gap:
                        add(T.GATPOLY, p.left, by1, p.right, p.bottom)
                xs = [g["poly"][i].left for i in idx] + [g["poly"][i].right for i in idx] + [xc - BAR / 2, xc + BAR / 2]
                add(T.GATPOLY, min(xs), by0, max(xs), by1)
                yc = (by0 + by1) / 2
                add(T.CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
                add(T.METAL1, xc - PAD / 2, yc - PAD / 2, xc + PAD / 2, yc + PAD / 2)
                if net == supply:
                    raise ValueError(f"{self.role}: a supply gate is only allowed on a dummy")
                add(T.VIA1, xc - 0.095, yc - 0.095, xc + 0.095, yc + 0.095)
                terms.append(Term(net, xc, yc))
            if bus_net is not None:
                # above the drain strips' Metal1 (PCell strip and landing pad) by M1.b
                b0 = T.snap(dtop + T.M1_S)
                b1 = b0 + T.M1_W
                ss = [m for n, m in zip(self.strips, g["m1"]) if n == bus_net]
                lo_y = self.ah - b0 if "bot" in bus_sides else 0.0
                hi_y = b0 if "top" in bus_sides else self.ah
                if "top" in bus_sides:
                    add(T.METAL1, ss[0].left, b0, ss[-1].right, b1)
                if "bot" in bus_sides:
                    add(T.METAL1, ss[0].left, self.ah - b1, ss[-1].right, self.ah - b0)
                for m in ss:
                    add(T.METAL1, m.left, lo_y, m.right, hi_y)
                if bus_k is None:
                    k = len(ss) - 2 if len(ss) > 2 else len(ss) - 1
                    m = ss[k] if bus_term == "bot" else ss[len(ss) - 1 - k]
                else:
                    m = ss[bus_k]
                cx = (m.left + m.right) / 2
                yc = T.snap((self.ah - (b0 + b1) / 2) if bus_term == "bot" else (b0 + b1) / 2)
                add(T.METAL1, cx - PAD / 2, yc - PAD / 2, cx + PAD / 2, yc + PAD / 2)
                add(T.VIA1, cx - 0.095, yc - 0.095, cx + 0.095, yc + 0.095)
                terms.append(Term(bus_net, cx, yc))
            for net, s in zip(self.strips, g["m1"]):
                cx = (s.left + s.right) / 2
                if net == bus_net:
                    continue
                if net == supply:
                    drops.append((s.left, s.right, T.snap(self.ah / 2), -1))
                    if self.drop2:
                        drops.append((s.left, s.right, T.snap(self.ah / 2), 1))
                    continue
                yc = T.snap(self.ah / 2)
                if self.ah >= 0.45:
                    add(T.METAL1, cx - 0.105, yc - 0.225, cx + 0.105, yc + 0.225)
                else:
                    add(T.METAL1, cx - PAD / 2, yc - PAD / 2, cx + PAD / 2, yc + PAD / 2)
                add(T.VIA1, cx - 0.095, yc - 0.095, cx + 0.095, yc + 0.095)
                terms.append(Term(net, cx, yc))
        for i in g["bare"]:
            shapes += self._strip_contacts(g["m1"][i])
        if self.rot:      # 180 degrees about the Activ centre (the kit PCell is point symmetric)
            aw, ah = self.aw, self.ah
            shapes = [(ld, db.DBox(aw - b.right, ah - b.top, aw - b.left, ah - b.bottom)) for ld, b in shapes]
            terms = [Term(t.net, round(aw - t.x, 4), round(ah - t.y, 4)) for t in terms]
            drops = [(aw - x1, aw - x0, ah - y, -d) for x0, x1, y, d in drops]
        self.shapes, self.terms, self.drops = shapes, terms, drops
        # per-layer extents (the PCell's own shapes included)
        polys = [p for p in g["poly"]] + [b for ld, b in shapes if ld == T.GATPOLY]
        m1 = [m for m in g["m1"]] + [b for ld, b in shapes if ld == T.METAL1]
        self.ext = {"activ": db.DBox(0, 0, self.aw, self.ah), "poly": _bb(polys), "m1": _bb(m1),
                    "gate": db.DBox(g["poly"][0].left, 0, g["poly"][-1].right, self.ah)}
        return self

    def _strip_contacts(self, m: db.DBox) -> list:
        """Contacts for a source/drain strip the PCell left without any: the kit's nmos/pmos
        PCell draws none at widths between 0.15 and 0.3 um that are an odd multiple of 5 nm
        (0.225 um: both terminals open, which DRC does not see and LVS does).  They go where the
        PCell puts its own at the neighbouring widths: a column on the strip, Cnt.c inside the
        Activ, with Metal1 end caps of 0.05 um (M1.c1)."""
        n = max(1, int((self.ah - 2 * T.CNT_ACT_ENC - T.CNT) / (T.CNT + T.CNT_SPACE) + 1e-6) + 1)
        span = n * T.CNT + (n - 1) * T.CNT_SPACE
        y0 = T.snap((self.ah - span) / 2)
        out = [(T.CONT, db.DBox(m.left, y0 + j * (T.CNT + T.CNT_SPACE), m.right,
                                y0 + j * (T.CNT + T.CNT_SPACE) + T.CNT)) for j in range(n)]
        out.append((T.METAL1, db.DBox(m.left, y0 - T.M1_CNT_ENDCAP, m.right, y0 + span + T.M1_CNT_ENDCAP)))
        return out

    def _landing(self, i: int) -> db.DBox:
        """The Metal1 under the Via1 landing of strip i (a strip that is neither supply nor bus)."""
        m = self.geo["m1"][i]
        cx, yc = (m.left + m.right) / 2, T.snap(self.ah / 2)
        hw, hh = (0.105, 0.225) if self.ah >= 0.45 else (PAD / 2, PAD / 2)
        return db.DBox(cx - hw, yc - hh, cx + hw, yc + hh)

    def _clear_landing(self, xc: float, yc: float, bus_net) -> float:
        """A gate contact beside the Activ moved outwards, if need be, so that its Metal1 pad
        keeps M1.b (0.18, measured corner to corner) from the landing pad of the strip next to
        it: at 0.15 um the poly ends low enough that the corners of the two pads come within
        0.17 um at the usual 0.30 um offset."""
        if 0 <= xc <= self.aw:
            return xc
        i = 0 if xc < 0 else len(self.strips) - 1
        if self.strips[i] in (self.supply, bus_net):
            return xc
        lb = self._landing(i)
        dy = max(0.0, yc - PAD / 2 - lb.top, lb.bottom - (yc + PAD / 2))
        if dy >= T.M1_S:
            return xc
        dx = T.snap_up((T.M1_S ** 2 - dy ** 2) ** 0.5 + 0.001)
        if xc < 0:
            return min(xc, T.snap_down(lb.left - dx - PAD / 2))
        return max(xc, T.snap_up(lb.right + dx + PAD / 2))

    def need(self) -> db.DBox:
        """Box the inner edge of the tap ring must stay outside of (local frame)."""
        e = self.ext
        act, gate = e["activ"], e["gate"]
        boxes = [act.enlarged(T.PSD_ACT_ENC + T.PSD_PTAP_ENC, T.PSD_ACT_ENC + T.PSD_PTAP_ENC),
                 gate.enlarged(T.PSD_GATE + T.PSD_PTAP_ENC, T.PSD_GATE + T.PSD_PTAP_ENC),
                 e["poly"].enlarged(T.GAT_ACT, T.GAT_ACT), e["m1"].enlarged(T.M1_S, T.M1_S)]
        return _bb(boxes)

    def psd(self) -> db.DBox:
        """pSD a PMOS unit needs (P+ Activ enclosure and gate enclosure)."""
        e = self.ext
        return _bb([e["activ"].enlarged(T.PSD_ACT_ENC, T.PSD_ACT_ENC), e["gate"].enlarged(T.PSD_GATE, T.PSD_GATE)])

    def draw(self, cv: Canvas, ring_y0: float, ring_y1: float):
        """Draw in the canvas (unit frame); ring_y0 / ring_y1: y of the tap ring's inner bottom /
        top edge."""
        if self.rot:
            cv.inst(self.cell.cell_index(), self.aw, self.ah, rot=True)
        else:
            cv.inst(self.cell.cell_index(), 0, 0)
        for ld, b in self.shapes:
            cv.box(ld, b.left, b.bottom, b.right, b.top)
        for x0, x1, y, d in self.drops:
            if d < 0:
                cv.box(T.METAL1, x0, ring_y0 - T.TAP_W / 2, x1, y)
            else:
                cv.box(T.METAL1, x0, y, x1, ring_y1 + T.TAP_W / 2)


def min_offset(a: Unit, b: Unit) -> float:
    """Smallest x offset of unit b's origin from unit a's origin so that b sits right of a."""
    ea, eb = a.ext, b.ext
    d = max(ea["activ"].right + T.ACT_SPACE - eb["activ"].left,
            ea["poly"].right + T.GAT_SPACE - eb["poly"].left,
            ea["m1"].right + T.M1_S - eb["m1"].left)
    for ta in a.terms:
        for tb in b.terms:
            d = max(d, ta.x + T.M2_PITCH - tb.x)
    return T.snap_up(d)


def single(dev, finger_w: float | None = None, double: bool = False, rot: bool = False,
           drop2: bool = False, mirror: bool = False) -> Unit:
    """A whole netlist device as one unit: strips S,D,S,D..., gate on the top bar (contact
    left); double: also on the bottom bar (contact right), so that the unit is point symmetric;
    mirror: the strips right to left and the top contact right of the Activ (the mirror image:
    for one finger, the source strip next to the contact, as on the left)."""
    nf = dev.ng if finger_w is None else max(1, round(dev.w_um / finger_w))
    strips = [dev.s if i % 2 == 0 else dev.d for i in range(nf + 1)]
    u = Unit(dev.model, dev.w_um, dev.l_um, strips[::-1] if mirror else strips, [dev.g] * nf, dev.g,
             dev.g if double else None, dev.name, (dev.name,), dev.path, rot=rot, drop2=drop2)
    if mirror:
        u.pad_x = {"top": "end"}
    return u


def shared_source(a, b, double: bool = False, drop2: bool = False) -> Unit:
    """Two one-finger devices with the same source and gate as one two-finger unit D_a S D_b
    (double: gate bars top and bottom, point symmetric)."""
    if a.s != b.s or a.g != b.g or a.w_um != b.w_um or a.l_um != b.l_um or a.ng != 1 or b.ng != 1:
        raise ValueError(f"{a.name}/{b.name}: no shared source and gate")
    return Unit(a.model, 2 * a.w_um, a.l_um, [a.d, a.s, b.d], [a.g, a.g], a.g, a.g if double else None,
                f"{a.name}/{b.name}", (a.name, b.name), a.path, drop2=drop2)


def drain_order(n: int, flip: bool = False) -> str:
    """Order of the n drain strips of a pair ('A'/'B', n/2 each), mirror-swap symmetric
    (reversed = A and B exchanged), so that the pair is point symmetric and each drain net gets
    the same strips: 'ABBABAAB' (ABBA then BAAB, also common centroid) for multiples of 8,
    else alternating 'ABAB..'; flip exchanges A and B (used in every other tail path)."""
    if n % 2:
        raise ValueError("a pair needs an even number of drain strips")
    if n % 8 == 0:
        s = "ABBABAAB" * (n // 8)
    else:
        s = "AB" * (n // 2)
    return s.translate(str.maketrans("AB", "BA")) if flip else s


def abba(a, b, flip: bool = False, drop2: bool = False, src_bus: str | None = None,
         gate_mid: bool = False) -> Unit:
    """Interdigitated pair sharing the source: strips S D S D ... S (a source strip at each
    end), the drains in drain_order (each drain net gets ng/2 strips and the unit is point
    symmetric with A and B exchanged).  A (device a) gates on the bottom bar (contact right),
    B on the top bar (contact left)."""
    if a.ng != b.ng or a.ng % 2 or a.s != b.s or abs(a.w_um - b.w_um) > 1e-9 or a.l_um != b.l_um:
        raise ValueError(f"{a.name}/{b.name}: not a matched pair with shared source and even fingers")
    order = drain_order(a.ng, flip)
    strips = [a.s]
    for c in order:
        strips += [a.d if c == "A" else b.d, a.s]
    fingers = []
    for j in range(2 * a.ng):
        dstrip = strips[j + 1] if j % 2 == 0 else strips[j]
        fingers.append(a.g if dstrip == a.d else b.g)
    return Unit(a.model, 2 * a.w_um, a.l_um, strips, fingers, b.g, a.g, f"{a.name}/{b.name}",
                (a.name, b.name), a.path, drop2=drop2, src_bus=src_bus, gate_mid=gate_mid)


def latch_half(m6, m8, rot: bool = False) -> Unit:
    """One side of the latch PMOS stack as one PCell: the input device (source on the supply,
    drain X) and the cross-coupled device (source X, drain OUT) share the X diffusion, so the
    internal node X needs no routing: strips X V X V ... X (O X)..., X strips joined by a Metal1
    bus above the Activ (one terminal on it), the input gate on the bottom bar (contact over the
    middle X strip), the cross-coupled gate on the top bar (contact right of the Activ)."""
    if m6.d != m8.s or m6.ng % 2 or m6.l_um != m8.l_um \
            or abs(m6.w_um / m6.ng - m8.w_um / m8.ng) > 1e-9:
        raise ValueError(f"{m6.name}/{m8.name}: not a stack with a shared node and one finger width")
    x, v, o = m6.d, m6.s, m8.d
    strips = [x]
    for _ in range(m6.ng // 2):
        strips += [v, x]
    for _ in range(m8.ng // 2):
        strips += [o, x]
    if m8.ng % 2:            # an odd cross-coupled device ends on its drain
        strips += [o]
    fingers = [m6.g] * m6.ng + [m8.g] * m8.ng
    fw = m6.w_um / m6.ng
    nx = strips.count(x)
    return Unit(m6.model, round(fw * (m6.ng + m8.ng), 4), m6.l_um, strips, fingers, m8.g, m6.g,
                f"{m6.name}/{m8.name}", (m6.name, m8.name), None, rot=rot,
                bus_net=x, bus_sides=("top",), bus_term="top", bus_k=nx - 2, pad_x={"top": "end"},
                pad_strip={"bot": m6.ng // 2 + (m6.ng // 2) % 2})     # over an X strip (even index)


def dummy(model: str, w: float, l: float, supply: str, rot: bool = False, drop2: bool = False) -> Unit:
    return Unit(model, w, l, [supply, supply], [supply], None, supply, "dummy", (), None, rot=rot, drop2=drop2)
