# Layout of the comparator core (kusplit.layout, kusplit.signoff)

Generate, check and sign off one variant:

    python -m kusplit.layout --variant two -o build/layout/two            # GDS + JSON report
    python -m kusplit.signoff.separation build/layout/two/kusplit_two.gds --sep 2.0
    python -m kusplit.signoff.drc build/layout/two/kusplit_two.gds          # kit deck, --no_density
    python -m kusplit.signoff.lvs build/layout/two/kusplit_two.gds --variant two
    python -m kusplit.layout.render build/layout/two/kusplit_two.gds docs/layout-two.png --width 640

`kusplit.layout.build(variant, outdir, sep=2.0, fault=None) -> Path` is the library entry point.
The top cell is `kusplit_<variant>`, the same name as the LVS subcircuit.

## Why the block is point symmetric

A dynamic comparator turns any difference between its two sides into offset.  Measured on the
extracted two-path layout (offset bench, tt, the design with a clock inverter): 0.1 fF more on one
preamplifier drain moves the trip point by 0.5 mV, 0.1 fF more between a drain and CLK by 1.2 mV,
between an output and the inverted clock by 0.65 mV.  The layout before this one built each
matched cell point symmetric and mirrored the pair's wiring, and still extracted with 1-2 %
differences between the sides (pins on one edge, the clock inverter on one side, supply and clock
wiring) and a systematic offset of +1.2/-0.9/+1.3 mV (unhardened/two/four, tt) -- as large as the
1 mV input of the energy and strike benches.

The block is therefore laid out point symmetric as a whole: the rotation by 180 degrees about its
centre O = (c, Y) maps it onto itself with the two sides of every pair exchanged (INP/INN, DIM/DIP,
XP/XM, OUTP/OUTM) and the tail paths permuted (two: 0<->1; four: 0<->3, 1<->2; unhardened: its
one path onto itself).  The placer builds the lower half and the centre row; the upper half is the
same drawing rotated (`Canvas` with the rotation), its terminals on the image nets.  The router
commits every shape together with its image.  Result: the two sides of every pair extract with
equal capacitances to the last digit Magic prints, and the noise-free trip point of every variant
is 0 mV within the bench's resolution (+-0.002 mV) at every corner measured.  Tests:
`test_layout_is_point_symmetric` (XOR of every drawn layer with its rotation is empty, and a stray
shape is caught), `test_extracted_pairs_balanced` (0.5 %, 0.02 fF), and
`test_extracted_layout_has_no_systematic_offset`.

## Devices
Every transistor is the kit's `SG13_dev` `nmos`/`pmos` PCell (sg13_lv_nmos / sg13_lv_pmos),
instantiated through the pip `klayout` module with the kit's `sg13g2_pycell_lib` (read from
`$PDK_ROOT`, never copied), converted to a static cell with a fixed name (`nmos_w4_l0p13_ng8`).
Nothing else draws a device. Taps and guard rings are drawn shape by shape in kusplit/layout (p-tap: Activ + pSD,
n-tap: Activ in the NWell), because the ptap1/ntap1 PCells extract as devices in LVS.
The tail capacitor MCT is an nmos PCell with S and D on VT<k> and gate on VDD, in fingers of the
width the sizing table gives (3 um, L = 2 um).

A unit (kusplit/layout/devices.py) is one PCell plus what the router needs: gate bars, gate
contacts, Via1 landings (router terminals), supply Metal1 to the ring; `rot` draws it rotated by
180 degrees (the kit PCells are point symmetric).  `abba()` is a matched pair sharing its source
with the drains in a common-centroid, mirror-swap order (`drain_order`); `latch_half()` is one
side of the latch PMOS stack in one PCell (input device and cross-coupled device sharing the
internal node X).

