# mixer_core layout

The core is drawn by a Magic script, layout/mixer_core.tcl, which `make layout` runs from the project's root:

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/mixer_core.tcl

Magic writes build/layout/mixer_core_magic.gds (the folder is $LAYOUT_OUT), which holds mixer_unit too. Magic
leaves EXTBlock (111/0) off its rppd resistors, so layout/extblock.py adds it and writes build/layout/mixer_core.gds,
the layout that sign-off reads (signoff/mixer_core.toml). The script's coordinates are in um. `python3 layout/plot.py` draws layout/mixer_core.png from it,
and `python3 layout/feeds.py` measures the LO and RF feeds on it.

## Floor plan

Sixteen units sit in the 4 x 4 map of netlist/mixer_core.spice (rows r1 to r4 from the top, slices 8 4 2 8 / 1 8 8 4
/ 4 8 8 D / 8 2 4 8), point-symmetric about the array's centre, which is the layout's origin. Every unit is placed
alike (none turned or mirrored), so every device points the same way. The dummy r3c4 is tied as in the netlist:
collectors to vcc, RF pads and steer to vrf, LO pads to vquad, vtail to gnd.

A unit is 40.2 x 23.8 um on a 40.6 x 24.1 um pitch. The quad Q6 Q7 Q8 Q9 is on top, Q11 Q1 Q3 Q4 Q2 Q10 below it,
then the tail Q5 over R5 on the axis, flanked by the stacks of R1/R3 and R2/R4. The npn13G2 devices are the kit's
own cell read from sg13g2_pr.gds, and the rppd resistors come from Magic's generator with 'bar 0'. We draw the right
half once and mirror it onto the left with p and n exchanged, so quad_p and quad_n, the RF pair, the bypass pair and
the neutralisers are mirror images. Substrate ties (ptap1) sit beside R5 on its ground head.

| Layer | Holds |
|---|---|
| Metal1, Metal2 | the unit's own wiring, with a Metal2 track per unit net |
| Metal3 | the unit's pins: stubs for steer, vtail and gnd, pads for lop, lon, rfp and rfm, and the emitter jumpers |
| Metal4 | the quiet row tracks (steer0 to steer3, vtail, gnd), the feeds' second branches, the IF buses |
| Metal5 | the IF columns, the feeds' junctions, the spine |
| TopMetal1 | the feeds' first branches, the shield between rows |
| TopMetal2 | the feeds' trunks, the shield between rows |

The quiet ports come in on the spine, one Metal5 line each over the right part of column 4 (vquad, vrf, steer0 to
steer3 and vtail 0.6 um wide, gnd and vcc 3 um), 4.9 um clear of that column's ifmn line. steer0 to steer3, vtail
and gnd run over every row on Metal4. vrf and vquad only reach the dummy.

