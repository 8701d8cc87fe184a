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
    measured: "two-path at tt/1.32 V/125 C: 95 % upper bound 0.74 mV (fitted 0.643 mV [0.575, 0.742], 320 decisions); impulse-sensitivity estimate 0.659 mV (limit 0.6 mV)"
    since: "noise bench with every device (issue 10)"
    owner: "issue 11 (sign-off redesign)"
  - row: noise
    netlist: schematic
    measured: "two-path at tt/1.32 V/125 C: fitted 0.763 mV [0.663, 0.888] (320 decisions); impulse-sensitivity estimate 0.831 mV (limit 0.6 mV)"
    since: "noise bench with every device (issue 10)"
    owner: "issue 11 (sign-off redesign)"
