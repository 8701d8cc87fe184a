# kusplit

A single-event-transient (SET) tolerant **dynamic-bias latch-type comparator** on the open IHP SG13G2
kit, in three variants: unhardened, two-path and four-path. The customer's brief is
`../shared/refs/brief.md`; the seed paper is listed in `../shared/refs/INDEX.md`.

## Set-up on a fresh machine

Needs the IHP kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`), ngspice 45, KLayout and Python 3.11 on PATH.

```
make         # main job: make the venv, generate, sign off and characterise all variants
make test    # the tests (CI runs this through .ci/run)
```

`make` creates `.venv/` and installs what the package imports (PyYAML, NumPy, Matplotlib, and the
`klayout` module that the kit's `run_drc.py` / `run_lvs.py` need). Generated views go to `build/`
(outside git).

## The flow, in folder order

| stage | where |
|---|---|
| kit facts (paths, corners, device names, limits) | `kusplit/kit.py` |
| specification (frozen table, brief's figure beside it) | `spec/comparator.yaml`, `kusplit/spec.py` |
| figures not yet met (the one list; CI and `kusplit check` print it) | `spec/unmet.yaml` |
| sizes, each with its reason | `kusplit/circuit/sizing.py` |
| netlist (three variants, SPICE subcircuit) | `kusplit/circuit/netlist.py` |
| layout (placement, routing) | `kusplit/layout/` |
| sign-off (DRC, LVS, separation rule, extraction) | `kusplit/signoff/` |
| benches (readable ngspice decks) and their runner | `benches/`, `kusplit/sim/` |
| noise: the model (every device, sized by its `.noise`), the seeded generator, one noise point | `kusplit/sim/noisemodel.py`, `noisegen.py`, `noisebench.py`, `noisepoint.py` |
| hand analysis, datasheets, reports | `docs/` |

## Commands

```
kusplit netlist --variant unhardened|two|four -o DIR [--form sim|lvs]
kusplit spec                      # the frozen table with the brief's figure beside each limit
kusplit layout --variant V -o DIR # the GDS (kit SG13_dev PCells, our placer and router)
kusplit signoff [--variant V]     # layout, kit DRC (full deck, --no_density), kit LVS,
                                  # tail-path separation rule, Magic extraction + device check
kusplit drc|lvs --variant V       # one sign-off step on a built layout
kusplit bench [--full]            # decisions, then energy, noise, offset MC, strikes over corners
kusplit bench --post-layout       # the same benches on the extracted layouts
kusplit check [--post-layout]     # every measured figure against the frozen table
kusplit datasheet                 # docs/datasheet-<variant>.md with plots
kusplit all                       # the main job (what `make` runs): all of the above, short form
```

`python -m kusplit.signoff.separation GDS --sep 2.0` is the layout rule script on its own, and
`python -m kusplit.circuit.handcalc` recomputes the hand analysis from the kit's device parameters.

## Extraction: Magic

Parasitics are extracted with **Magic** and the kit's own `ihp-sg13g2.magicrc` (flattened first,
`extract all`, `ext2spice` with every capacitance; `kusplit/signoff/pex.tcl`). Magic reads the
kit's extraction rules, runs in under a second on this block, is installed on the machine, and its
output is a netlist of the kit's model subcircuits that the benches simulate directly (they read
the port order from its `.subckt` line). `klayout-pex` would need a Python 3.12 environment of its
own. The extracted devices are checked against the schematic (count, W, L, dummies left out).

## Documents

- `docs/hand-analysis.md`: the hand analysis that froze `spec/comparator.yaml`.
- `docs/layout.md`: placement, separation rule, routing, measured layout figures.
- `docs/check-report.md`, `docs/datasheet-<variant>.md`: measured figures against the table.

## Status against the frozen table (measured, no limit moved)

Layout: the block is point symmetric (docs/layout.md): DRC 0 on the kit's full deck
(`--no_density`), LVS match, separation rule met, area 390.1 µm² for every variant, and the
extracted layouts have no systematic offset (trip points 0 ± 0.002 mV).

Post-layout (Magic extraction, CI corners: typical, ss/1.08 V/125 °C, ff/1.32 V/−55 °C,
ss/1.08 V/−55 °C, ff/1.32 V/125 °C, and tt/1.32 V/125 °C for noise): the signed-off two-path
comparator meets noise (0.44 mV worst, tt/1.32 V/125 °C, 96 decisions; 0.40–0.48 mV at
ff/fs/sf 1.32 V/125 °C with 200 decisions), offset (rms 3.5 mV, 10 seeds), strike (1.07 V at
ss/1.08 V/−55 °C) and area (390.1 µm²).  **Energy FAILS after extraction: 154.5 fJ (two),
162.3 fJ (unhardened), 166.1 fJ (four) at ff/1.32 V/125 °C** against 150 fJ (at ff/1.32 V/−55 °C:
139.6 / 145.8 / 150.4 fJ) — the layout adds 55–75 fJ of wiring to the schematic's 72–84 fJ; what
was tried and what is left: docs/layout.md.

Schematic, full grid (45 corners, 40-seed Monte Carlo at three corners, 400 decisions per noise
point): energy 84 fJ worst, offset rms 5.7 mV worst, strike 1.08 V worst — PASS; **noise FAILS:
0.685 mV at fs/1.32 V/125 °C (unhardened; 95 % interval 0.59–0.81 mV), and 0.52–0.63 mV at the
other 1.32 V/125 °C and ss/125 °C points** (the estimates scatter by ±15 % at 400 decisions): the
schematic carries no wiring capacitance on the preamplifier drains, which the extracted layout
has (9.5–11 fF per drain; docs/hand-analysis.md section 7), and the extracted layouts measure
0.28–0.46 mV.  The post-layout noise has been measured at the CI corners only; the post-layout
full grid is `kusplit bench --post-layout --full`.  `docs/check-report.md` and the datasheets carry
the numbers; `make` therefore ends with CHECK FAIL.
