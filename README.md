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
kusplit bench [--full]            # decisions, then energy, noise, offset MC, strikes, decision
                                  # delay over corners; the highest clock at typical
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

The figures not yet met are on one list, `spec/unmet.yaml`, which CI and `kusplit check` print;
the tests of a row on it assert that the row still fails, every other row must pass.

Layout: the block is point symmetric (docs/layout.md): DRC 0 on the kit's full deck
(`--no_density`), LVS match, separation rule met, area 390.1 µm² (unhardened, two-path) and
396.4 µm² (four-path), and the extracted layouts have no systematic offset (trip points
0 ± 0.002 mV).  The tail switch M5 is a current limiter (1 µm / 0.3 µm in all;
docs/hand-analysis.md section 9).

Noise is measured with every device's noise (input pair, drain resets, latch input PMOS,
cross-coupled pairs, equaliser, output resets, tail, clock inverter), each sized by its own
`.noise` along the evaluation, from seeded samples (the same command gives the same decisions),
320 decisions per point, and graded by the 95 % upper bound of the fitted sigma
(docs/noise-bench.md; the datasheets list every point and each device's contribution).

Post-layout (Magic extraction), full grid (45 corners for energy and strike, 40-seed Monte Carlo
at three corners, transient noise at 12 points per variant; `docs/check-report.md`): offset
(40 seeds: rms 4.93 mV worst), strike (0.96 V at ss/1.08 V/−55 °C against 0.81 V) and area
pass.  **Energy FAILS at ff/1.32 V/125 °C: 151.5 fJ (two), 158.5 fJ (unhardened), 169.1 fJ
(four)** against 150 fJ (the four-path over 150 fJ at 10 of 45 points, all at 1.32 V) — the
extracted energy is 1.88–2.05× the schematic's 80–83 fJ there, wiring capacitance
(docs/layout.md).  **Noise FAILS at 5 (two,
unhardened) and 3 (four) of the 12 points, all at 125 °C**: the two-path's worst is
ff/1.2 V/125 °C, 0.580 mV [0.503, 0.674] (in CI); it is met at tt/1.32 V/125 °C (0.508 mV
[0.442, 0.588], impulse-sensitivity estimate 0.540 mV), typical and ff/1.32 V/−55 °C.
Compared, not graded (two-path, extracted): decision delay 642 ps at typical and 1.32 ns at
ss/1.08 V/−55 °C; highest clock deciding 1 mV at typical 0.736 GHz (the paper: 1 GHz); clock
input 32.9 fJ at typical.

Schematic, full grid: energy 83 fJ worst, offset (40 seeds) rms 5.2 mV worst, strike 1.08 V
worst — PASS; **noise FAILS at 10–11 of 12 points per variant (bounds 0.61–0.98 mV; worst
unhardened ff/1.32 V/125 °C, 0.839 mV [0.726, 0.978])**: the schematic has no wiring
capacitance on the drains and outputs, so it is noisier than the layout.

The sign-off redesign (issue 11) has not reached its targets (energy ≤ 135 fJ, every noise
bound ≤ 0.6 mV, area ≤ 320 µm²): what was tried and measured is in docs/hand-analysis.md
section 9 and docs/layout.md; `make` therefore ends with CHECK FAIL.
