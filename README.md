# kusplit

A single-event-transient (SET) tolerant **dynamic-bias latch-type comparator** on the open IHP SG13G2
kit, in three variants: unhardened, two-path and four-path. The customer's brief for kusplit and
the seed paper (A. Ash and J. Hu, "A Single-Event Transient (SET) Tolerant Dynamic Bias Comparator
in 65-nm CMOS") are the project's reference documents, kept beside the repository.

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
kusplit bench --post-layout --noise-every-variant
                                  # with transient noise at the same points for every variant
kusplit check [--post-layout]     # every measured figure against the frozen table
kusplit datasheet                 # docs/datasheet-<variant>.md with plots
kusplit all                       # the main job (what `make` runs): all of the above, short form
```

`python -m kusplit.signoff.separation GDS --sep 2.0` is the layout rule script on its own,
`python -m kusplit.circuit.handcalc` recomputes the hand analysis from the kit's device parameters,
and `python -m kusplit.sim.energysplit [--post-layout]` splits the energy by device group.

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

Circuit (comparator redesign I, docs/hand-analysis.md section 10): the output resets, the latch
equaliser and the tail-capacitor resets are gated by the preamplifier drains, each in two halves,
one on each drain; there is no clock inverter and no CLKB net; CLK drives only the drain resets
and the tail switches.

Layout: the block is point symmetric (docs/layout.md): DRC 0 on the kit's full deck
(`--no_density`), LVS match, separation rule met, area 339.5 µm² (unhardened), 389.8 µm²
(two-path) and 384.0 µm² (four-path), and the extracted layouts have no systematic offset (trip
points 0 ± 0.002 mV).

Noise is measured with every device's noise (input pair, drain resets, latch input PMOS,
cross-coupled pairs, equaliser, output resets, tail), each sized by its own `.noise` along the
evaluation, from seeded samples (the same command gives the same decisions), 320 decisions per
point, and graded by the 95 % upper bound of the fitted sigma (docs/noise-bench.md).

Post-layout (Magic extraction), the CI corners (typical and the four extremes; noise also at
tt/1.32 V/125 °C and ff/1.2 V/125 °C; docs/layout.md has every variant before and after the
redesign): strike row 0.862 V at ss/1.08 V/−55 °C against 0.81 V (the lowest over τ_f = 50 and
100 ps and 13 strike times, 0–600 ps: stricter than the brief's case), offset (10 seeds) and area
pass; the two-path noise passes at every CI point (worst 0.481 mV [0.419, 0.560] at
tt/1.32 V/125 °C).  **Energy FAILS at ff/1.32 V/125 °C: 159.0 fJ (two), 165.4 fJ (unhardened),
171.2 fJ (four)** against 150 fJ, more than before the redesign (151.5 / 158.5 / 169.1 fJ): the
drain-gated reset gates and the sizes the strike row needed put more on the drains than the
clock inverter took out.  **Noise FAILS for the unhardened variant at ff/1.2 V/125 °C** (0.541 mV
[0.469, 0.632]).  The full post-layout grid of the present layouts has not been run:
`docs/check-report.md` and the datasheets still show the full grid of 3d459ed (before the
redesign).  Compared, not graded (two-path, extracted): decision delay 697 ps at typical and
1.55 ns at ss/1.08 V/−55 °C; highest clock deciding 1 mV at typical 0.693 GHz (the paper: 1 GHz).

Schematic, CI corners: energy 93.1 fJ (two-path) at ff/1.32 V/125 °C, offset (10 seeds) 5.1 mV rms
worst, strike 1.08 V — PASS; **noise FAILS for the two-path variant at ss/1.08 V/125 °C
(0.633 mV [0.548, 0.743]) and tt/1.32 V/125 °C (0.627 [0.544, 0.730])**: the schematic has no
wiring capacitance on the drains and outputs, so it is noisier than the layout.  The planted
merged-tails fault is caught on the extracted netlist (at 3 of the 45 grid points when swept over
the strike times, 0.11 V lowest; 0.16 V in CI) but not on the schematic, where
one merged tail with these sizes still decides at every one of the 45 grid points.

Also on the list: the one-finger fault of the input device (a systematic offset under the 10 mV
limit, not caught), and the extracted latch nodes' reset residue (4.4–4.5 mV against the memory
check's 1 mV at ss/1.08 V/−55 °C; a 20 µV input against the previous 1 mV decision is still
decided right).  `make` therefore ends with CHECK FAIL.