The drain-gated devices come in images: the output-reset halves MN12 (OUTP, gate DIM) and MN13
(OUTM, gate DIP), MN13B (OUTM, gate DIM) and MN12B (OUTP, gate DIP), the equaliser halves MN14
(DIM) and MN14B (DIP), and the two halves of every tail reset, MN5R_k (DIM) and MN5R_kB (DIP).
The kit's PCell draws no contacts on a source/drain strip at widths between 0.15 and 0.3 um that
are an odd multiple of 5 nm (0.225 um: both terminals open, which DRC does not see and LVS does);
the unit adds a contact column there (`Unit._strip_contacts`, tested at 0.15, 0.225, 0.375 and
1 um).  The one path of the unhardened variant is its own image and is drawn as two
halves; its netlist already holds the reset as two halves (MN5R_0, MN5R_0B), which the lower and
upper half of the layout draw, and LVS and the extracted-device check add the other parallel
halves (pair, switch, capacitor) back into W.

## Placement (kusplit/layout/place.py, floorplan in kusplit/layout/__init__.py)
Rows from the bottom; every row centred on the vertical axis through O; the upper half is the
image of the lower half:

    unhardened  [path0/2]      / [latchP/2] / [latchN] / [latchP/2]' / [path0/2]'
    two         [path0]        / [latchP/2] / [latchN] / [latchP/2]' / [path1 = path0']
    four        [path0  path1] / [latchP/2] / [latchN] / [latchP/2]' / [path3' path2']

- A path group is its tail below its input-pair cell (`[dummy, MN1/MN2 abba, dummy]`, guard
  ring) in one tap ring; the pair faces the latch.  In the two- and four-path variants the tail
  is two rows: the capacitor, and above it a row of its own for `MN5R_k  MN5_k  MN5R_kB` (the
  reset halves at its ends, the DIP half rotated: unrotated at 0.15 um it broke M1.b at eight
  places), between the capacitor and the pair; the reset gates reach the pair's DIM/DIP trunks
  directly above them, and the pair's common source drops to the switch row below.  The
  unhardened lower half keeps one row, `MN5R_0  MCT/2  MN5_0  MCT/2`, its image holding MN5R_0B.
- latchP/2 (n-tap ring) holds one half of every latch PMOS and of the drain resets: MP3/MP4
  (shared source), MP6+MP8, MP7+MP9 (the two latch halves side by side at the middle, so that XP
  and XM stay short).
- latchN (p-tap ring) is the only self-image row, centred on O and point symmetric in itself:
  `MN12+MN13B  MN14  MN10/MN11  MN14B'  (MN13+MN12B)'` (primed: rotated).  The latch NMOS pair is
  interdigitated in the middle with the equaliser halves beside it; the output resets, four
  one-finger halves, stand at the row's ends where the pair's dummies stood (with the extra halves
  the row would otherwise be about 2 um wider, and it sets the block's width).  They are paired by
  gate, not by output: MN12 (OUTP) and MN13B (OUTM), both gated by DIM, share their VSS source in
  one PCell (OUTP VSS OUTM, one gate bar), and its image MN13 + MN12B is gated by DIP, so each
  drain reaches only its own end of the row.  Paired by output instead (OUTP's two halves in one
  PCell, the two gates contacted apart), both drains had to cross the row: two-path, extracted,
  16 cluster orders each, 160-165 fJ at ff/1.32 V/125 C against 154-158 fJ.  A third form, OUTP's
  pair of halves in a p-tap ring of its own beside the latch PMOS row (every net of the unit in
  the row beside it), measured 161.8-175.5 fJ over 16 orders, and at 9 of them the extracted two-path
  comparator did not decide 1 mV within the evaluation at ss/1.08 V/-55 C.  With the reset units
  next to the pair and the equaliser at the ends the energy was 3-4 fJ lower, but XP/XM took
  6-6.6 fF instead of 4.4-5.4 fF and the extracted two-path comparator did not decide 1 mV at
  ss/1.08 V/-55 C at 13 of 16 cluster orders (it did at every one in the kept order).
- Spacings: units by their per-layer extents (Activ 0.21, poly 0.18, Metal1 0.18, Via1 columns one
  Metal2 pitch); NMOS to PMOS group 0.56 (NWell 0.31 around the n-tap + NW.f 0.24); the two paths
  of a four-path row `gap()` apart, which includes the declared separation, joined by two p-tap
  bridges so that all p-tap rings form one VSS ring.
- Rings: walls merged per kind, contacts on a 0.5 um pitch along every wall (LU.b 20 um is far from
  binding).
- Where the tail resets go was chosen by the struck check, not by the energy (two-path, extracted,
  ff/1.32 V/125 C, median over cluster orders; the router's spread from one order to the next,
  about +-4 fJ, is larger than the differences): in the tail row with their gate bars away from
  the pair 153.6 fJ, facing it 150.8, with their gates on the pair's drain trunks 148.7 (but
  VT0-DIP 0.073 fF against VT0-DIM 0.007 fF: the halves exist to make a struck tail's coupling
  onto the drains common mode, and that placement undid it), one half at each end of the tail row
  151.5, in a row of their own 148, and with the common source dropped to that row 146.2 (kept;
  VS0 to DIM/DIP 0.63/0.63 fF, 1.09/0.63 before the drop).  The four-path's resets need a row of
  their own anyway (in the tail row the block was 18.5 um wide, 485 um^2).

