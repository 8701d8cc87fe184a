"""The frozen specification table (spec/comparator.yaml) and how to print it."""
from __future__ import annotations

from pathlib import Path

import yaml

REPO = Path(__file__).resolve().parents[1]
SPEC_FILE = REPO / "spec" / "comparator.yaml"
UNMET_FILE = REPO / "spec" / "unmet.yaml"
NETLISTS = ("schematic", "post-layout")
VARIANTS = ("unhardened", "two", "four")      # the variants an unmet row may name (kusplit.circuit.netlist)
GRADED_IDS = ("energy", "noise", "offset", "area", "strike_two")
COMPARED_IDS = ("swing_gain_two", "swing_gain_four", "neg_strike_energy", "gain_loss")


class SpecError(ValueError):
    pass


def load(path: Path = SPEC_FILE) -> dict:
    spec = yaml.safe_load(Path(path).read_text())
    ids = [r["id"] for r in spec.get("graded", [])]
    if tuple(ids) != GRADED_IDS:
        raise SpecError(f"graded rows must be {GRADED_IDS}, found {tuple(ids)}")
    cids = [r["id"] for r in spec.get("compared", [])]
    if tuple(cids) != COMPARED_IDS:
        raise SpecError(f"compared rows must be {COMPARED_IDS}, found {tuple(cids)}")
    for r in spec["graded"]:
        for key in ("brief", "frozen", "reason", "what", "measured_as"):
            if key not in r:
                raise SpecError(f"row {r['id']}: missing '{key}'")
        if r["frozen"]["op"] not in ("<=", ">="):
            raise SpecError(f"row {r['id']}: op must be <= or >=")
        same = all(r["frozen"][k] == r["brief"][k] for k in ("op", "value", "unit"))
        if not same and len(r["reason"].strip()) < 40:
            raise SpecError(f"row {r['id']}: a revised limit needs a reason")
    return spec


def row(spec: dict, rid: str) -> dict:
    for r in spec["graded"] + spec["compared"]:
        if r["id"] == rid:
            return r
    raise SpecError(f"no row '{rid}'")


def passes(r: dict, value: float, vdd: float | None = None) -> bool:
    lim = r["frozen"]["value"] * (vdd if r["frozen"]["unit"] == "VDD" else 1.0)
    return value <= lim if r["frozen"]["op"] == "<=" else value >= lim


def table(spec: dict) -> str:
    c = spec["conditions"]
    out = [f"kusplit frozen specification ({spec['frozen_on']}); held over VDD "
           f"{c['vdd_v'][0]}-{c['vdd_v'][1]} V, {c['temp_c'][0]} to {c['temp_c'][1]} C, "
           f"corners {' '.join(c['corners'])}, {c['clock_mhz']} MHz clock, Vcm {c['vcm_v']} V",
           "", f"{'graded row':<12} {'brief':>14} {'frozen':>14}  changed  what",
           "-" * 96]
    for r in spec["graded"]:
        b, f = r["brief"], r["frozen"]
        bs = f"{b['op']} {b['value']:g} {b['unit']}"
        fs = f"{f['op']} {f['value']:g} {f['unit']}"
        ch = "no" if (b["op"], b["value"], b["unit"]) == (f["op"], f["value"], f["unit"]) else "REVISED"
        out.append(f"{r['id']:<12} {bs:>14} {fs:>14}  {ch:<7}  {r['what']}")
    out += ["", f"{'compared':<18} {'brief / paper':>14}  (compared, not graded)", "-" * 96]
    for r in spec["compared"]:
        b = r["brief"]
        out.append(f"{r['id']:<18} {b['value']:>10g} {b['unit']:<3}  {r['what']}")
    return "\n".join(out)


PLANTED = ("mn1_finger", "mn1_half", "merged", "merged_extracted")   # planted faults (kusplit.sim)
# checks of the project's own (not rows of the table) whose failure may be listed, each with the
# test that asserts it still fails while it is listed
CHECKS = ("memory_x_extracted",)      # tests/test_memory.py: |XP - XM| after reset, extracted
KINDS = ("row", "fault", "check")


def unmet(path: Path = UNMET_FILE) -> list[dict]:
    """The one list of what is not yet met (spec/unmet.yaml): graded figures (`row`, `netlist`)
    and planted faults the checks do not catch (`fault`)."""
    data = yaml.safe_load(Path(path).read_text()) or {}
    rows = data.get("unmet") or []
    for e in rows:
        kinds = [k for k in KINDS if k in e]
        if len(kinds) != 1:
            raise SpecError(f"spec/unmet.yaml: an entry names one of {', '.join(KINDS)}: {e}")
        for key in (("row", "netlist") if "row" in e else (kinds[0],)) + ("measured",):
            if not e.get(key):
                raise SpecError(f"spec/unmet.yaml: an entry lacks '{key}': {e}")
        if "fault" in e:
            if e["fault"] not in PLANTED:
                raise SpecError(f"spec/unmet.yaml: '{e['fault']}' is not a planted fault ({', '.join(PLANTED)})")
            continue
        if "check" in e:
            if e["check"] not in CHECKS:
                raise SpecError(f"spec/unmet.yaml: '{e['check']}' is not a listed check ({', '.join(CHECKS)})")
            continue
        if e["row"] not in GRADED_IDS:
            raise SpecError(f"spec/unmet.yaml: '{e['row']}' is not a graded row")
        if e["netlist"] not in NETLISTS:
            raise SpecError(f"spec/unmet.yaml: netlist must be one of {NETLISTS}, not '{e['netlist']}'")
        vs = e.get("variants", VARIANTS)
        if not isinstance(vs, list | tuple) or not vs or set(vs) - set(VARIANTS):
            raise SpecError(f"spec/unmet.yaml: variants must be a list of {', '.join(VARIANTS)}: {e}")
    keys = [(e["row"], e["netlist"]) if "row" in e else next((k, e[k]) for k in KINDS if k in e) for e in rows]
    if len(set(keys)) != len(keys):
        raise SpecError("spec/unmet.yaml: an entry appears twice")
    return rows


def is_unmet(rid: str, netlist: str, path: Path = UNMET_FILE, variant: str | None = None) -> bool:
    """Is the row listed as not met on this netlist (for this variant, if one is named: an entry
    without `variants` holds for every variant)?"""
    return any(e.get("row") == rid and e.get("netlist") == netlist
               and (variant is None or variant in e.get("variants", VARIANTS)) for e in unmet(path))


def is_unmet_fault(fid: str, path: Path = UNMET_FILE) -> bool:
    """A planted fault listed as not (yet) caught: its test asserts it still escapes."""
    return any(e.get("fault") == fid for e in unmet(path))


def is_unmet_check(cid: str, path: Path = UNMET_FILE) -> bool:
    """A check of the project's own listed as failing: its test asserts it still fails."""
    return any(e.get("check") == cid for e in unmet(path))


def entry_name(e: dict) -> tuple[str, str]:
    """(kind or row, what) of an unmet entry, for the printed list."""
    if "row" in e:
        return e["row"], e["netlist"] + (f" ({', '.join(e['variants'])})" if "variants" in e else "")
    k = next(k for k in KINDS if k in e)
    return k, e[k]


def unmet_table(path: Path = UNMET_FILE) -> str:
    rows = unmet(path)
    if not rows:
        return "figures not yet met: none"
    out = [f"figures not yet met ({len(rows)}, spec/unmet.yaml):"]
    for e in rows:
        a, b = entry_name(e)
        out.append(f"  {a:<10} {b:<11} {e['measured']}")
    return "\n".join(out)
