"""Our own router for a point-symmetric block: Metal2 columns, Metal3 trunks, Metal4 ties, every
shape drawn together with its image.

The block is point symmetric about its centre O = (c, Y): the rotation by 180 degrees,
R(x, y) = (2c - x, 2Y - y), maps the layout onto itself with the two sides of every differential
pair exchanged (INP/INN, DIM/DIP, XP/XM, OUTP/OUTM) and the tail paths permuted (VS<k>, VT<k>).
The placer builds the lower half and the centre row and draws the upper half as the image, so
every terminal has its image terminal on the image net.  The router keeps that symmetry by
construction: whenever it commits a shape on net N it also commits R(shape) on img(N), and it
checks both against what is drawn.  The extracted capacitances of the two sides of a pair are
then equal up to the extractor's arithmetic, whatever the wiring looks like.

Terminals are Via1 landings (net, x, y) drawn by the device units.  The terminals of one net in
one cell (a cluster) get one horizontal Metal3 trunk and a vertical Metal2 column from each
terminal; the trunks of a net are joined by vertical Metal4 ties (a minimum spanning tree); a net
with a pin has a trunk reaching the block's left edge (its image reaches the right edge).  A tap
ring is reached through a Via1 on its Metal1 and a short trunk.  Every shape is checked against
what is drawn (Mn width 0.20, space 0.21; same-net shapes continue each other or keep the space;
Via2/Via3 0.19 with 0.05 end caps; segments of at least 0.76 um for the Mn area rule).

Cost: each choice minimises an estimate of the capacitance it adds (Magic's sidewall model),
weighted by what a femtofarad between the two nets costs in energy (measured, see WEIGHTS).
Order: the clusters with most terminals first; a cluster that finds no free track is moved to the
front and everything is routed again (deterministic, so the output is reproducible).  Then a
rip-up-and-reroute pass takes each net out in turn and routes it again with all the others in
place, keeping the change only if the estimated cost falls (Router.improve).
"""
from __future__ import annotations

import copy
import time
from collections import defaultdict
from dataclasses import dataclass, field

from . import tech as T

HALF = 0.145           # via half size 0.095 + end cap 0.05
MINLEN = 0.76          # Mn area 0.144 / width 0.20 = 0.72, rounded up
HW = 0.10              # half width of a Metal2..4 wire
PITCH = T.M2_PITCH     # 0.41
SPACE = T.M2_S         # 0.21
STEP = 0.205           # trunk levels: half the pitch
BIN = 1.0
EPS = 1e-6
# capacitance model (fF, um), fitted to Magic with the kit's extraction rules
K_SIDE = {"m2": 0.041, "m3": 0.0377, "m4": 0.0495}   # sidewall: k * overlap / (gap - 0.04)
C_SELF = {"m2": 0.075, "m3": 0.066, "m4": 0.061}     # an isolated 0.2 um wire, per um
REACH = 2.5            # coupling counted up to this gap
TIE_REACH = 3.0        # a trunk may grow this far to meet a tie
IMPROVE = 2            # rip-up-and-reroute passes after the greedy routing (Router.improve)

# Energy weights: what a femtofarad between two nets costs, measured on an extracted two-path
# layout of the drain-gated circuit (energy bench, ff/1.32 V/125 C, 1 mV; 1 fF added to both sides
# of every pair alike so that the trip point does not move), in units of VDD^2 x 1 fF.  Classes:
# q nets held by a source (supplies, inputs), clk the clock pin, d the preamplifier drains, x the
# latch nodes, out the outputs, s the pair's common sources VS<k>, t the tail nodes VT<k>.  The
# clock source charges CLK: its couplings to q and to itself cost the supply nothing (0.3 and 0.05
# keep the clock source's load, reported beside the graded energy, in view).  Couplings between
# nets that swing against each other cost most: a drain against an output or a latch node
# 2.3-2.4, against the tail node 1.1 (the tail rises while the drains fall), a drain to ground
# 0.8, the tail node to ground almost nothing (its capacitor dwarfs 1 fF).
CLASS = {"VDD": "q", "VSS": "q", "INP": "q", "INN": "q", "CLK": "clk",
         "OUTP": "out", "OUTM": "out", "XP": "x", "XM": "x", "DIP": "d", "DIM": "d"}
WEIGHTS = {("q", "q"): 0.05, ("clk", "q"): 0.3, ("clk", "clk"): 0.05,
           ("out", "q"): 0.9, ("clk", "out"): 1.32, ("out", "out"): 2.28, ("out", "x"): 0.61,
           ("d", "out"): 2.35, ("out", "t"): 0.79, ("out", "s"): 1.6,
           ("q", "x"): 0.6, ("clk", "x"): 1.24, ("x", "x"): 0.01, ("d", "x"): 2.34, ("t", "x"): 0.42,
           ("s", "x"): 1.53,
           ("d", "q"): 0.81, ("clk", "d"): 1.51, ("d", "d"): 0.15, ("d", "t"): 1.07, ("d", "s"): 0.04,
           ("q", "t"): 0.02, ("clk", "t"): 0.0, ("t", "t"): 0.0,
           ("q", "s"): 0.27, ("clk", "s"): 1.15, ("s", "t"): 0.42, ("s", "s"): 0.0}


def _cls(n):
    return CLASS.get(n, "s" if n.startswith("VS") else "t")          # VS<k>, VT<k>


