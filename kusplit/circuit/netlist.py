"""The comparator as a SPICE subcircuit, in three variants.

Dynamic-bias latch-type comparator (Bindra et al., JSSC 2018; the seed paper's
Fig. 2).  Preamplifier: NMOS input pair, PMOS drain resets, clocked tail switch
M5 and tail MOS capacitor with its reset.  Latch: PMOS inputs driven by the
preamplifier drains, cross-coupled inverters, outputs reset low.

Splitting.  `paths` = 1, 2 or 4.  In the default `slice` split every path is a
whole preamplifier slice: its share of the input pair with its own common source
VS<k>, its own M5, tail node VT<k>, capacitor and reset.  The `shared` split is
the paper's Fig. 2b (only M5 and C_tail split, one common source for the pair);
it is kept for the hand analysis, which shows it does not survive a positive
strike.  `merged` ties the tail nodes of a slice split together (planted fault).
"""
from __future__ import annotations

import dataclasses
import math
from dataclasses import dataclass

from .. import kit
from .sizing import SIZING, Size, check

VARIANTS = {"unhardened": 1, "two": 2, "four": 4}
SPLITS = ("slice", "shared", "merged")
PORTS = ("VDD", "VSS", "CLK", "INP", "INN", "OUTP", "OUTM")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w_um: float
    l_um: float
    ng: int
    path: int | None = None   # tail path / slice index, None if shared by all
    key: str = ""             # row of the sizing table (kusplit.circuit.sizing.SIZING)

    @property
    def nets(self):
        return (self.d, self.g, self.s, self.b)


def _fingers(w_um: float, finger_um: float) -> int:
    return max(1, math.ceil(w_um / finger_um - 1e-9))


def devices(variant: str = "unhardened", split: str = "slice", sizing: dict = SIZING) -> list[Device]:
    if variant not in VARIANTS:
        raise NetlistError(f"unknown variant '{variant}' (choose one of: {', '.join(VARIANTS)})")
    if split not in SPLITS:
        raise NetlistError(f"unknown split '{split}' (choose one of: {', '.join(SPLITS)})")
    n = VARIANTS[variant]
    check(sizing, n)

    def dev(name, key, d, g, s, b, path=None):
        sz: Size = sizing[key]
        w = sz.w_um / n if (sz.split and path is not None) else sz.w_um
        return Device(name, d, g, s, b, sz.model, round(w, 4), sz.l_um,
                      _fingers(w, sz.finger_um), path, key)

    out: list[Device] = []
    for k in range(n):
        vs = "VS" if split == "shared" else f"VS{k}"
        vt = "VT" if split == "merged" else f"VT{k}"
        if split != "shared" or k == 0:
            wn = None if split == "shared" else k
            out += [dev(f"MN1_{k}" if wn is not None else "MN1", "MIN", "DIM", "INP", vs, "VSS", wn),
                    dev(f"MN2_{k}" if wn is not None else "MN2", "MIN", "DIP", "INN", vs, "VSS", wn)]
        out.append(dev(f"MN5_{k}", "M5", vs, "CLK", vt, "VSS", k))
        out += tail_resets(dev, k, vt)
        # NMOS inversion capacitor: n+ source/drain (channel) on the tail, gate on VDD.
        out.append(dev(f"MCT_{k}", "CT", vt, "VDD", vt, "VSS", k))
    out += [
        dev("MP3", "MRST", "DIM", "CLK", "VDD", "VDD"),
        dev("MP4", "MRST", "DIP", "CLK", "VDD", "VDD"),
        # latch: the side whose drain falls first charges its output
        dev("MP6", "MLIN", "XP", "DIM", "VDD", "VDD"),
        dev("MP7", "MLIN", "XM", "DIP", "VDD", "VDD"),
        dev("MP8", "MLP", "OUTP", "OUTM", "XP", "VDD"),
        dev("MP9", "MLP", "OUTM", "OUTP", "XM", "VDD"),
        dev("MN10", "MLN", "OUTP", "OUTM", "VSS", "VSS"),
        dev("MN11", "MLN", "OUTM", "OUTP", "VSS", "VSS"),
        # equaliser in two parallel halves, one gated by each drain (on while either is high)
        half(dev("MN14", "MLEQ", "XP", "DIM", "XM", "VSS")),
        half(dev("MN14B", "MLEQ", "XM", "DIP", "XP", "VSS")),
        # each output reset in two parallel halves, one gated by each drain (released once both
        # drains have fallen; the drains' coupling onto the outputs common mode)
        half(dev("MN12", "MLR", "OUTP", "DIM", "VSS", "VSS")),
        half(dev("MN12B", "MLR", "OUTP", "DIP", "VSS", "VSS")),
        half(dev("MN13", "MLR", "OUTM", "DIP", "VSS", "VSS")),
        half(dev("MN13B", "MLR", "OUTM", "DIM", "VSS", "VSS")),
    ]
    return out


def half(d: Device) -> Device:
    """The device at half its width: one of two halves of a row gated by the two drains."""
    return dataclasses.replace(d, w_um=round(d.w_um / 2, 4), ng=max(1, d.ng // 2))


def tail_resets(dev, k: int, vt: str) -> list:
    """The tail-capacitor reset of path k in two parallel halves, one gated by each
    preamplifier drain (both high all through the reset, falling in the evaluation).  One half
    per drain keeps the block balanced and makes the coupling of a struck tail node through the
    resets' gate capacitance common mode: a reset gated by one drain alone carries a struck
    tail's rise onto that drain only (a differential error of tens of mV, measured)."""
    return [half(dev(f"MN5R_{k}", "M5R", vt, "DIM", "VSS", "VSS", k)),
            half(dev(f"MN5R_{k}B", "M5R", vt, "DIP", "VSS", "VSS", k))]


def subckt_name(variant: str, split: str = "slice") -> str:
    return f"kusplit_{variant}" + ("" if split == "slice" else f"_{split}")


def fmt_um(x: float) -> str:
    return f"{x:g}u"


def write(variant: str = "unhardened", form: str = "sim", split: str = "slice",
          sizing: dict = SIZING) -> str:
    """SPICE text.  form='sim': X instances of the kit's model subcircuits (ngspice);
    form='lvs': M lines with w/l, as the kit's KLayout LVS deck reads them."""
    if form not in ("sim", "lvs"):
        raise NetlistError(f"unknown form '{form}' (sim or lvs)")
    devs = devices(variant, split, sizing)
    prefix = "X" if form == "sim" else ""
    lines = [f"* kusplit dynamic-bias comparator, variant {variant}, split {split}, "
             f"{VARIANTS[variant]} tail path(s); generated by kusplit, do not edit",
             f".subckt {subckt_name(variant, split)} {' '.join(PORTS)}"]
    for dv in devs:
        name = dv.name if form == "lvs" else dv.name
        lines.append(f"{prefix}{name} {dv.d} {dv.g} {dv.s} {dv.b} {dv.model} "
                     f"w={fmt_um(dv.w_um)} l={fmt_um(dv.l_um)} ng={dv.ng}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
