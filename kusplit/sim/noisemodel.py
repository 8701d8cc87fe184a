"""Which devices of the comparator carry a noise source in the noise bench, and where it sits.

Every MOS device of the netlist under test (the schematic, or an extracted layout with its
fingers merged back into devices) whose drain and source are different nets gets one
drain-source current-noise source in the bench (never in the block): its one-sided density is
that device's own `.noise` at its terminal voltages along the noise-free evaluation
(benches/noise_dev.cir).  Devices with drain = source carry no channel noise into the circuit
(the tail MOS capacitors) and dummies (all terminals on one net) are left out.

A device is named after the schematic device it matches (model, gate, bulk and the drain/source
pair), so the contributions of an extracted layout and of its schematic line up; its group is
the row of the sizing table it was sized in (input pair, drain resets, latch input PMOS, ...).
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from .. import kit
from ..circuit import netlist as nl
from ..circuit.sizing import SIZING

# bench node of each port of the device under test (benches/*.cir: XA vdd 0 clk inp inn outp outm dut)
PORT_NODE = {"VDD": "vdd", "VSS": "0", "CLK": "clk", "INP": "inp", "INN": "inn",
             "OUTP": "outp", "OUTM": "outm"}
# the device under test sits two levels down: XA (dut wrapper) / X1 (the comparator)
HIER = "xa.x1."

# contribution groups, in the order the datasheet lists them (sizing-table rows)
GROUPS = (("MIN", "input pair"), ("MRST", "drain resets"), ("MLIN", "latch input PMOS"),
          ("MLP", "latch cross-coupled PMOS"), ("MLN", "latch cross-coupled NMOS"),
          ("MLEQ", "latch equaliser"), ("MLR", "latch output resets"), ("M5", "tail switches"),
          ("M5R", "tail resets"))
GROUP_OF = dict(GROUPS)
PREAMP = ("MIN",)                  # the present (input-pair only) bench's model


class NoiseModelError(ValueError):
    pass


@dataclass(frozen=True)
class NoiseDevice:
    name: str            # schematic device name (MN1_0, MP6, ...) or the netlist's own
    key: str             # sizing-table row ('' when it matches no schematic device)
    model: str
    d: str
    g: str
    s: str
    b: str
    w_um: float          # total width (fingers merged)
    l_um: float
    nf: int              # fingers
    instances: tuple     # netlist instance names merged into it

    @property
    def group(self) -> str:
        return GROUP_OF.get(self.key, "other")


def bench_node(net: str) -> str:
    """The node name of a net of the device under test as the bench sees it."""
    return PORT_NODE.get(net.upper(), HIER + net.lower())


def _si(v: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", v)
    if not m:
        raise NoiseModelError(f"cannot read value '{v}'")
    scale = {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3}
    return float(m.group(1)) * scale[m.group(2).lower()[:1]]


def _match_key(model, g, b, d, s):
    return (model, g, b, frozenset((d, s)))


def devices(netlist: str, variant: str) -> list[NoiseDevice]:
    """The noisy devices of `netlist` (SPICE text of the comparator `variant`)."""
    sch = {_match_key(dv.model, dv.g, dv.b, dv.d, dv.s): dv for dv in nl.devices(variant)}
    text = re.sub(r"\n\+", " ", netlist)
    merged: dict = {}
    for line in text.splitlines():
        f = line.split()
        if len(f) < 6 or f[0][0].upper() not in "XM" or f[5].lower() not in kit.DEVICES:
            continue
        model = f[5].lower()
        d, g, s, b = (n.upper() for n in f[1:5])
        if d == s:                      # MOS capacitor or dummy: no channel noise reaches a node
            continue
        kv = {k.lower(): v for k, v in (x.split("=", 1) for x in f[6:] if "=" in x)}
        w = _si(kv["w"]) * 1e6 * float(kv.get("m", 1))
        l_um = _si(kv["l"]) * 1e6
        nf = int(kv.get("ng", 1)) * int(float(kv.get("m", 1)))
        k = (model, round(l_um, 4)) + _match_key(model, g, b, d, s)[1:]
        if k in merged:
            m = merged[k]
            m["w"] += w
            m["nf"] += nf
            m["inst"].append(f[0])
        else:
            merged[k] = {"model": model, "d": d, "g": g, "s": s, "b": b, "w": w, "l": l_um,
                         "nf": nf, "inst": [f[0]]}
    if not merged:
        raise NoiseModelError("no MOS device with distinct drain and source in the netlist")
    out = []
    for m in merged.values():
        ref = sch.get(_match_key(m["model"], m["g"], m["b"], m["d"], m["s"]))
        name = ref.name if ref else m["inst"][0]
        key = ref.key if ref else ""
        out.append(NoiseDevice(name, key, m["model"], m["d"], m["g"], m["s"], m["b"],
                               round(m["w"], 4), m["l"], m["nf"], tuple(m["inst"])))
    names = [x.name for x in out]
    if len(set(names)) != len(names):
        raise NoiseModelError(f"two merged devices match one schematic device: {sorted(names)}")
    order = {dv.name: i for i, dv in enumerate(nl.devices(variant))}
    return sorted(out, key=lambda x: (order.get(x.name, len(order)), x.name))


def groups(devs) -> list[str]:
    """The contribution groups present, in datasheet order."""
    seen = []
    for _, g in GROUPS + (("", "other"),):
        if g not in seen and any(dv.group == g for dv in devs):
            seen.append(g)
    return seen


def check_sizes() -> None:
    """Every sizing-table row has a contribution group (a new row must be placed in one)."""
    missing = [k for k in SIZING if k not in GROUP_OF and k != "CT"]
    if missing:
        raise NoiseModelError(f"sizing rows without a noise group: {missing}")