def weight(a, b):
    ca, cb = _cls(a), _cls(b)
    return WEIGHTS.get((ca, cb), WEIGHTS.get((cb, ca), 1.0))


class RouteError(RuntimeError):
    def __init__(self, msg, key=None):
        super().__init__(msg)
        self.key = key


@dataclass
class RTerm:
    net: str
    x: float
    y: float
    tag: str               # cell (cluster key)


@dataclass
class Trunk:
    net: str
    y: float
    lo: float
    hi: float
    tag: str = ""
    terms: list = field(default_factory=list)
    pin: bool = False
    sid: int = -1
    mate: object = None    # the image trunk (None: the trunk is its own image)

    @property
    def track(self):
        return round(self.y, 3)


def _r(x):
    return round(x, 4)


def _seg(y_a, y_b):
    y0, y1 = min(y_a, y_b) - HALF, max(y_a, y_b) + HALF
    if y1 - y0 < MINLEN:
        c = T.snap((y0 + y1) / 2)
        y0, y1 = c - MINLEN / 2, c + MINLEN / 2
    return T.snap(y0), T.snap(y1)


def _iv(lo, hi):
    if hi - lo < MINLEN:
        c = T.snap((lo + hi) / 2)
        lo, hi = c - MINLEN / 2, c + MINLEN / 2
    return T.snap(lo), T.snap(hi)


def _rect(layer, x_or_y, a, b):
    """Wire rectangle: vertical layers at x from y=a to b, Metal3 at y from x=a to b."""
    if layer == "m3":
        return (_r(a), _r(x_or_y - HW), _r(b), _r(x_or_y + HW))
    return (_r(x_or_y - HW), _r(a), _r(x_or_y + HW), _r(b))


