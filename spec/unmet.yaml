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
    measured: "ff/1.32 V/125 C: 159.0 fJ two-path, 165.4 fJ unhardened, 171.2 fJ four-path (CI corners, the drain-gated circuit of comparator redesign I; before it 151.5, 158.5 and 169.1 fJ). The drain-gated reset gates, the 8 um pair and the four output-reset halves put more on the drains than the clock inverter and CLKB took out: extracted two-path split drain resets 63.2 -> 95.2 fJ, latch 58.4 -> 63.2 fJ, clock inverter 29.5 -> 0 fJ (docs/hand-analysis.md section 10) (limit 150 fJ)"
    since: "3e9c13c"
    owner: "Comparator redesign II"
  - row: noise
    netlist: post-layout
    variants: [unhardened]
    measured: "unhardened ff/1.2 V/125 C: 0.541 mV [0.469, 0.632] (320 decisions; in CI); its other CI points and every CI point of the two-path (worst upper bound 0.560, tt/1.32 V/125 C) and four-path (0.549) variants are met; the full post-layout grid of the present layouts has not been run (limit 0.6 mV)"
    since: "noise bench with every device (issue 10)"
    owner: "Comparator sign-off"
  - row: noise
    netlist: schematic
    measured: "95 % upper bound over 0.6 mV for the two-path variant at ss/1.08 V/125 C: 0.633 mV [0.548, 0.743] and tt/1.32 V/125 C: 0.627 [0.544, 0.730] (320 decisions, in CI); met at typical (0.401 [0.350, 0.465]) and ff/1.32 V/-55 C (0.355 [0.309, 0.412]); unhardened and four-path at typical 0.426 [0.371, 0.495] and 0.444 [0.385, 0.515]. The schematic has no wiring on the drains and outputs and is noisier than the layout; its full grid has not been re-run for the present sizes (limit 0.6 mV)"
    since: "noise bench with every device (issue 10)"
    owner: "Comparator sign-off"
  - fault: mn1_finger
    measured: "not caught: one of the 8 fingers of MN1_0 dropped (12.5 % of its width) moves the 10-seed offset at typical to 8.88 mV rms (sigma 3.29, mean +8.32; schematic, the sizes of comparator redesign I), under the 10 mV limit; the same device at half its width (mn1_half, 20.4 mV) is caught. A systematic offset of one finger is a real defect the offset row cannot see at this limit: the row is not made stricter and the design is not weakened to catch it"
    since: "input pair 8 um in 1 um fingers (comparator redesign I)"
    owner: "Honest gates I (planted faults as patches)"
  - fault: merged
    measured: "not caught on the schematic: the two-path comparator with its tail nodes merged keeps its struck output at 1.079 V or more at ss/1.08 V/-55 C over the 26 strikes of the sweep (tau_f 50 and 100 ps, 0-600 ps) and at the rail at the other CI points (limit 0.81 V there); swept at all 45 grid points it fails at none (lowest 1.078 V, ff/1.08 V/125 C, td 150 ps, tau_f 50 ps). The schematic has no drain wiring: with the sizes the extracted layout needs for the strike row (tail capacitor 14 um, tail resets 1.8 um, equaliser L 0.26 um) one merged tail still pulls the drains far enough. The same fault on the extracted netlist (merged_extracted) is caught: it fails at 3 of the 45 points (ss/1.08 V/-55 C at 12 of 26 strikes, lowest 0.112 V at td 150 ps, tau_f 50 ps; ss/1.2 V/-55 C; ss/1.08 V/27 C), and in CI's post-layout form at ss/1.08 V/-55 C (0.16 V at td 100 ps, tau_f 100 ps). The design is not weakened to catch it"
    since: "comparator redesign I"
    owner: "Honest gates I (planted faults as patches)"
  - check: memory_x_extracted
    measured: "|XP - XM| at the end of the reset, input alternating +-1 mV, extracted layouts at ss/1.08 V/-55 C: 4.5 mV (unhardened), 4.4 mV (two-path), 4.5 mV (four-path) against the check's 1 mV (0.0 mV at ff/1.32 V/125 C; the schematic meets it at both points): the drain-gated equaliser is in weak inversion there. Its effect on the next decision is below 20 uV: with +1 mV and -20 uV alternating every decision keeps the input's sign (tests/test_memory.py)"
    since: "drain-gated equaliser (comparator redesign I)"
    owner: "Comparator redesign II"