## Minimum tail-path separation: default 2.0 um
`sep` is measured edge to edge between the Activ (diffusion and MOS-capacitor) areas of
different paths. Amusan et al. (IEEE TNS 53(6), 2006, "Charge collection and charge sharing in a
130 nm CMOS technology") show by 3-D TCAD and heavy-ion data that the charge collected by a
passive neighbour of a struck NMOS falls off with the drain-to-drain spacing but is still a
large fraction of the struck node's charge at about 1 um spacing in 130 nm bulk; charge sharing
is the mechanism that would let one strike upset two tail paths. We take 2 um, about twice the
largest spacing at which the paper reports substantial sharing, as the default; it is a parameter
(`--sep`) and the numbers above are from memory of the paper, not re-checked here (the library
search found no copy) -- verify before quoting.  The two paths of a four-path row sit at the rule;
every other pair of paths is on the other side of the latch, more than 10 um away (table).

## Routing (kusplit/layout/route.py, our own)
Three layers over the cells: every terminal (Via1 landing) gets a vertical Metal2 column to a
horizontal Metal3 trunk (one per net and cell, on a 0.205 um grid of levels over the cell from
ring wall to ring wall), the trunks of a net are joined by vertical Metal4 ties (a minimum spanning
tree; trunks grow along y to meet a tie, or a dogleg tie - trunk - tie), tap rings are reached by
a Via1 on their Metal1 and a short trunk.  Every shape is checked against what is drawn (Mn width
0.20, space 0.21, area 0.144: segments >= 0.76 um; Via2/Via3 0.19 with 0.05 end caps; same-net
shapes continue each other or keep the space) and against its own image.

- Symmetry: committing a shape on net N also commits its rotation on img(N).  A cluster that is its
  own image (a self-image net in latchN) gets a trunk on the centre line with an extent symmetric
  about c, or half its terminals on a trunk above and the image below; a trunk that is its own
  image grows alike on both sides of the axis.
- Cost: each choice minimises the estimated capacitance it adds (Magic's sidewall model
  k/(gap - 0.04 um) plus the wire's own capacitance), weighted by what a femtofarad between the two
  nets costs in energy, measured on an extracted layout of the drain-gated circuit (1 fF added to
  both sides of every pair alike, energy bench at ff/1.32 V/125 C): a drain against an output or
  a latch node 2.3-2.4, two outputs 2.3, a common source against an output or a latch node
  1.5-1.6, a drain against CLK 1.5 and against the tail node 1.1 (the tail rises while the
  drains fall), a drain or an output to ground 0.8-0.9, the tail node to ground almost nothing
  (its capacitor dwarfs 1 fF).  The common sources VS<k> and the tail nodes VT<k> are separate
  classes (a drain against VS costs 0.04, against VT 1.07); re-measuring the table for the new
  circuit alone took the first two-path build from 158.7 to 150.6 fJ.
- Order: clusters with most terminals first; nets that cross the block are tied first.  A
  cluster without a free level, or a net without a tie, goes to the front and the job is routed
  again (deterministic).  A connectivity check (columns to terminals and trunks, ties to trunks)
  rejects a routing that leaves a net in parts.
- Rip-up and reroute (`Router.improve`, two passes): the greedy pass routes the first nets blind
  to the later ones.  Afterwards each net (with its image) is taken out and routed again with
  everything else in place; the change is kept only if the estimated cost falls and the
  connectivity check passes.  Four-path, plain order: cost 66.4 -> 52.1, extracted energy
  167.2 -> 153.8 fJ at ff/1.32 V/-55 C (two-path 46.4 -> 45.0, unhardened 52.3 -> 50.2).
- Cluster orders: the outcome depends strongly on the order (four-path, 200 greedy orders: cost
  57 to 105, 157 to 227 fJ; the router's cost tracks the extracted energy with r = 0.8-0.9, about
  1 fJ per unit of cost at ff/1.32 V/125 C, two-path).  Three orders are routed, each with its
  rip-up-and-reroute pass, and the cheapest is kept: 7, 27 and 33 (`ROUTE_SEEDS`).  They were
  chosen on the layout with the four output-reset halves before the equaliser was lengthened: the
  costs of the first 64 orders were 35.6-46 (two-path; orders 19, 25 and 50 do not route it),
  42.9-63 (four-path) and 44.7-55 (unhardened); of the cheapest six to eight per variant,
  extracted, order 7 gave the two-path its least energy at ff/1.32 V/125 C, order 27 the four-path
  and order 33 the unhardened one (spreads of 3.5, 3.2 and 4.0 fJ), and each is the cheapest of
  the three for its own variant.  The sweep was not re-run for the present sizes.  A layout build
  takes 15-40 s.  Two things that did not help the earlier circuit, measured: per-path clock
  inverters for the tail resets (the router's cost fell only from 52.1 to 50.0), and moving the
  tail resets next to the tail switches (159-168 fJ, worse).
- Pins: CLK, INP, OUTP, VDD, VSS reach the left edge (Metal3 text on 30/25, pin box 30/2 on the
  edge); INN and OUTM, their images, the right edge (the self-image nets reach both edges, labelled
  on the left).  VS<k>/VT<k>, DIP, DIM, XP, XM carry labels (the benches probe them; the
  separation rule follows Metal1..Metal4).

## Measured (Magic extraction, kit DRC, kit LVS; energy bench at 1 mV)

The drain-gated circuit (comparator redesign I), sizes of `kusplit/circuit/sizing.py` at commit
179590d; made by `kusplit signoff --build B` and `kusplit bench --post-layout --noise-every-variant
--build B` (the post-layout CI form with transient noise for every variant), and
`python -m kusplit.sim.energysplit --post-layout --build B`.

| variant | W x H (um) = area (um^2) | trunks / ties | router | C of DIM / XP / OUTP / INP / CLK, either side (fF) | path separations (um) | DRC | LVS |
|---|---|---|---|---|---|---|---|
| unhardened | 12.28 x 27.65 = **339.5** | 46 / 38 | 13.7 s | 11.59 / 5.56 / 6.60 / 7.09 / 13.79 | - | 0 | match |
| two | 12.28 x 31.74 = **389.8** | 44 / 32 | 13.2 s | 10.71 / 4.91 / 6.68 / 6.58 / 9.21 | 0-1 12.98 | 0 | match |
| four | 12.39 x 30.99 = **384.0** | 64 / 48 | 20.9 s | 15.82 / 5.10 / 6.40 / 12.98 / 12.42 | 0-1 2.26, 0-2 12.98, 0-3 13.47, 1-2 13.47, 1-3 12.98, 2-3 2.26 | 0 | match |

Before (3d459ed, clocked resets with a clock inverter): 390.1 / 390.1 / 396.4 um^2; C of DIM /
XP / OUTP / INP 9.99 / 5.62 / 6.04 / 8.64 fF (unhardened), 9.51 / 5.00 / 5.71 / 7.47 (two),
12.05 / 5.23 / 6.45 / 9.84 (four), and CLKB 11-14 fF, a net that is gone.  Every noise-free trip
point is 0 +- 0.002 mV at the four points measured, before and after.

Post-layout CI corners, before (3d459ed, the same command on its build) and after:

| variant | energy (fJ): tt/1.2 V/27 C / ss/1.08 V/125 C / ff/1.32 V/-55 C / ss/1.08 V/-55 C / ff/1.32 V/125 C |
|---|---|
| unhardened, before | 117.4 / 95.6 / 143.2 / 87.2 / 158.5 |
| unhardened, after | 117.5 / 95.8 / 144.5 / 86.6 / **165.4** |
| two, before | 112.9 / 91.6 / 138.0 / 84.6 / 151.5 |
| two, after | 112.6 / 91.4 / 139.1 / 82.6 / **159.0** |
| four, before | 126.9 / 103.2 / 154.7 / 95.4 / 169.1 |
| four, after | 121.2 / 98.2 / 150.0 / 89.2 / **171.2** |

| variant | noise (mV) [95 % interval], 320 decisions: tt/1.2 V/27 C / ss/1.08 V/125 C / tt/1.32 V/125 C / ff/1.2 V/125 C |
|---|---|
| unhardened, before | 0.383 [0.333, 0.444] / 0.491 [0.428, 0.571] / 0.509 [0.444, 0.591] / 0.659 [0.572, 0.768] |
| unhardened, after | 0.291 [0.253, 0.337] / 0.434 [0.377, 0.507] / 0.403 [0.351, 0.468] / **0.541 [0.469, 0.632]** |
| two, before | 0.393 [0.343, 0.456] / 0.475 [0.412, 0.554] / 0.499 [0.434, 0.578] / 0.580 [0.503, 0.674] |
| two, after | 0.378 [0.328, 0.440] / 0.401 [0.349, 0.466] / 0.481 [0.419, 0.560] / 0.422 [0.368, 0.490] |
| four, before | 0.366 [0.318, 0.426] / 0.385 [0.333, 0.451] / 0.477 [0.414, 0.555] / 0.519 [0.452, 0.604] |
| four, after | 0.291 [0.253, 0.339] / 0.438 [0.380, 0.514] / 0.456 [0.393, 0.536] / 0.470 [0.407, 0.549] |

| variant | offset, 10 seeds at tt (mV rms) | decision delay ss/1.08 V/-55 C / tt (ps) | highest clock deciding 1 mV, tt (GHz) | struck output, ss/1.08 V/-55 C, start, tau_f 100 ps (V) |
|---|---|---|---|---|
| unhardened, before | 6.38 | 1360 / 671 | 0.709 | -0.101 |
| unhardened, after | 3.21 | 1535 / 706 | 0.684 | 0.851 |
| two, before | 6.34 | 1316 / 642 | 0.736 | 0.960 |
| two, after | 6.27 | 1551 / 697 | 0.693 | 0.907 |
| four, before | 3.89 | 1400 / 714 | 0.670 | 1.069 |
| four, after | 2.62 | 1571 / 727 | 0.666 | 1.063 |

Strike row (two-path, the lowest winning output over tau_f 50 and 100 ps and 13 strike times
0-600 ps at ss/1.08 V/-55 C, the start elsewhere; limit 0.75 VDD = 0.81 V there): **0.862 V**
(tau_f 50 ps at the start; 0.907 V at tau_f 100 ps), every other CI point at the rail.  Before:
0.895 V at tau_f 50 ps and 0.959 V at tau_f 100 ps at the start (measured on 3d459ed when this redesign was planned; the
sweep did not exist).  Offset, 40 seeds at tt, extracted: 3.68 / 5.05 / 4.38 mV rms
(unhardened / two / four; 5.12 mV two-path before).  The energy row fails after extraction for
every variant, by more than before (docs/hand-analysis.md section 10 says where it went); the
noise row now holds at every CI point of the two- and four-path variants, and fails for the
unhardened one at ff/1.2 V/125 C (upper bound 0.632 mV): both on `spec/unmet.yaml`.  The
decision at ss/1.08 V/-55 C is 0.2 ns slower: the outputs are held until both drains are below
the NMOS threshold.  The full post-layout grid of these layouts has not been run (the sign-off
issue's).

## Floorplans tried for the sign-off redesign (issue 11), measured and not kept

The issue asked for 135 fJ and 320 um^2 after extraction.  Three floorplans and several changes
to the present one were built with the same placer, router and sign-off (every layout below:
kit DRC 0, LVS match), extracted with Magic and simulated (two-path; energy at ff/1.32 V/125 C,
1 mV; struck winning output at ss/1.08 V/-55 C, limit 0.81 V; capacitance of each net from the
extraction, both sides of every pair equal).  Sizes and the resulting noise are in
docs/hand-analysis.md section 9.

| floorplan | area (um^2) | DIM / OUTP / XP / CLKB / INP (fF) | energy (fJ) | struck (V) |
|---|---|---|---|---|
| present (paths above and below a compact latch) | 390 | 9.5 / 5.7 / 5.0 / 11.1 / 7.6 | 154.5 | 1.07 |
| present, latch PMOS stacks whole per row (X inside the PCell but for the equaliser), tail reset beside the pair | 400 | 7.4 / 5.3 / 4.3 / 10.4 / 7.6 | 146.3 | 0.72 |
| as above, clock inverter NMOS beside the tail resets, latch NMOS row without it | 330 | - | 149.5 | 1.00 |
| slices side by side through the block's centre at the separation, latch halves above and below | 331 | 12.4 / 12.0 / 10.2 / 11.0 / 7.0 | 197.1 | 0.00 |
| latch as a column between the slices, a free channel through it for the crossing nets | 387 | 14.2 / 13.4 / 6.8 / 15.8 / 14.1 | 213.8 | -0.02 |

(The last two rows used the larger sizes of the exploration, 10 um input pair and 12 um x 2 um
tail capacitor; the area figures are those layouts'.)  Splitting the latch into two halves
about the centre, so that the slices can sit side by side, makes the cross-coupled nets and X
cross the whole block; a latch column between the slices makes the inputs, the clock and the
output pins cross it instead (the output pin trunk ran 10 um beside INP: 3.8 fF between them).
The compact latch between the two slices, as today, gave the least switching-net wiring of the
floorplans built.  Inside it, whole latch stacks and the tail reset beside the pair cut the
drains and CLKB by 2 fF and 0.7 fF, and the clock NMOS beside the tail resets made the latch row
(the widest) 3 um narrower: 330 um^2 for the two-path and unhardened variants.  None of these
was kept: with the sizes that keep the strike row (a large tail capacitor and tail current),
the four-path variant measured 398-446 um^2 and up to 182 fJ, and the equaliser, which these
layouts need for the noise (docs/hand-analysis.md section 9), brings X's wiring back.  The
signed-off layouts are the present ones; the sizes changed only in M5 (section 9).

## Planted faults (tests/test_layout.py)
- `fault='caps_inside'` (two-path): a tail capacitor of path 1 drawn beside that of path 0 -> the
  separation rule fails, and a tap ring holds two paths.
- Two Metal1 bars 0.10 um apart added -> DRC reports M1.b.
- The OUTP pin trunk joined to the OUTM pin trunk by a Via3/Metal4/Via4 stack on each and a
  Metal5 bridge, which touches no other net -> LVS mismatch naming OUTP/OUTM (merged net
  OUTM,OUTP).  (The vertical Metal3 bar at the OUTP pin used before met only OUTP in the present
  layout, and LVS rightly passed it.)
- OUTM pin trunk cut in the middle -> LVS mismatch naming OUTM.
- `fault='missize'`: MN5R_0 drawn 1.5x wide -> LVS mismatch naming MN5R_0 itself (not its DIP
  twin MN5R_0B).
- 0.5 fF more on DIM in the extracted netlist -> the pair balance check names DIM/DIP.
- A stray Metal2 shape -> the symmetry check names Metal2.

Other checks: area <= the frozen limit; every pin label on a pin box on the block's edge; every
device Activ inside a tap ring, no ring hole holding two paths, every path in one; equal wiring of
the two sides of every pair.  GDS output is byte-identical for identical inputs
(`gds2_write_timestamps = False`, fixed cell names; checked by a test).

PNG legend: green Activ, red poly, blue Metal1, purple hatched Metal2, orange hatched Metal3,
cyan hatched Metal4, light green NWell, yellow pSD.

![two-path layout](layout-two.png)
![unhardened](layout-unhardened.png)
![four-path](layout-four.png)
