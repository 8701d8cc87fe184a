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
Nothing else draws a device. Taps and guard rings are drawn by hand (p-tap: Activ + pSD,
n-tap: Activ in the NWell), because the ptap1/ntap1 PCells extract as devices in LVS.
The tail capacitor MCT is an nmos PCell with S and D on VT<k> and gate on VDD, in fingers of the
width the sizing table gives (3 um, L = 2 um).

A unit (kusplit/layout/devices.py) is one PCell plus what the router needs: gate bars, gate
contacts, Via1 landings (router terminals), supply Metal1 to the ring; `rot` draws it rotated by
180 degrees (the kit PCells are point symmetric).  `abba()` is a matched pair sharing its source
with the drains in a common-centroid, mirror-swap order (`drain_order`); `latch_half()` is one
side of the latch PMOS stack in one PCell (input device and cross-coupled device sharing the
internal node X).

The drain-gated devices come in images: the output resets MN12 (gate DIM) and MN13 (DIP), the
equaliser halves MN14 (DIM) and MN14B (DIP), and the two halves of every tail reset, MN5R_k (DIM)
and MN5R_kB (DIP).  The one path of the unhardened variant is its own image and is drawn as two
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
  `MN12 MN14 dummy MN10/MN11 dummy' MN14B' MN13'` -- the latch NMOS pair interdigitated with
  dummies, the output resets and the equaliser halves, the DIM-gated devices on the left and their
  DIP-gated images on the right (MN12 and MN14 exchanged measured about 1.5 fJ more and more
  capacitance on XP).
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
  57 to 105, 157 to 227 fJ).  Two orders are routed (the plain one and reshuffle 7, the best of
  the first 200 after the improvement pass) and the cheaper is kept; the plain order alone failed
  to route the four-path block after the latch reset sizes changed.  For the drain-gated circuit
  the orders are 1 and 2, the best pair of 16 orders per variant.  Cost: a layout build takes
  30-60 s instead of 8-12 s.  Two things that did not help, measured: per-path clock inverters
  for the tail resets (the router's cost with the tail resets' CLKB terminals removed fell only
  from 52.1 to 50.0: CLKB's cost is in the latch rows), and moving the tail resets next to the
  tail switches (159-168 fJ, worse).
- Pins: CLK, INP, OUTP, VDD, VSS reach the left edge (Metal3 text on 30/25, pin box 30/2 on the
  edge); INN and OUTM, their images, the right edge (the self-image nets reach both edges, labelled
  on the left).  VS<k>/VT<k>, DIP, DIM, XP, XM carry labels (the benches probe them; the
  separation rule follows Metal1..Metal4).

## Measured (Magic extraction, kit DRC, kit LVS; energy bench at 1 mV)

Sizes of `kusplit/circuit/sizing.py` with M5 = 1 um / 0.3 um in all (docs/hand-analysis.md
section 9); full post-layout grid in docs/check-report.md.

| variant | W x H (um) = area (um^2) | trunks / ties | router | E ff/1.32 V/125 C / ff/1.32 V/-55 C / tt (fJ) | trip point (mV) | C of DIM / XP / OUTP / INP / CLKB, either side (fF) | path separations (um) | DRC | LVS |
|---|---|---|---|---|---|---|---|---|---|
| unhardened | 15.76 x 24.75 = **390.1** | 49 / 40 | 14.6 s | 158.5 / 143.2 / 117.4 | +0.002 | 9.99 / 5.62 / 6.04 / 8.64 / 12.87 | - | 0 | match |
| two | 15.76 x 24.75 = **390.1** | 49 / 36 | 14.1 s | 151.5 / 138.0 / 112.9 | -0.002 .. +0.002 | 9.51 / 5.00 / 5.71 / 7.47 / 11.09 | 0-1 12.98 | 0 | match |
| four | 15.76 x 25.15 = **396.4** | 73 / 56 | 10.7 s | 169.1 / 154.7 / 126.9 | -0.002 .. +0.002 | 12.05 / 5.23 / 6.45 / 9.84 / 13.60 | 0-1 2.02, 0-2 12.98, 0-3 13.99, 1-2 13.99, 1-3 12.98, 2-3 2.02 | 0 | match |

With the longer tail switches (0.25 um / 0.3 um per four-path slice) the four-path router took
another route: two more trunks, 0.4 um taller (390.1 -> 396.4 um^2), DIM/DIP 11.05 -> 12.05 fF
and INP/INN 12.13 -> 9.84 fF, and its energy at ff/1.32 V/125 C rose from 166.1 to 169.1 fJ
while the two-path fell from 154.5 to 151.5 and the unhardened from 162.3 to 158.5 fJ (same
layouts but for M5).  Before M5 changed (2 um / 0.13 um): 390.1 um^2 for every variant, energy at
ff/1.32 V/-55 C 145.8 / 139.6 / 150.4 fJ.

The latch NMOS row sets the width of all three variants, the rows of paths and latch PMOS their
height, so the bounding boxes of the unhardened and two-path variants are equal (the smaller
latch resets made the row 0.1 um wider: 387.6 -> 390.1 um^2); the four-path's bounding box is
0.2 um longer at each end (-0.23 .. 24.92 um against -0.03 .. 24.72 um).  Router: two cluster orders, each with its rip-up-and-reroute pass.
Before the point-symmetric layout (the same benches): area 276 / 388 / 391 um^2, energy at ff/1.32 V/-55 C 171 / 165 / 174 fJ with trip
points of +0.9 / -0.8 / +1.3 mV (so the 1 mV input sat between 0.1 and 1.9 mV beyond the trip
point; the energy rises by 15-20 fJ towards the trip point), struck two-path output 0.22 V at
ss/1.08 V/-55 C.

**Open: energy** (the figures of this paragraph are before the M5 change; the present ones are in
the table above and on spec/unmet.yaml).  After the router's rip-up-and-reroute pass and the smaller latch resets
(MLR 0.5 -> 0.3 um, MLEQ 0.5 -> 0.4 um; docs/hand-analysis.md section 7) the graded energy (1 mV
input, 1 mV beyond the trip point) at ff/1.32 V/-55 C is 145.8 fJ (unhardened, was 151.0),
139.6 fJ (two-path, was 146.0) and 150.4 fJ (four-path, was 167.2).  But the energy is highest at
**ff/1.32 V/125 C**, which the post-layout CI form did not run until now (the schematic full grid
has its worst energy there too): **154.5 fJ (two), 162.3 fJ (unhardened), 166.1 fJ (four)**
against 150 fJ, so the energy row fails after extraction for every variant, the signed-off
two-path comparator by 4.5 fJ (3 %).  It is not leakage (the static supply current there is
0.08-0.18 uA, under 1 fJ per cycle); the schematic rises alike from -55 to 125 C (72 -> 82 fJ,
two-path).  The CI corners now include ff/1.32 V/125 C.  The schematic takes 75-87 fJ there;
the layout adds 55-75 fJ.  The router's estimate splits the four-path wiring cost as CLKB 26 %
(its own capacitance and its coupling to XP/XM and OUTP/OUTM in the latch rows), the drains
19 %, the outputs 17 %, XP/XM 14 %, CLK 10 %.  Tried and measured, not kept: latch input PMOS
1 um (-5 fJ, but the struck two-path output at ss/1.08 V/-55 C fell to 0.59 V), latch
cross-coupled PMOS 0.6 um (-2.5 fJ, struck output 0.86 V: too little margin), drain resets
0.6 um (-1.6 fJ on a fixed layout, but the routing it led to cost more), 0.25 um latch PMOS
fingers (worse routing, 176 fJ), per-path clock inverters for the tail resets (see Routing).
What is left: a router that optimises globally (the spread over cluster orders shows that
better routings exist) and a latch row that puts CLKB's devices (clock inverter, output resets,
equaliser) next to each other.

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