The IF takes a 2 um Metal5 line per phase over each column (ifp 1.5 um left of the unit's axis, ifn 1.5 um right),
3 um Metal4 buses under the array, and the loads as four 15 um fingers interdigitated A B A B (A = ifmp), two
fingers to a load. ifmp and ifmn are mirror images about the core's axis but for the heights of their two buses.
Each net has the same drawn metal (4 columns of 103.0 um, a bus of 123.8 um, drops of 8.6 and 13.1 um), and the
path from a unit's pin to its load differs by 0.8 um between the phases, since the unit's ifp and ifn tracks lie
0.8 um apart.

| Port | Layer | Where |
|---|---|---|
| lop, lon | TopMetal2 | left edge (x = -81.2 um), one piece per row |
| rfp, rfm | TopMetal2 | right edge (x = +81.2 um), one piece per row |
| vquad, vrf, steer0 to steer3, vtail, gnd, vcc | Metal5 | top ends of the spine lines |
| ifmp, ifmn | Metal5 | bottom edge, on the inner fingers' drops |

lop, lon, rfp and rfm are drawn once per row and listed as `joined`, so the front end joins the four rows at the
edge. The LO buffer belongs beside the left edge and the LNA beside the right one.

## LO and RF feeds

Each row has its own tree for each phase. The trunk runs on TopMetal2 from the core's edge to the row's middle,
where nine TopVia2 cuts (x = -8.8 to +8.8 um) take it down onto the first branch on TopMetal1. The first branch ends
over the gaps between columns 1 and 2 and between 3 and 4 (x = -40.6 and +40.6 um). There a junction, TopVia1 and
Via4 rows on one Metal5 pad, drops to the second branch on Metal4, which runs over the pads of the two units either
side and lands on each through a Via3 array. So every unit of a phase sees the same path from the edge, and the
paths of the four phases differ only by the short Metal5 jogs in their junctions (lop 144.0, lon 142.4, rfp 144.9,
rfm 143.3 um). In r3 the branch towards the dummy stops short of it, because the dummy's pads carry its own ties.

The pads are Metal3 rectangles 5.9 um wide across the unit's axis, each over its own Metal2 track, which it meets
through a row of 13 Via2 cuts. The rfp pad has two legs down either side of the steer stub, and its Via3 land on
the legs. lop and lon run side by side as a pair (3 um lines 2 um apart, the TopMetal2 minimum), and rfp and rfm
the same way. From the top of a row down the order is lop, lon, rfm, rfp and then a gnd shield on both top metals,
tied to the row's gnd track at x = -30, -10, 10 and 30 um. So the only LO line beside an RF line is lon beside rfm,
which the LNA holds on a decoupled node, and no LO line runs beside rfp. With the rows 4 um apart and no shield,
lop coupled 14 fF into the next row's rfp (`signoff extract signoff/mixer_core.toml mixer_core`).

| Net | TopMetal band | Metal4 branch | Metal3 pad | Metal2 track |
|---|---|---|---|---|
| lop | 19.2 to 22.2 | 18.0 to 19.6 | 17.0 to 20.7 | 17.2 |
| lon | 14.2 to 17.2 | 14.6 to 16.2 | 14.35 to 16.7 | 16.4 |
| rfm | 9.1 to 12.1 | 11.0 to 12.6 | 10.95 to 13.95 | 11.2 |
| rfp | 4.1 to 7.1 | 7.55 to 9.15 | 10.1 to 10.7, legs from 7.3 | 10.45 |
| gnd shield | 0.1 to 2.1 | | | |

The heights are in um above the row's bottom edge.

### Series R and L per phase

The core's extraction holds capacitance only, so the front end must put each phase's feed in series ahead of the
core's port as the R and L below. `python3 layout/feeds.py` follows every tree on build/layout/mixer_core.gds from
its label to its leaves, checks that all units of a phase see the same length, and prints these tables. A segment's
R is the sheet resistance times its centre-line length over its width, or the cut resistance over the number of
cuts. Its share of the phase is that R over the number of segments that carry the phase in parallel: 4 trunks, 8
first-branch arms and junctions, 15 second-branch arms and leaves (the dummy takes none). L is 0.5 pH per um of
centre line, shared the same way. The vertical via stacks are left out of L, and so is the coupling within a pair,
which makes the pair's differential inductance smaller than these figures. The rows are taken as equally loaded,
though r3 drives three units.

The sheet and cut resistances are those of the kit's Magic extraction rules
($PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech):

| Layer | Typical | High-resistance corner |
|---|---|---|
| TopMetal2 | 0.011 ohm/sq | 0.015 ohm/sq |
| TopMetal1 | 0.018 ohm/sq | 0.021 ohm/sq |
| Metal4, Metal5 | 0.088 ohm/sq | 0.103 ohm/sq |
| TopVia2 | 1.1 ohm per cut | 2.2 ohm per cut |
| TopVia1 | 2.2 ohm per cut | 4 ohm per cut |
| Via3, Via4 | 9 ohm per cut | 20 ohm per cut |

| Phase | Path (um) | R typical (ohm) | R high corner (ohm) | L (pH) |
|---|---|---|---|---|
| lop | 144.0 | 0.279 | 0.427 | 13.5 |
| lon | 142.4 | 0.276 | 0.423 | 13.4 |
| rfp | 144.9 | 0.286 | 0.440 | 13.5 |
| rfm | 143.3 | 0.278 | 0.425 | 13.4 |

The trunk alone gives 10.2 pH of each phase's L, since the row's middle lies 81.2 um from the edge. That length is
set by the floor plan. Inside the unit each pad meets its Metal2 track through 13 Via2 cuts, about 0.7 ohm per unit
(0.05 ohm per phase with the units in parallel), ahead of the Metal2 tracks to the bases.

lop:

| Segment | Layer | Width (um) | Length (um) | In parallel | R each (mohm) | R (mohm) | L (pH) |
|---|---|---|---|---|---|---|---|
| trunk | TopMetal2 | 3.00 | 81.2 | 4 | 298 | 74.4 | 10.15 |
| trunk to first branch | TopVia2 (9 cuts) |  |  | 4 | 122 | 30.6 | 0.00 |
| first branch | TopMetal1 | 3.00 | 40.6 | 8 | 244 | 30.5 | 2.54 |
| junction | TopVia1 (15), Metal5, Via4 (36) | 4.80 | 1.9 | 8 | 432 | 53.9 | 0.12 |
| second branch | Metal4 | 1.60 | 20.3 | 15 | 1116 | 74.4 | 0.68 |
| leaf | Via3 (39 cuts) |  |  | 15 | 231 | 15.4 | 0.00 |
| total | | | | | | 279 | 13.5 |

lon:

| Segment | Layer | Width (um) | Length (um) | In parallel | R each (mohm) | R (mohm) | L (pH) |
|---|---|---|---|---|---|---|---|
| trunk | TopMetal2 | 3.00 | 81.2 | 4 | 298 | 74.4 | 10.15 |
| trunk to first branch | TopVia2 (9 cuts) |  |  | 4 | 122 | 30.6 | 0.00 |
| first branch | TopMetal1 | 3.00 | 40.6 | 8 | 244 | 30.5 | 2.54 |
| junction | TopVia1 (15), Metal5, Via4 (36) | 4.80 | 0.3 | 8 | 402 | 50.3 | 0.02 |
| second branch | Metal4 | 1.60 | 20.3 | 15 | 1116 | 74.4 | 0.68 |
| leaf | Via3 (39 cuts) |  |  | 15 | 231 | 15.4 | 0.00 |
| total | | | | | | 276 | 13.4 |

rfp:

| Segment | Layer | Width (um) | Length (um) | In parallel | R each (mohm) | R (mohm) | L (pH) |
|---|---|---|---|---|---|---|---|
| trunk | TopMetal2 | 3.00 | 81.2 | 4 | 298 | 74.4 | 10.15 |
| trunk to first branch | TopVia2 (9 cuts) |  |  | 4 | 122 | 30.6 | 0.00 |
| first branch | TopMetal1 | 3.00 | 40.6 | 8 | 244 | 30.5 | 2.54 |
| junction | TopVia1 (15), Metal5, Via4 (36) | 4.80 | 2.8 | 8 | 447 | 55.9 | 0.17 |
| second branch | Metal4 | 1.60 | 20.3 | 15 | 1116 | 74.4 | 0.68 |
| leaf | Via3 (30 cuts) |  |  | 15 | 300 | 20.0 | 0.00 |
| total | | | | | | 286 | 13.5 |

rfm:

| Segment | Layer | Width (um) | Length (um) | In parallel | R each (mohm) | R (mohm) | L (pH) |
|---|---|---|---|---|---|---|---|
| trunk | TopMetal2 | 3.00 | 81.2 | 4 | 298 | 74.4 | 10.15 |
| trunk to first branch | TopVia2 (9 cuts) |  |  | 4 | 122 | 30.6 | 0.00 |
| first branch | TopMetal1 | 3.00 | 40.6 | 8 | 244 | 30.5 | 2.54 |
| junction | TopVia1 (15), Metal5, Via4 (36) | 4.80 | 1.2 | 8 | 419 | 52.3 | 0.07 |
| second branch | Metal4 | 1.60 | 20.3 | 15 | 1116 | 74.4 | 0.68 |
| leaf | Via3 (39 cuts) |  |  | 15 | 231 | 15.4 | 0.00 |
| total | | | | | | 278 | 13.4 |

A junction's width is that of its Metal5 pad, and its length is the pad's jog from the TopVia1 rows to the Via4 rows.

### Wiring capacitance

The feeds' capacitance is in the extracted core that the front end simulates. After `signoff extract
signoff/mixer_core.toml mixer_core`, `python3 layout/feeds.py` lists it from build/extracted/mixer_core.spice:

| Net | Wiring C (fF) | to gnd | to lop | to lon | to rfp | to rfm | to ifmp | to ifmn |
|---|---|---|---|---|---|---|---|---|
| lop | 278 | 85.2 |  | 94.5 | 0.3 | 1.8 | 18.0 | 16.2 |
| lon | 239 | 38.8 | 94.5 |  | 1.3 | 55.2 | 13.1 | 13.1 |
| rfp | 387 | 82.4 | 0.3 | 1.3 |  | 134.5 | 13.8 | 13.5 |
| rfm | 313 | 44.1 | 1.8 | 55.2 | 134.5 |  | 13.4 | 13.3 |

Most of it lies inside the units. The Metal4 second branches sit low over the units' wiring, so their width costs
capacitance fast. Drawn 2.9 um wide instead of 1.6 um, they gave each phase 75 to 82 fF more for 0.05 ohm less
(the same two commands).

## Results

| Check | Command | Result |
|---|---|---|
| DRC | `signoff run signoff/mixer_core.toml --only drc,lvs,faults -j 2` | zero errors (KLayout, the kit's deck and its maximal rules) |
| LVS | same run | 258 devices and 15 ports match (176 npn13G2, 80 unit rppd, the two loads as two fingers each) |
| Planted fault | same run | layout_lo_crossed caught by lvs |
| Area | same run (mixer_core.area_um2) | 162.4 x 110.2 um = 17,896 um2 (bounding box) |
| Wiring capacitance | `signoff run signoff/mixer_core.toml --only pex -j 2` (mixer_core.wiring_fF) | 2147 fF |

Each run follows `make layout`. The fault (tests/faults/layout_lo_crossed.patch) crosses the Metal4 LO branches of
r2 at unit r2c3 over a Metal5 bridge, so that unit's lop pad takes lon and its lon pad takes lop. Its build stays
DRC-clean.

## Traps met

- The kit's npn13G2 cell is in $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds. There is no
  sg13g2_pr.gds under libs.tech/magic. The cell brings its emitter up to Metal2 with its own Via1, and a Via1 drawn
  on the emitter breaks V1.b.
- Magic writes the GDS once per run. A second `gds write` in the same run (first the unit, then the core) left the
  generated rppd cells without pSD, and Magic's extraction then found no resistor there.
- layout/extblock.py draws EXTBlock in each generated rppd cell as the resistor's poly grown by 0.18 um (Magic's own
  EXTBLOCK rule). With the two resistors of a stack 0.26 um apart the deck reported EXTB.b, at 0.36 um EXTB.c
  (EXTBlock to pSD). At 0.5 um they are clean.
- Magic fills a painted via area with legal cuts itself. Via3 and Via4 areas wider than 1.42 um both ways get the
  0.29 um array spacing, TopVia1 areas get 0.42 um cuts 0.1 um inside the Metal5, and TopVia2 areas 0.9 um cuts
  0.5 um inside. TopMetal1 must still be drawn 0.32 um beyond a TopVia1 area. TopVia1 may stack on Via4.
- A spine line 0.3 um from the ifmn column of column 4 coupled 17 fF into ifmn alone (`signoff extract`). The
  spine now starts 4.9 um away, and ifmp and ifmn carry 195 fF each.

## Not done here

- Electromigration is not checked by sign-off. Drawn widths: unit collector and emitter lines 0.3 to 0.5 um
  (0.5 mA), one via per unit IF tap, gnd 1.6 um per row (4 mA), IF columns 2 um (up to 2 mA), buses and drops 3 um
  (7.5 mA per phase), gnd and vcc spines 3 um (15 mA).
- Density rules are not run (no `density = true`). A finished tile needs fill on the top metals, whose minimum
  density is 25%.
- The LO tank and the LNA's output are not yet tuned to this drawing's feed capacitance, and rawmix_fe does not yet
  carry the series R and L above.
