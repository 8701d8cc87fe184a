# Figures of the frozen table (spec/comparator.yaml) not yet met: the ONE list.
#
# Every entry names the graded row, the netlist it fails on (schematic or post-layout: the
# Magic extraction of the signed-off layout) and the figure measured when it was entered.
# `kusplit check` and CI (tests/conftest.py) print this list; the tests of a row on it assert
# that the row still FAILS (the day it passes, the entry must go), every other row must pass.
# No limit moves for an entry; no version tag is cut while the list holds one.
unmet:
  - row: energy
    netlist: post-layout
    measured: "154.5 fJ two-path, 162.3 fJ unhardened, 166.1 fJ four-path at ff/1.32 V/125 C (limit 150 fJ)"
    since: "3e9c13c"
    owner: "issue 11 (sign-off redesign)"
  - row: noise
    netlist: post-layout
    measured: "95 % upper bound over 0.6 mV at every 125 C point of every variant (0.603-1.01 mV); two-path worst at ff/1.2 V/125 C: fitted 0.826 mV [0.712, 0.976] (320 decisions), impulse-sensitivity estimate 0.784 mV; met at tt/1.2 V/27 C (0.558) and ff/1.32 V/-55 C (0.436); in CI (tt/1.32 V/125 C) 0.643 mV [0.559, 0.748], estimate 0.659 mV (limit 0.6 mV)"
    since: "noise bench with every device (issue 10)"
    owner: "issue 11 (sign-off redesign)"
  - row: noise
    netlist: schematic
    measured: "95 % upper bound over 0.6 mV at every 125 C point (0.66-1.30 mV) and at typical for every variant (0.62-0.67 mV); worst unhardened ff/1.2 V/125 C: fitted 1.099 mV [0.931, 1.303], impulse-sensitivity estimate 0.969 mV; two-path at tt/1.32 V/125 C 0.763 mV [0.663, 0.888], estimate 0.831 mV (limit 0.6 mV)"
    since: "noise bench with every device (issue 10)"
    owner: "issue 11 (sign-off redesign)"