class Layer:
    """Shapes of one routing layer (rectangles x0, y0, x1, y1 with a net), binned."""

    def __init__(self, name):
        self.name = name
        self.vert = name != "m3"
        self.bins = defaultdict(set)
        self.items = {}
        self.next = 0

    def _keys(self, r, grow):
        for i in range(int((r[0] - grow) // BIN), int((r[2] + grow) // BIN) + 1):
            for j in range(int((r[1] - grow) // BIN), int((r[3] + grow) // BIN) + 1):
                yield (i, j)

    def add(self, r, net):
        sid = self.next
        self.next += 1
        self.items[sid] = (r, net)
        for k in self._keys(r, 0):
            self.bins[k].add(sid)
        return sid

    def remove(self, sid):
        r, _ = self.items.pop(sid)
        for k in self._keys(r, 0):
            self.bins[k].discard(sid)

    def near(self, r, grow):
        seen = set()
        for k in self._keys(r, grow):
            for sid in self.bins.get(k, ()):
                if sid not in seen:
                    seen.add(sid)
                    yield sid, self.items[sid]

    def free(self, r, net, ignore=()):
        for sid, (s, m) in self.near(r, SPACE):
            if sid in ignore:
                continue
            if not _compatible(self.vert, r, net, s, m):
                return False
        return True

    def coupling(self, r, net, ignore=()):
        """net -> estimated sidewall coupling (fF) of r to the shapes of other nets."""
        out = defaultdict(float)
        k = K_SIDE[self.name]
        for sid, (s, m) in self.near(r, REACH):
            if m == net or sid in ignore:
                continue
            if self.vert:
                ov = min(r[3], s[3]) - max(r[1], s[1])
                gap = max(s[0] - r[2], r[0] - s[2])
            else:
                ov = min(r[2], s[2]) - max(r[0], s[0])
                gap = max(s[1] - r[3], r[1] - s[3])
            if ov <= 0 or gap <= 0.1 or gap > REACH:
                continue
            out[m] += k * ov / (gap - 0.04)
        return out


def _compatible(vert, r, net, s, m):
    """Two wires of one layer may coexist: apart by the space, or one net continuing along the
    wire's own direction (same width, touching or overlapping)."""
    gx = max(0.0, s[0] - r[2], r[0] - s[2])
    gy = max(0.0, s[1] - r[3], r[1] - s[3])
    if gx >= SPACE - EPS or gy >= SPACE - EPS:
        return True
    if m != net:
        return False
    if vert:
        return abs(s[0] - r[0]) < EPS and abs(s[2] - r[2]) < EPS and gy < EPS
    return abs(s[1] - r[1]) < EPS and abs(s[3] - r[3]) < EPS and gx < EPS


class Router:
    def __init__(self, bounds, centre, img: dict, cells: dict):
        """bounds (x_left, x_right, y_bot, y_top), symmetric about centre (c, Y); img: net ->
        image net; cells: tag -> (DBox inner frame, image tag)."""
        self.x_left, self.x_right, self.y_bot, self.y_top = bounds
        self.c, self.Y = centre
        self.img = img
        self.cells = cells
        self.L = {n: Layer(n) for n in ("m2", "m3", "m4")}
        self.trunks, self.cols, self.ties = [], [], []
        self.via2, self.via3 = set(), set()
        self.access = []
        self.comps = defaultdict(list)
        self.seconds = 0.0
        self.attempts = 1

    # ------------------------------------------------------------------ symmetry
    def inet(self, n):
        return self.img.get(n, n)

    def ipt(self, x, y):
        return _r(2 * self.c - x), _r(2 * self.Y - y)

    def irect(self, r):
        return (_r(2 * self.c - r[2]), _r(2 * self.Y - r[3]), _r(2 * self.c - r[0]), _r(2 * self.Y - r[1]))

    def free(self, layer, r, net, ignore=()):
        """r on net and its image on img(net) are both free (and do not clash with each other)."""
        if layer == "m3" and (r[0] < self.x_left - EPS or r[2] > self.x_right + EPS):
            return False
        if layer != "m3" and (r[1] < self.y_bot - 0.5 or r[3] > self.y_top + 0.5):
            return False
        if not self.L[layer].free(r, net, ignore):
            return False
        ri, ni = self.irect(r), self.inet(net)
        if ri == r and ni == net:
            return True
        if not self.L[layer].free(ri, ni, ignore):
            return False
        return _compatible(layer != "m3", r, net, ri, ni)

    def cost(self, layer, r, net, ignore=()):
        """Estimated capacitance (fF) a new shape adds, weighted by its energy cost."""
        length = (r[2] - r[0]) if layer == "m3" else (r[3] - r[1])
        cp = self.L[layer].coupling(r, net, ignore)
        return C_SELF[layer] * length * weight(net, "VSS") + sum(v * weight(net, m) for m, v in cp.items())

    def _add(self, layer, r, net):
        sid = self.L[layer].add(r, net)
        ri, ni = self.irect(r), self.inet(net)
        if ri != r or ni != net:
            self.L[layer].add(ri, ni)
        return sid

    def add_trunk(self, net, y, lo, hi, tag, terms=()):
        tr = Trunk(net, _r(y), _r(lo), _r(hi), tag, list(terms))
        tr.sid = self.L["m3"].add(_rect("m3", tr.y, tr.lo, tr.hi), net)
        self.trunks.append(tr)
        self.comps[net].append(tr)
        yi = _r(2 * self.Y - tr.y)
        li, hi_ = _r(2 * self.c - tr.hi), _r(2 * self.c - tr.lo)
        ni = self.inet(net)
        if ni == net and abs(yi - tr.y) < EPS and abs(li - tr.lo) < EPS and abs(hi_ - tr.hi) < EPS:
            return tr
        ti = Trunk(ni, yi, li, hi_, self.cells[tag][1] if tag in self.cells else tag,
                   [RTerm(self.inet(t.net), *self.ipt(t.x, t.y), t.tag) for t in terms])
        ti.sid = self.L["m3"].add(_rect("m3", ti.y, ti.lo, ti.hi), ni)
        tr.mate, ti.mate = ti, tr
        self.trunks.append(ti)
        self.comps[ni].append(ti)
        return tr

    def set_iv(self, tr, lo, hi):
        self.L["m3"].remove(tr.sid)
        tr.lo, tr.hi = _r(lo), _r(hi)
        tr.sid = self.L["m3"].add(_rect("m3", tr.y, tr.lo, tr.hi), tr.net)
        m = tr.mate
        if m is not None:
            self.L["m3"].remove(m.sid)
            m.lo, m.hi = _r(2 * self.c - tr.hi), _r(2 * self.c - tr.lo)
            m.sid = self.L["m3"].add(_rect("m3", m.y, m.lo, m.hi), m.net)

    def ignore(self, *trunks):
        out = set()
        for t in trunks:
            out.add(t.sid)
            if t.mate is not None:
                out.add(t.mate.sid)
        return out

    def add_col(self, net, x, y0, y1, ytrunk):
        self._add("m2", _rect("m2", x, y0, y1), net)
        self.cols.append((net, _r(x), y0, y1))
        self.via2.add((net, _r(x), _r(ytrunk)))
        xi, yi = self.ipt(x, ytrunk)
        ni = self.inet(net)
        if (ni, xi, yi) != (net, _r(x), _r(ytrunk)):
            self.cols.append((ni, xi, _r(2 * self.Y - y1), _r(2 * self.Y - y0)))
            self.via2.add((ni, xi, yi))

    def add_tie(self, net, x, ya, yb):
        y0, y1 = _seg(ya, yb)
        self._add("m4", _rect("m4", x, y0, y1), net)
        ni = self.inet(net)
        xi = _r(2 * self.c - x)
        self.ties.append((net, _r(x), y0, y1))
        self.via3.add((net, _r(x), _r(ya)))
        self.via3.add((net, _r(x), _r(yb)))
        if ni != net or abs(xi - x) > EPS or abs((y0 + y1) - 2 * self.Y) > EPS:
            self.ties.append((ni, xi, _r(2 * self.Y - y1), _r(2 * self.Y - y0)))
            self.via3.add((ni, xi, _r(2 * self.Y - ya)))
            self.via3.add((ni, xi, _r(2 * self.Y - yb)))

    def reserve_landings(self, terms):
        """Every Via1 landing needs its Metal2 (the terms list holds both halves already)."""
        for t in terms:
            self.L["m2"].add(_rect("m2", t.x, t.y - HALF, t.y + HALF), t.net)

    # ------------------------------------------------------------------ clusters
    def _cluster(self, net, terms, y):
        """Shapes (layer, rect) of a trunk at y over the terminals, with their columns."""
        xs = [t.x for t in terms]
        a, b = _iv(min(xs) - HALF, max(xs) + HALF)
        shapes = [("m3", _rect("m3", y, a, b))]
        for t in terms:
            y0, y1 = _seg(t.y, y)
            shapes.append(("m2", _rect("m2", t.x, y0, y1)))
        return shapes, (a, b)

    def _shapes_ok(self, net, shapes):
        for layer, r in shapes:
            if not self.free(layer, r, net):
                return False
        for i, (la, ra) in enumerate(shapes):        # a cluster's own shapes and their images
            for lb, rb in shapes[i + 1:]:
                if la == lb and not _compatible(la != "m3", ra, net, rb, net):
                    return False
                if la == lb and not _compatible(la != "m3", ra, net, self.irect(rb), self.inet(net)):
                    return False
        return True

    def _shapes_cost(self, net, shapes):
        return sum(self.cost(layer, r, net) for layer, r in shapes)

    def _levels(self, tag):
        """Trunk positions over a cell: on the half-pitch grid about the cell's centre line, from
        the ring wall below to the ring wall above."""
        box = self.cells[tag][0]
        yc = T.snap((box.bottom + box.top) / 2)
        lo, hi = box.bottom - T.TAP_W + HW, box.top + T.TAP_W - HW
        out = [yc]
        k = 1
        while yc - k * STEP >= lo - EPS or yc + k * STEP <= hi + EPS:
            for y in (yc - k * STEP, yc + k * STEP):
                if lo - EPS <= y <= hi + EPS:
                    out.append(_r(y))
            k += 1
        return out

    def route_cluster(self, net, terms, tag):
        """One trunk for the terminals of a net in a cell, on the cheapest free level.  A cluster
        that is its own image (a net that is its own image, in the centre cell) gets its trunk on
        the centre line with an extent symmetric about c, or, if that is taken, its canonical
        half of the terminals on a trunk above (the image trunk below takes the other half)."""
        self_img = self.cells[tag][1] == tag and self.inet(net) == net
        cands = []
        if self_img:
            xs = [t.x for t in terms]
            h = max(T.snap_up(max(max(xs) - self.c, self.c - min(xs)) + HALF), MINLEN / 2)
            lo, hi = _r(self.c - h), _r(self.c + h)
            shapes = [("m3", _rect("m3", self.Y, lo, hi))]
            for t in terms:
                shapes.append(("m2", _rect("m2", t.x, *_seg(t.y, self.Y))))
            if self._shapes_ok(net, shapes):
                cands.append((self._shapes_cost(net, shapes), self.Y, (lo, hi), terms))
            half = [t for t in terms if t.y > self.Y + EPS or (abs(t.y - self.Y) <= EPS and t.x > self.c)]
            groups = [(y, half) for y in self._levels(tag) if y > self.Y + PITCH / 2 - EPS]
        else:
            groups = [(y, terms) for y in self._levels(tag)]
        for y, ts in groups:
            if not ts:
                continue
            shapes, span = self._cluster(net, ts, y)
            if self._shapes_ok(net, shapes):
                # a split cluster draws twice what is costed here (its image too)
                cands.append(((2.0 if self_img else 1.0) * self._shapes_cost(net, shapes), y, span, ts))
        if not cands:
            raise RouteError(f"net {net}: no free trunk level in {tag}", (net, tag))
        cands.sort(key=lambda c: (round(c[0], 6), abs(c[1] - self.Y), c[1]))
        _, y, span, ts = cands[0]
        tr = self.add_trunk(net, y, span[0], span[1], tag, ts)
        for t in ts:
            y0, y1 = _seg(t.y, y)
            self.add_col(net, t.x, y0, y1, y)
        return tr

    def route_access(self, net, points, tag):
        """A tap ring: a Via1 on its Metal1 at one of the points and a short trunk near it."""
        best = None
        for x, y in points:
            land = _rect("m2", x, y - HALF, y + HALF)
            if not self.free("m2", land, net):
                continue
            t = RTerm(net, x, y, tag)
            for dy in (0.0, STEP, -STEP, 2 * STEP, -2 * STEP, 3 * STEP, -3 * STEP):
                yt = T.snap(y + dy)
                shapes, span = self._cluster(net, [t], yt)
                if self._shapes_ok(net, shapes + [("m2", land)]):
                    c = self._shapes_cost(net, shapes) + 0.02 * abs(x - self.c)
                    if best is None or c < best[0] - 1e-9:
                        best = (c, t, yt, span)
        if best is None:
            raise RouteError(f"net {net}: no free access point on the ring {tag}", (net, tag))
        _, t, yt, span = best
        self._add("m2", _rect("m2", t.x, t.y - HALF, t.y + HALF), net)
        self.access.append(t)
        xi, yi = self.ipt(t.x, t.y)
        if (xi, yi) != (_r(t.x), _r(t.y)):
            self.access.append(RTerm(self.inet(net), xi, yi, tag))
        tr = self.add_trunk(net, yt, span[0], span[1], tag, [t])
        y0, y1 = _seg(t.y, yt)
        self.add_col(net, t.x, y0, y1, yt)
        return tr

    # ------------------------------------------------------------------ connecting trunks
    def _grow(self, t, lo, hi):
        """The trunk's extent grown to [lo, hi]; a trunk that is its own image grows alike on
        both sides of the axis (the image of a tie at x lands on it at 2c - x)."""
        lo, hi = min(t.lo, lo), max(t.hi, hi)
        if t.mate is None and self.inet(t.net) == t.net:
            lo, hi = min(lo, _r(2 * self.c - hi)), max(hi, _r(2 * self.c - lo))
        return _iv(lo, hi)

    def _ext_ok(self, t, lo, hi):
        if (lo, hi) == (t.lo, t.hi):
            return True
        return self.free("m3", _rect("m3", t.y, lo, hi), t.net, self.ignore(t))

    def _ext_cost(self, t, lo, hi):
        c = 0.0
        ig = self.ignore(t)
        if lo < t.lo - EPS:
            c += self.cost("m3", _rect("m3", t.y, lo, t.lo), t.net, ig)
        if hi > t.hi + EPS:
            c += self.cost("m3", _rect("m3", t.y, t.hi, hi), t.net, ig)
        return c

    def tie(self, a: Trunk, b: Trunk, commit=True, reach=TIE_REACH):
        """Join two trunks of one net by a straight Metal4 tie (the trunks grown along y to
        meet it) or, on one y, by growing one trunk into the other.  Returns the cost or None."""
        net = a.net
        if abs(a.y - b.y) < EPS:
            if b is a.mate:         # on the centre line: the two halves grow into one
                lo, hi = min(a.lo, b.lo), max(a.hi, b.hi)
                r = _rect("m3", a.y, lo, hi)
                if not self.free("m3", r, net, self.ignore(a, b)):
                    return None
                c = self.cost("m3", r, net, self.ignore(a, b))
                if commit:
                    self.set_iv(a, lo, hi)
                return c
            lo, hi = min(a.lo, b.lo), max(a.hi, b.hi)
            if max(a.lo, b.lo) - min(a.hi, b.hi) > reach:
                return None
            r = _rect("m3", a.y, lo, hi)
            if self.free("m3", r, net, self.ignore(a, b)):
                c = self.cost("m3", r, net, self.ignore(a, b)) - self.cost("m3", _rect("m3", a.y, a.lo, a.hi), net,
                                                                        self.ignore(a, b))
                if commit:
                    self.set_iv(a, lo, hi)
                    self.set_iv(b, lo, hi)
                return c
            return None
        if abs(a.y - b.y) < PITCH - EPS:
            return None
        best = None
        lo, hi = min(a.lo, b.lo) - reach, max(a.hi, b.hi) + reach
        x = T.snap(max(self.x_left + HALF, lo))
        mates = b is a.mate
        while x <= min(self.x_right - HALF, hi) + EPS:
            na = self._grow(a, T.snap(x - HALF), T.snap(x + HALF))
            if mates:       # a tie between a trunk and its image: its image tie lands at 2c - x
                xi = _r(2 * self.c - x)
                na = self._grow(Trunk(a.net, a.y, *na), T.snap(xi - HALF), T.snap(xi + HALF))
                nb = (_r(2 * self.c - na[1]), _r(2 * self.c - na[0]))
            else:
                nb = self._grow(b, T.snap(x - HALF), T.snap(x + HALF))
            if na[0] >= self.x_left - EPS and nb[0] >= self.x_left - EPS and na[1] <= self.x_right + EPS \
                    and nb[1] <= self.x_right + EPS and self._ext_ok(a, *na) and self._ext_ok(b, *nb):
                r = _rect("m4", x, *_seg(a.y, b.y))
                if self.free("m4", r, net) and self._via3_ok(net, x, a.y) and self._via3_ok(net, x, b.y):
                    c = self.cost("m4", r, net) + self._ext_cost(a, *na) + self._ext_cost(b, *nb)
                    if best is None or c < best[0] - 1e-9:
                        best = (c, x, na, nb)
            x = T.snap(x + 0.05)
        if best is None:
            return None
        c, x, na, nb = best
        if commit:
            self.set_iv(a, *na)
            if not mates:
                self.set_iv(b, *nb)
            self.add_tie(net, x, a.y, b.y)
        return c

    def dogleg(self, a: Trunk, b: Trunk):
        """Join two trunks through a new Metal3 trunk at a free y: a tie from a down or up to it,
        the trunk along it, a tie from it to b (every shape with its image)."""
        net = a.net
        if b is a.mate:
            return False

        def xs(t):
            out, x = [], T.snap(t.lo + HALF)
            while x <= t.hi - HALF + EPS:
                out.append(x)
                x = T.snap(x + PITCH)
            return out or [T.snap((t.lo + t.hi) / 2)]
        ylo = min(a.y, b.y) - 6.0
        yhi = max(a.y, b.y) + 6.0
        ys = []
        y = T.snap(max(self.y_bot + HW, ylo))
        while y <= min(self.y_top - HW, yhi) + EPS:
            if abs(y - a.y) >= PITCH - EPS and abs(y - b.y) >= PITCH - EPS:
                ys.append(y)
            y = T.snap(y + STEP)
        best = None
        for ym in ys:
            for xa in xs(a):
                for xb in xs(b):
                    lo, hi = _iv(min(xa, xb) - HALF, max(xa, xb) + HALF)
                    rm = _rect("m3", ym, lo, hi)
                    ta, tb = _rect("m4", xa, *_seg(a.y, ym)), _rect("m4", xb, *_seg(ym, b.y))
                    if abs(xa - xb) < PITCH - EPS and abs(xa - xb) > EPS:
                        continue
                    if not (self.free("m3", rm, net) and self.free("m4", ta, net) and self.free("m4", tb, net)):
                        continue
                    if not _compatible(True, ta, net, tb, net) and abs(xa - xb) > EPS:
                        continue
                    if not all(self._via3_ok(net, x, yy) for x, yy in ((xa, a.y), (xa, ym), (xb, ym), (xb, b.y))):
                        continue
                    c = self.cost("m3", rm, net) + self.cost("m4", ta, net) + self.cost("m4", tb, net)
                    if best is None or c < best[0] - 1e-9:
                        best = (c, ym, xa, xb, lo, hi)
        if best is None:
            return False
        _, ym, xa, xb, lo, hi = best
        mid = self.add_trunk(net, ym, lo, hi, "dogleg")
        self.add_tie(net, xa, a.y, ym)
        self.add_tie(net, xb, ym, b.y)
        return mid is not None

    def _via3_ok(self, net, x, y):
        """A new Via3 (and its image) keeps V3 space 0.22 from every other Via3."""
        xi, yi = self.ipt(x, y)
        for px, py in ((x, y), (xi, yi)):
            for n, vx, vy in self.via3:
                if abs(vx - px) < 0.41 - EPS and abs(vy - py) < 0.41 - EPS and \
                        (abs(vx - px) > EPS or abs(vy - py) > EPS):
                    return False
        if 0 < abs(xi - x) < 0.41 - EPS and 0 < abs(yi - y) < 0.41 - EPS:
            return False
        return True

    def connect(self, net):
        """Minimum spanning tree over the trunks of a net (Prim, cheapest tie first).  Every tie
        is committed with its image, which joins the image trunks: for a pair the other side's
        tree is built at the same time; for a net that is its own image, both halves."""
        trunks = sorted(self.comps[net], key=lambda t: (t.y, t.lo))
        if len(trunks) < 2:
            return
        parent = {id(t): id(t) for t in self.comps[net]}

        def find(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i

        def union(a, b):
            parent[find(id(a))] = find(id(b))
        while True:
            groups = {find(id(t)) for t in trunks}
            if len(groups) <= 1:
                return
            cand = []
            for i, a in enumerate(trunks):
                for b in trunks[i + 1:]:
                    if find(id(a)) == find(id(b)):
                        continue
                    gapx = max(0.0, a.lo - b.hi, b.lo - a.hi)
                    cand.append((abs(a.y - b.y) + 2 * gapx, a.y, a.lo, b.y, b.lo, a, b))
            cand.sort(key=lambda p: p[:5])
            done = False
            for reach, k in [(TIE_REACH, 0), (self.x_right - self.x_left, 0)]:
                priced = []          # cost every candidate tie, commit the cheapest; then reach further
                for p in cand:
                    c = self.tie(p[5], p[6], commit=False, reach=reach)
                    if c is not None:
                        priced.append((c + 0.02 * p[0], p))
                if priced:
                    priced.sort(key=lambda q: (round(q[0], 6),) + q[1][:5])
                    _, p = priced[0]
                    a, b = p[5], p[6]
                    self.tie(a, b, reach=reach)
                    union(a, b)
                    ma, mb = a.mate or a, b.mate or b
                    if ma.net == net:            # the image tie joins the image trunks
                        union(ma, mb)
                    done = True
                    break
            if not done:            # a dogleg: tie - a new Metal3 trunk - tie
                for p in cand:
                    if self.dogleg(p[5], p[6]):
                        a, b = p[5], p[6]
                        union(a, b)
                        ma, mb = a.mate or a, b.mate or b
                        if ma.net == net:
                            union(ma, mb)
                        done = True
                        break
            if not done:
                raise RouteError(f"net {net}: no free Metal4 tie between its trunks", (net, None))

    def pin(self, net):
        """A trunk of the net grown to the left edge (its image to the right edge)."""
        best = None
        for t in self.comps[net]:
            lo, hi = self.x_left, (self.x_right if t.mate is None else t.hi)   # a self-image trunk: both edges
            r = _rect("m3", t.y, lo, hi)
            if self.free("m3", r, net, self.ignore(t)):
                # the shortest way to the edge, then the least coupling
                c = (t.lo - self.x_left) * C_SELF["m3"] + self.cost("m3", r, net, self.ignore(t))
                if best is None or c < best[0] - 1e-9:
                    best = (c, t)
        if best is None:
            raise RouteError(f"net {net}: no trunk can reach the left edge", (net, "pin"))
        t = best[1]
        self.set_iv(t, self.x_left, self.x_right if t.mate is None else t.hi)
        t.pin = True
        if t.mate is not None:
            t.mate.pin = True

    # ------------------------------------------------------------------ whole job
    def total_cost(self):
        """The router's estimate of what its wiring costs: the weighted capacitance of every shape
        (own capacitance plus half of each coupling, counted from both sides)."""
        c = 0.0
        for name, layer in self.L.items():
            for sid, (r, net) in layer.items.items():
                length = (r[2] - r[0]) if name == "m3" else (r[3] - r[1])
                c += C_SELF[name] * length * weight(net, "VSS")
                c += 0.5 * sum(v * weight(net, m) for m, v in layer.coupling(r, net, {sid}).items())
        return c

    def route(self, terms, access: dict, pins, order=(), seed=0):
        t0 = time.perf_counter()
        self.reserve_landings(terms)
        clusters = defaultdict(list)
        for t in terms:
            clusters[(t.net, t.tag)].append(t)
        done = set()
        import hashlib

        def jitter(k):      # a deterministic reordering per seed (seed 0: the plain order)
            if not seed:
                return 0
            return int(hashlib.sha1(f"{seed}:{k}".encode()).hexdigest()[:6], 16)
        keys = sorted(clusters, key=lambda k: (k not in order, order.index(k) if k in order else 0,
                                               jitter(k), -len(clusters[k]), k))
        order = [k for k in order]
        for k in keys:
            if k in done:
                continue
            net, tag = k
            ik = (self.inet(net), self.cells[tag][1])
            self.route_cluster(net, clusters[k], tag)
            done.add(k)
            done.add(ik)
        seen = set()
        for net in sorted(access):
            for tag, pts, itag in access[net]:
                if (net, tag) in seen:
                    continue
                self.route_access(net, pts, tag)
                seen.add((net, tag))
                seen.add((self.inet(net), itag))
        def span(n):         # nets that cross the block first
            ys = [t.y for t in self.comps[n]]
            return max(ys) - min(ys)
        first = [k[0] for k in order if k[1] is None]      # nets whose ties failed before
        nets = sorted(self.comps, key=lambda n: (n not in first, first.index(n) if n in first else 0,
                                                  -round(span(n), 2), n))
        joined = set()
        for n in nets:
            if n in joined:
                continue
            self.connect(n)
            joined.add(n)
            joined.add(self.inet(n))
        for n in pins:                 # canonical pin nets; an image pin comes with its mate
            self.pin(n)
        self.verify(terms)
        self._job = (terms, clusters, access, tuple(pins))
        self.seconds = time.perf_counter() - t0

    # ------------------------------------------------------------------ improvement
    def _rip(self, nets):
        """Remove every shape of these nets (their terminal landings stay)."""
        for layer in self.L.values():
            for sid in [sid for sid, (r, n) in layer.items.items() if n in nets]:
                layer.remove(sid)
        self.trunks = [t for t in self.trunks if t.net not in nets]
        self.cols = [c for c in self.cols if c[0] not in nets]
        self.ties = [t for t in self.ties if t[0] not in nets]
        self.via2 = {v for v in self.via2 if v[0] not in nets}
        self.via3 = {v for v in self.via3 if v[0] not in nets}
        self.access = [t for t in self.access if t.net not in nets]
        for n in nets:
            self.comps.pop(n, None)
        terms = self._job[0]
        self.reserve_landings([t for t in terms if t.net in nets])

    def _reroute(self, net):
        terms, clusters, access, pins = self._job
        done = set()
        for k in sorted(k for k in clusters if k[0] in (net, self.inet(net))):
            if k in done:
                continue
            self.route_cluster(k[0], clusters[k], k[1])
            done.add(k)
            done.add((self.inet(k[0]), self.cells[k[1]][1]))
        seen = set()
        for n in sorted({net, self.inet(net)} & set(access)):
            for tag, pts, itag in access[n]:
                if (n, tag) not in seen:
                    self.route_access(n, pts, tag)
                    seen.add((n, tag))
                    seen.add((self.inet(n), itag))
        self.connect(net)
        for n in pins:
            if n in (net, self.inet(net)):
                self.pin(n)

    def improve(self, passes=2):
        """Rip-up and reroute: each net (with its image) is taken out and routed again with
        every other net in place, so that its trunk levels and ties see all the couplings the
        first, greedy pass could not; kept only if the estimated cost falls.  Deterministic."""
        nets = []
        for n in sorted(self.comps, key=lambda n: (-len(self.comps[n]), n)):
            if n not in nets and self.inet(n) not in nets:
                nets.append(n)
        best = self.total_cost()
        for _ in range(passes):
            gained = False
            for n in nets:
                keep = copy.deepcopy(self.__dict__)
                try:
                    self._rip({n, self.inet(n)})
                    self._reroute(n)
                    self.verify(self._job[0])
                    c = self.total_cost()
                except RouteError:
                    c = None
                if c is None or c > best - 1e-3:
                    self.__dict__.update(keep)
                else:
                    best, gained = c, True
            if not gained:
                break
        return best

    def verify(self, terms):
        """Every net's terminals joined by its drawn shapes: Metal2 columns meet their terminal
        (Via1) and their trunk (Via2), ties meet trunks (Via3), trunks that overlap on one y
        meet.  A routing that fails is rejected (route_all then tries the next cluster order)."""
        parent = {}

        def find(k):
            parent.setdefault(k, k)
            while parent[k] != k:
                parent[k] = parent[parent[k]]
                k = parent[k]
            return k

        def union(a, b):
            parent[find(a)] = find(b)
        by_net = defaultdict(list)
        for i, tr in enumerate(self.trunks):
            by_net[tr.net].append(("t", i, tr))
        for i, (net, x, a, b) in enumerate(self.cols):
            by_net[net].append(("c", i, (x, a, b)))
        for i, (net, x, a, b) in enumerate(self.ties):
            by_net[net].append(("v", i, (x, a, b)))

        def on_trunk(net, x, y):
            return [("t", i) for k, i, tr in by_net[net] if k == "t" and abs(tr.y - y) < EPS
                    and tr.lo - EPS <= x - 0.095 and x + 0.095 <= tr.hi + EPS]
        for net, items in by_net.items():
            trs = [(i, tr) for k, i, tr in items if k == "t"]
            for a_i, a in trs:
                for b_i, b in trs:
                    if a_i < b_i and abs(a.y - b.y) < EPS and a.lo <= b.hi + EPS and b.lo <= a.hi + EPS:
                        union(("t", a_i), ("t", b_i))
            # Via2 joins a column ("c") to a trunk, Via3 a tie ("v") to a trunk
            for kind, vias in (("c", self.via2), ("v", self.via3)):
                for vnet, x, y in vias:
                    if vnet != net:
                        continue
                    for k, i, g in items:
                        if k == kind and abs(g[0] - x) < EPS and g[1] - EPS <= y <= g[2] + EPS:
                            for t in on_trunk(net, x, y):
                                union((kind, i), t)
        for t in list(terms) + list(self.access):
            for k, i, (cx, ca, cb) in [it for it in by_net[t.net] if it[0] == "c"]:
                if abs(cx - t.x) < EPS and ca - EPS <= t.y <= cb + EPS:
                    union(("p", t.net, t.x, t.y), ("c", i))
        for net in by_net:
            pts = [("p", t.net, t.x, t.y) for t in list(terms) + list(self.access) if t.net == net]
            roots = {find(p) for p in pts}
            if len(roots) > 1:
                raise RouteError(f"net {net}: routed in {len(roots)} separate parts", (net, None))

    def draw(self, cv, labels=(), pins=()):
        for tr in self.trunks:
            cv.box(T.METAL3, tr.lo, tr.y - HW, tr.hi, tr.y + HW)
        for net, x, a, b in self.cols:
            cv.box(T.METAL2, x - HW, a, x + HW, b)
        for net, x, a, b in self.ties:
            cv.box(T.METAL4, x - HW, a, x + HW, b)
        for ld, vias in ((T.VIA2, self.via2), (T.VIA3, self.via3)):
            for net, x, y in sorted(vias):
                cv.box(ld, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for t in self.access:     # Via1 onto the tap ring
            cv.box(T.VIA1, t.x - 0.095, t.y - 0.095, t.x + 0.095, t.y + 0.095)
            cv.box(T.METAL2, t.x - HW, t.y - HALF, t.x + HW, t.y + HALF)
        done = set()
        for tr in sorted(self.trunks, key=lambda t: (t.net, not t.pin, t.lo, t.y)):
            if tr.net in done:
                continue
            if tr.net in pins and tr.pin:
                if tr.lo <= self.x_left + EPS:
                    cv.box(T.METAL3_PIN, tr.lo, tr.y - HW, tr.lo + 0.40, tr.y + HW)
                    cv.text(T.METAL3_LBL, tr.net, tr.lo + 0.2, tr.y)
                    done.add(tr.net)
                elif tr.hi >= self.x_right - EPS and self.inet(tr.net) != tr.net:
                    cv.box(T.METAL3_PIN, tr.hi - 0.40, tr.y - HW, tr.hi, tr.y + HW)
                    cv.text(T.METAL3_LBL, tr.net, tr.hi - 0.2, tr.y)
                    done.add(tr.net)
            elif tr.net in labels and tr.net not in pins:
                cv.text(T.METAL3_LBL, tr.net, round((tr.lo + tr.hi) / 2, 3), tr.y)
                done.add(tr.net)

    def stats(self):
        out = {}
        for tr in self.trunks:
            s = out.setdefault(tr.net, {"m2_um": 0.0, "m3_um": 0.0, "m4_um": 0.0, "trunks": 0,
                                        "via1": 0, "via2": 0, "via3": 0})
            s["m3_um"] += tr.hi - tr.lo
            s["trunks"] += 1
            s["via1"] += len(tr.terms)
        for net, x, a, b in self.cols:
            out.setdefault(net, {"m2_um": 0.0, "m3_um": 0.0, "m4_um": 0.0, "trunks": 0, "via1": 0,
                                 "via2": 0, "via3": 0})["m2_um"] += b - a
        for net, x, a, b in self.ties:
            out[net]["m4_um"] += b - a
        for net, x, y in self.via2:
            out[net]["via2"] += 1
        for net, x, y in self.via3:
            out[net]["via3"] += 1
        for s in out.values():
            for k in ("m2_um", "m3_um", "m4_um"):
                s[k] = round(s[k], 3)
            s["length_um"] = round(s["m3_um"] + s["m2_um"] + s["m4_um"], 3)
        return out


def route_all(bounds, centre, img, cells, terms, access, pins, tries=30, seeds=(0,)):
    """Route with rip-up and retry: a cluster that finds no free trunk level (a net that finds
    no tie) is moved to the front of the order and everything is routed again.  With several
    seeds (cluster orders) the routing with the least estimated cost is kept.  Deterministic."""
    best = None
    t0 = time.perf_counter()
    attempts = 0
    for seed in seeds:
        try:
            r = _route_once(bounds, centre, img, cells, terms, access, pins, tries, seed)
        except RouteError:
            if seed == seeds[-1] and best is None:
                raise
            continue
        attempts += r.attempts
        c = r.total_cost()
        if best is None or c < best[0] - 1e-9:
            best = (c, r)
    r = best[1]
    r.attempts = attempts
    r.cost = round(best[0], 3)
    r.seconds = time.perf_counter() - t0
    return r


def _route_once(bounds, centre, img, cells, terms, access, pins, tries, seed):
    order = []
    last = None
    for k in range(tries):
        r = Router(bounds, centre, img, cells)
        try:
            r.route(terms, access, pins, tuple(order), seed)
            if IMPROVE:
                r.improve(IMPROVE)
            r.attempts = k + 1
            return r
        except RouteError as e:
            last = e
            if e.key is None or e.key[1] == "pin":
                raise
            if e.key in order:
                order.remove(e.key)
            order.insert(0, e.key)
    raise last
