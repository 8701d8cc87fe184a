"""Hand analysis from the kit's device parameters (docs/hand-analysis.md).

The device parameters (gm, Id, capacitances, the input pair's cut-off source
voltage, the latch PMOS turn-on) are read from the kit's PSP models with
benches/devparams.cir at three operating points; everything else is the
closed-form analysis worked in the document.  `kusplit hand` prints the table
and `kusplit hand --write` refreshes the generated block of the document.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from .. import kit
from ..sim import ngspice as ng
from .sizing import SIZING

K_B = 1.380649e-23
Q_E = 1.602176634e-19
Q_STRIKE = 71e-15          # C, brief
C_WIRE = 9.5e-15           # F per preamplifier drain: the extracted two-path layout's drain wiring
C_LOAD = 3e-15             # F per output, bench load
C_GATE_PER_UM = 12e-15 * 0.13   # F per um of width: gate of a minimum-length NMOS in inversion
GAMMA = 0.8                # channel noise factor between weak (n/2) and strong (2n/3) inversion
CORNERS = (("tt", 1.2, 27.0), ("ss", 1.08, 125.0), ("ff", 1.32, -55.0), ("ss", 1.08, -55.0))
DOC = Path(__file__).resolve().parents[2] / "docs" / "hand-analysis.md"
BEGIN, END = "<!-- handcalc:begin -->", "<!-- handcalc:end -->"
_EMPTY = "* no device under test for this bench\n.subckt none VDD VSS CLK INP INN OUTP OUTM\n.ends\n"


def _um(x):
    return f"{x:g}u"


def device_params(corner: str, vdd: float, temp: float, workroot: Path) -> dict:
    s = SIZING
    par = dict(w_in=_um(s["MIN"].w_um), l_in=_um(s["MIN"].l_um),
               ng_in=round(s["MIN"].w_um / s["MIN"].finger_um),
               w_rst=_um(s["MRST"].w_um), l_rst=_um(s["MRST"].l_um),
               w_lin=_um(s["MLIN"].w_um), l_lin=_um(s["MLIN"].l_um),
               ng_lin=round(s["MLIN"].w_um / s["MLIN"].finger_um),
               w_ct=_um(s["CT"].w_um), l_ct=_um(s["CT"].l_um),
               w_m5=_um(s["M5"].w_um), l_m5=_um(s["M5"].l_um))
    op = ng.OpPoint(corner, vdd, temp, params=par)
    return ng.run("devparams.cir", Path(workroot) / op.tag, _EMPTY, op)


def analyse(p: dict, vdd: float, temp: float) -> dict:
    """Closed-form figures from one corner's device parameters (SI units)."""
    kt = K_B * (temp + 273.15)
    vt = kt / Q_E
    s = SIZING
    # per drain: the drain-gated reset devices' gates hang on it too (each drain gates one
    # output reset, one equaliser half and one half of every tail reset)
    c_rgate = C_GATE_PER_UM * (s["MLR"].w_um + s["MLEQ"].w_um / 2 + s["M5R"].w_um / 2)
    cp = p["in_cdd"] + p["rst_cdd"] + p["lin_cgg"] + c_rgate + C_WIRE
    ct = p["ct_c"]
    vsf = p["vs_f"]
    gm_id0 = p["in_gm"] / p["in_id"]                                # at the start (Vs = 0)
    # the tail switch limits the current (section 9): each side integrates with half of it, at
    # the gm/Id the input device has there (devparams.cir: the source where it carries I_t/2)
    i_tail = p["m5_id"]
    gm_id = p["li_gm"] / p["li_id"]
    # drain drop that the tail capacitor allows, and what the rails allow
    dv_tail = ct * vsf / (2 * cp)
    if dv_tail <= vdd - vsf:
        dv_cm = dv_tail                      # tail-limited: the dynamic-bias regime
    else:                                    # rail-limited: Vs never reaches V_s,f
        dv_cm = vdd - 2 * cp * vdd / (ct + 2 * cp)
    dv_dec = p["lin_vt"]                                             # latch input PMOS turns on
    gain = gm_id * dv_dec                                           # A = gm*T/Cp = (gm/I)*dV
    gain_paper = 0.7 / (1.3 * vt)                                   # the paper's (2) at 700 mV
    # energy: drains recharged (with the reset gates on them), one output and its latch node
    # charged; no clock buffer (the resets are gated by the drains)
    c_out = C_LOAD + 2e-15
    e_pre = vdd * 2 * cp * dv_cm
    e_latch = vdd * vdd * (c_out + 1.5e-15)
    energy = e_pre + e_latch
    # noise: integrating preamplifier + reset kT/C referred through the gain
    vn_int2 = 4 * kt * GAMMA / (gm_id * cp * dv_dec)
    vn_rst2 = 2 * kt / cp / gain ** 2
    noise = math.sqrt(vn_int2 + vn_rst2)
    # offset (Pelgrom, the kit's coefficients are per device: a pair is sqrt(2) times)
    pc = kit.pelgrom()
    a_n, a_p = pc["sg13g2_lv_nmos_delvto_mm"], pc["sg13g2_lv_pmos_delvto_mm"]
    b_n = pc["sg13g2_lv_nmos_factuo_mm"]
    wl_in = s["MIN"].w_um * s["MIN"].l_um
    wl_lin = s["MLIN"].w_um * s["MLIN"].l_um
    off_in = math.sqrt(2) * a_n / math.sqrt(wl_in)
    off_beta = math.sqrt(2) * b_n / math.sqrt(wl_in) / gm_id
    off_latch = math.sqrt(2) * a_p / math.sqrt(wl_lin) / gain
    offset = math.sqrt(off_in ** 2 + off_beta ** 2 + off_latch ** 2)
    # strike: tail step for 71 fC on the whole, half and quarter capacitor
    steps = {n: Q_STRIKE / (ct / n) for n in (1, 2, 4)}
    # drain drop left when one of n slices is cut off by the strike
    # (the struck slice's capacitor keeps only what is left below V_s,f after the step)
    left = {}
    for n in (1, 2, 4):
        q_tail = (n - 1) / n * ct * vsf + ct / n * max(0.0, vsf - steps[n])
        allowed = q_tail / (2 * cp)
        c_eff = q_tail / vsf if vsf > 0 else 0.0
        left[n] = allowed if allowed <= vdd - vsf else vdd - 2 * cp * vdd / (c_eff + 2 * cp)
    t_int = 2 * cp * dv_dec / i_tail                                # to the latch turn-on
    return dict(cp=cp, ct=ct, vsf=vsf, gm_id0=gm_id0, gm_id=gm_id, i_tail=i_tail, t_int=t_int, dv_tail=dv_tail, dv_cm=dv_cm,
                dv_dec=dv_dec, gain=gain, gain_paper=gain_paper, e_pre=e_pre, e_latch=e_latch,
                c_rgate=c_rgate, energy=energy, noise=noise, vn_int=math.sqrt(vn_int2),
                off_in=off_in, off_beta=off_beta, off_latch=off_latch, offset=offset,
                steps=steps, left=left, lin_vt=p["lin_vt"])


