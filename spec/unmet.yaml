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
    measured: "ff/1.32 V/125 C: 151.5 fJ two-path, 158.5 fJ unhardened (also 150.9 at fs and 150.1 at tt, 1.32 V/125 C), 169.1 fJ four-path (over 150 fJ at 10 of 45 points, every one at 1.32 V); with M5 = 1 um / 0.3 um on the present layouts (limit 150 fJ; issue 11's 135 fJ target is passed at 10, 14 and 16 of 45 points)"
    since: "3e9c13c"
    owner: "issue 11 (sign-off redesign)"
  - row: noise
    netlist: post-layout
    measured: "95 % upper bound over 0.6 mV at 5 of 12 points (two-path), 5 (unhardened), 3 (four-path), all at 125 C; two-path worst ff/1.2 V/125 C: 0.580 mV [0.503, 0.674] (320 decisions; in CI), then sf/1.2 V 0.649, ff/1.32 V and sf/1.32 V 0.629, tt/1.2 V 0.618; unhardened worst ff/1.2 V/125 C 0.659 [0.572, 0.768], four-path ff/1.08 V/125 C 0.546 [0.473, 0.636]; met at tt/1.32 V/125 C (two-path 0.508 [0.442, 0.588], estimate 0.540) (limit 0.6 mV)"
    since: "noise bench with every device (issue 10)"
    owner: "issue 11 (sign-off redesign)"
  - row: noise
    netlist: schematic
    measured: "95 % upper bound over 0.6 mV at 11 of 12 points (unhardened, two-path) and 10 (four-path), bounds 0.609-0.978 mV; worst unhardened ff/1.32 V/125 C: 0.839 mV [0.726, 0.978]; two-path worst ff/1.32 V/125 C 0.738 [0.641, 0.862], at tt/1.32 V/125 C (in CI) 0.636 [0.552, 0.741], impulse-sensitivity estimate 0.677 mV, and at typical 0.530 [0.462, 0.616] (limit 0.6 mV)"
    since: "noise bench with every device (issue 10)"
    owner: "issue 11 (sign-off redesign)"
  - fault: mn1_finger
    measured: "not caught: one of the 8 fingers of MN1_0 dropped (12.5 % of its width) moves the 10-seed offset at typical to 8.86 mV rms (schematic, M5 1.5 um / 0.3 um), under the 10 mV limit; the same device at half its width (mn1_half, 20.3 mV) is caught. A systematic offset of one finger is a real defect the offset row cannot see at this limit: the row is not made stricter and the design is not weakened to catch it"
    since: "input pair 8 um in 1 um fingers (comparator redesign I)"
    owner: "Honest gates I (planted faults as patches)"
  - check: memory_x_extracted
    measured: "|XP - XM| at the end of the reset, input alternating +-1 mV, extracted layouts at ss/1.08 V/-55 C: 4.9 mV (unhardened), 4.4 mV (two-path), 4.5 mV (four-path) against the check's 1 mV (0.0 mV at ff/1.32 V/125 C; the schematic meets it at both points): the drain-gated equaliser is in weak inversion there. Its effect on the next decision is below 20 uV: with +-20 uV alternating every decision keeps the input's sign (tests/test_memory.py)"
    since: "drain-gated equaliser (comparator redesign I)"
    owner: "Comparator redesign II"
