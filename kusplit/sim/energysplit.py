"""Where the energy goes: the charge drawn from VDD split by the device group that draws it.

The netlist under test (schematic or extracted) is rewritten so that every device terminal on
VDD reaches VDD through a 0 V source of its group (inside the subcircuit, a pure measurement
edit); benches/energy_split.cir integrates each group's current over the same four whole
cycles as benches/energy.cir, and the total from the one supply source.  Groups, by the
terminal that draws the charge:
  rst      drain-source terminal of the drain resets (PMOS, gate CLK, other side DIM/DIP)
  latch    drain-source terminal of the latch input PMOS (gate DIM/DIP, other side XP/XM)
  ckinv    drain-source terminal of a clock inverter's PMOS (gate CLK, other side CLKB), if any
  tailcap  gate of the tail MOS capacitors (NMOS, gate VDD)
  well     bulk of every PMOS (the NWell junctions)
  wiring   the rest: parasitic capacitances to VDD (the total minus the groups)
The groups add up to the total by construction; energy_split() checks it (SUM_TOL).
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import kit
from . import ngspice as ng
from .benches import BenchError, netlist

GROUPS = ("rst", "latch", "ckinv", "tailcap", "well")
LABELS = {"rst": "drain resets", "latch": "latch input PMOS (X nodes and outputs)",
          "ckinv": "clock inverter", "tailcap": "tail capacitor gates", "well": "PMOS wells",
          "wiring": "capacitance to VDD (wiring)"}
SUM_TOL = 0.005          # the groups and the wiring must add up to the total within 0.5 %
NCYC = 4


def _group(model: str, d: str, g: str, s: str, term: str) -> str | None:
    """The group of a device terminal on VDD (term: 'ds', 'g' or 'b')."""
    other = s if d == "VDD" else d
    if term == "b":
        return "well" if model == kit.PMOS else None
    if term == "g":
        return "tailcap" if model == kit.NMOS else None
    if model != kit.PMOS:
        return None
    if g == "CLK" and other in ("DIM", "DIP"):
        return "rst"
    if g in ("DIM", "DIP") and other in ("XP", "XM"):
        return "latch"
    if g == "CLK" and other == "CLKB":
        return "ckinv"
    return None


def split(text: str) -> str:
    """The netlist with each grouped VDD terminal moved to VDD_<group> and one 0 V source
    V_<group> from VDD to it per group (all groups, so the deck finds every source)."""
    text = re.sub(r"\n\+", " ", text)
    out, unknown, seen_subckt = [], [], False
    for line in text.splitlines():
        f = line.split()
        if f and f[0].lower() == ".subckt":
            seen_subckt = True
        if f and f[0].lower() == ".ends":
            out += [f"VSPLIT_{grp} VDD VDD_{grp} 0" for grp in GROUPS]
        if f and f[0][0].upper() == "X" and len(f) >= 6 and f[5].lower() in kit.DEVICES:
            d, g, s, b = (n.upper() for n in f[1:5])
            model = f[5].lower()
            nets = list(f[1:5])
            for i, term in ((0, "ds"), (1, "g"), (2, "ds"), (3, "b")):
                if nets[i].upper() == "VDD":
                    grp = _group(model, d, g, s, term)
                    if grp is None:
                        unknown.append(f"{f[0]} {term}")
                    else:
                        nets[i] = f"VDD_{grp}"
            line = " ".join([f[0]] + nets + f[5:])
        out.append(line)
    if not seen_subckt:
        raise BenchError("energy split: netlist has no .subckt")
    if unknown:
        raise BenchError(f"energy split: VDD terminals in no group: {', '.join(unknown)}")
    return "\n".join(out) + "\n"


def energy_split(variant: str, op: ng.OpPoint, work: Path) -> dict:
    """Energy per comparison (fJ) by group, the wiring as the remainder, and the total."""
    r = ng.run("energy_split.cir", work, split(netlist(variant)), op)
    vdd = r["vdd_v"]
    e = {grp: r[f"q_{grp}"] * vdd / NCYC * 1e15 for grp in GROUPS}
    total = r["q_vdd"] * vdd / NCYC * 1e15
    e["wiring"] = total - sum(e.values())
    e["total"] = total
    if abs(sum(e[g] for g in GROUPS + ("wiring",)) - total) > SUM_TOL * abs(total):
        raise BenchError("energy split: the groups do not add up to the total")
    return e


def main(argv=None) -> int:
    """python -m kusplit.sim.energysplit [--post-layout] [--corner ff --vdd 1.32 --temp 125]"""
    import argparse
    import sys

    from ..circuit import netlist as nl
    ap = argparse.ArgumentParser(prog="python -m kusplit.sim.energysplit")
    ap.add_argument("--variant", default="all")
    ap.add_argument("--post-layout", action="store_true", help="the extracted layouts of `kusplit signoff`")
    ap.add_argument("--build", default="build")
    ap.add_argument("--corner", default="ff", choices=kit.CORNERS)
    ap.add_argument("--vdd", type=float, default=kit.VDD_MAX)
    ap.add_argument("--temp", type=float, default=kit.T_MAX)
    ap.add_argument("--workdir", default="build/energy_split")
    a = ap.parse_args(argv)
    variants = list(nl.VARIANTS) if a.variant == "all" else [a.variant]
    if any(v not in nl.VARIANTS for v in variants):
        print(f"energysplit: unknown variant '{a.variant}' (choose one of: {', '.join(nl.VARIANTS)}, all)",
              file=sys.stderr)
        return 2
    from . import benches as B
    if a.post_layout:
        from ..signoff import flow
        nets = flow.extracted_netlists(Path(a.build), tuple(variants))
        missing = [v for v in variants if v not in nets]
        if missing:
            print(f"energysplit: no extracted netlist for {', '.join(missing)}: run `kusplit signoff` first",
                  file=sys.stderr)
            return 1
        B.use_netlists(nets)
    op = ng.OpPoint(a.corner, a.vdd, a.temp)
    print(f"energy per comparison by group (fJ), {'extracted' if a.post_layout else 'schematic'}, {op.tag}, 1 mV")
    print("variant     " + " ".join(f"{g:>8}" for g in GROUPS + ("wiring", "total")))
    try:
        for v in variants:
            e = energy_split(v, op, Path(a.workdir) / ("pex" if a.post_layout else "sch") / v / op.tag)
            print(f"{v:<11} " + " ".join(f"{e[g]:8.1f}" for g in GROUPS + ("wiring", "total")))
    except (BenchError, ng.SimError) as ex:
        print(f"energysplit: {ex}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
