"""IHP SG13G2 layout facts used by the generator, router and rule scripts (one place).

Layer numbers and rule values come from the kit's sg13g2_tech_mod.json and the messages of its
KLayout DRC deck (docs/layout.md lists the rule names).  All lengths are in micrometres.
"""
from __future__ import annotations

import os
from pathlib import Path

# GDS (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_LBL = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_LBL = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_LBL = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_LBL = (50, 25)
VIA4 = (66, 0)        # Via4 and Metal5: not used by the router (the tests' planted short)
METAL5 = (67, 0)
NWELL = (31, 0)

DBU = 0.001
GRID = 0.005          # manufacturing grid (the deck's *_Offgrid checks)


def snap(x: float) -> float:
    return round(round(x / GRID) * GRID, 4)


def snap_up(x: float) -> float:
    import math
    return round(math.ceil(x / GRID - 1e-6) * GRID, 4)


def snap_down(x: float) -> float:
    import math
    return round(math.floor(x / GRID + 1e-6) * GRID, 4)

# rules (um)
CNT = 0.16            # Cnt.a exact
CNT_SPACE = 0.18      # Cnt.b
CNT_ACT_ENC = 0.07    # Cnt.c
CNT_POLY_ENC = 0.07   # Cnt.d
CNT_POLY_ACT = 0.14   # Cnt.e
GAT_SPACE = 0.18      # Gat.b
GAT_ENDCAP = 0.18     # Gat.c
ACT_SPACE = 0.21      # Act.b
GAT_ACT = 0.07        # Gat.d poly to Activ
PSD_ACT_ENC = 0.18    # pSD.c
PSD_GATE = 0.30       # pSD.i (PFET gate enclosure) / pSD.j (space to NFET gate)
PSD_NACT_NW = 0.03    # pSD.d1 (pSD to N+Activ in NWell)
PSD_SPACE = 0.31      # pSD.b
NW_PTAP = 0.24        # NW.f
M1_W, M1_S, M1_AREA = 0.16, 0.18, 0.09
M1_CNT_ENDCAP = 0.05  # M1.c1: Metal1 end cap over a contact on one opposite pair of sides
M2_W, M2_S, M2_AREA = 0.20, 0.21, 0.144    # Metal2..Metal5 (Mn)
VIA = 0.19            # V1.a / V2.a exact
VIA_ENC = 0.005       # Mn.c (M1: 0.01, V1.c)
VIA_ENDCAP = 0.05     # V1.c1 / Mn.c1
PSD_PTAP_ENC = 0.03   # pSD.c1
NW_NTAP_ENC = 0.24    # NW.e
LU_TIE_MAX = 20.0     # LU.b
M2_PITCH = M2_W + M2_S          # 0.41: M2/M3 routing pitch

# geometry choices derived from the rules
TAP_W = CNT + 2 * CNT_ACT_ENC   # 0.30 wide tap/ring Activ and Metal1
TAP_CNT_PITCH = 0.50
GATE_PAD = 0.31                 # poly/M1 pad around a gate contact (poly encl 0.075, M1 encl Via1 0.06)
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


def klayout_tech_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: export PDK_ROOT to the folder that holds ihp-sg13g2")
    p = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not p.is_dir():
        raise RuntimeError(f"{p} not found: the ihp-sg13g2 kit under PDK_ROOT is incomplete")
    return p