def table(workroot: Path) -> str:
    rows = []
    for c, v, t in CORNERS:
        a = analyse(device_params(c, v, t, workroot), v, t)
        rows.append((f"{c} {v:g} V {t:g} C", a))
    f = lambda fmt, key, scale=1.0: [fmt.format(a[key] * scale) for _, a in rows]
    lines = ["| quantity | " + " | ".join(n for n, _ in rows) + " |",
             "|---|" + "---|" * len(rows)]

    def add(name, vals):
        lines.append(f"| {name} | " + " | ".join(vals) + " |")
    add("Cp per drain (fF)", f("{:.2f}", "cp", 1e15))
    add("of which the drain-gated reset gates (fF)", f("{:.2f}", "c_rgate", 1e15))
    add("C_tail, whole (fF)", f("{:.0f}", "ct", 1e15))
    add("input pair cut-off V_s,f (V)", f("{:.3f}", "vsf"))
    add("tail current I_t, all paths (uA)", f("{:.1f}", "i_tail", 1e6))
    add("gm/Id at Vs = 0 / at I_t/2 per side (1/V)", [f"{a['gm_id0']:.1f} / {a['gm_id']:.1f}" for _, a in rows])
    add("integration to latch turn-on 2 Cp dV/I_t (ps)", f("{:.0f}", "t_int", 1e12))
    add("drain drop the tail allows C_t V_s,f/2Cp (V)", f("{:.2f}", "dv_tail"))
    add("drain drop, rail-limited (V)", f("{:.2f}", "dv_cm"))
    add("latch PMOS turn-on |Vgs| at 0.5 uA (V)", f("{:.3f}", "lin_vt"))
    add("preamp gain at latch turn-on (V/V)", f("{:.1f}", "gain"))
    add("energy: drains / latch (fJ)",
        [f"{a['e_pre']*1e15:.1f} / {a['e_latch']*1e15:.1f}" for _, a in rows])
    add("**energy per comparison (fJ)**", f("{:.0f}", "energy", 1e15))
    add("**input-referred noise (mV rms)**", f("{:.2f}", "noise", 1e3))
    add("offset: pair Vt / pair beta / latch (mV)",
        [f"{a['off_in']*1e3:.1f} / {a['off_beta']*1e3:.1f} / {a['off_latch']*1e3:.1f}" for _, a in rows])
    add("**offset sigma (mV)**", f("{:.1f}", "offset", 1e3))
    add("tail step 71 fC on C_t, C_t/2, C_t/4 (V)",
        [" / ".join(f"{a['steps'][n]:.2f}" for n in (1, 2, 4)) for _, a in rows])
    add("drain drop left when struck: unhardened / one of 2 / one of 4 (V)",
        [" / ".join(f"{a['left'][n]:.2f}" for n in (1, 2, 4)) for _, a in rows])
    add("latch fires (drop left > turn-on): unhardened / two / four",
        [" / ".join("yes" if a["left"][n] > a["lin_vt"] else "NO" for n in (1, 2, 4)) for _, a in rows])
    return "\n".join(lines)


def write_doc(text: str, doc: Path = DOC) -> None:
    body = doc.read_text()
    new = re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), f"{BEGIN}\n{text}\n{END}", body, flags=re.S)
    doc.write_text(new)


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m kusplit.circuit.handcalc")
    ap.add_argument("--write", action="store_true", help="refresh the generated block of docs/hand-analysis.md")
    ap.add_argument("--workdir", default="build/hand")
    a = ap.parse_args(argv)
    text = table(Path(a.workdir))
    print(text)
    if a.write:
        write_doc(text)
        print(f"updated {DOC}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
