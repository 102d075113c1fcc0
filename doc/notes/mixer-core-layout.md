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

Each unit net has its own Metal2 track across the unit. The feeds' tracks are spread as far as the devices allow,
and steer has none: the two bypass bases meet a Metal1 line at 8.3 um, below the RF tracks, that climbs beside the
resistor stacks, and the steer stub lands on it at the axis. So rfp's only Metal2 neighbours are rfm
above and the stacks' heads below, each 0.9 um away.

| Layer | Holds |
|---|---|
| Metal1, Metal2 | the unit's own wiring, with a Metal2 track per unit net but steer, which is Metal1 |
| Metal3 | the unit's pins: stubs for steer, vtail and gnd, pads for lop, lon, rfp and rfm, and the emitter jumpers |
| Metal4 | the quiet row tracks (steer0 to steer3, vtail, gnd), the feeds' second branches, the IF buses |
| Metal5 | the IF columns, the feeds' junctions, the spine |
| TopMetal1 | the feeds' first branches |
| TopMetal2 | the feeds' trunks |

The quiet ports come in on the spine, one Metal5 line each over the right part of column 4 (vquad, vrf, steer0 to
steer3 and vtail 0.6 um wide, gnd and vcc 3 um), 4.9 um clear of that column's ifmn line. steer0 to steer3, vtail
and gnd run over every row on Metal4, from 1.25 um left of column 1's ifp line to the spine, so that each crosses
four ifp and four ifn lines. vrf and vquad only reach the dummy, and rise to its pads on the axis, between its IF
lines.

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
Via4 rows on one Metal5 pad, drops to the second branch on Metal4, which runs to the pads of the two units either
side. So every unit of a phase sees the same path from the edge, and the paths of the four phases differ only by the
Metal5 jogs in their junctions (lop 143.5, lon 141.5, rfp 142.7, rfm 141.5 um). In r3 the branch towards the dummy
stops short of it, because the dummy's pads carry its own ties.

A second branch stops on the unit's axis, so it passes under only the IF line on its own side of the pad, and the
pad takes its Via3 on that half. Each pad is a Metal3 rectangle across the axis (5.9 um wide for LO, 5.2 um for RF,
clear of the bypass emitter jumpers), joined to its Metal2 track by a row of Via2 cuts. Ending the branches at the
axis instead of across the whole pad took about 6 fF off every phase for 13 to 20 mohm more (`make layout`, then
`signoff extract signoff/mixer_core.toml mixer_core` and `python3 layout/feeds.py`).

The trees lie in the order of the pads, from the top of a row down lop, lon, rfm, rfp. The junctions of a row share
their x, so each net's span from its TopMetal band to its Metal4 branch must stay clear of the next net's span, and
that fixes how far apart the bands can be. lop is 3.9 um from lon, rfm 2 um from each neighbour. rfp's band ends
8.2 um from the next row's lop band, beyond the 8 um within which the extraction couples two lines. That distance
replaces the gnd shield of the previous drawing and leaves room for the rest. lop's track in the unit is the long one (it reaches the outer
quad devices), so lop has the lighter place at the top of the row, and lon takes rfm as its second neighbour. An
earlier arrangement with a gnd shield under rfp and lop's pad below lon's gave lop 206 and lon 174 fF (same
commands).

The trunks are 2 um wide where they lie over the first branch and 3 um from there to the edge, but rfp's, which stays
2 um because rfm's lies 2 um above it. The first branches are 1.64 um wide (the TopMetal1 minimum), 2 um under the
TopVia2 cuts. At each junction the TopMetal1 widens over its own Metal5 pad as far as the next band allows, to hold
more TopVia1 rows. The Metal4 branches are 1.2 um wide, rfp's 1.4 um. The Metal4 row tracks lie on a 0.8 um pitch
(gnd at 1.1 um, vtail 2.4, steer0 to steer3 3.2 to 5.6), below rfp's band.

| Net | TopMetal band (trunk near the edge) | Metal4 branch | Metal3 pad | Metal2 track |
|---|---|---|---|---|
| lop | 20.2 to 22.2 (20.2 to 23.2) | 16.7 to 17.9 | 16.65 to 17.9 | 16.9 |
| lon | 14.3 to 16.3 (13.3 to 16.3) | 13.75 to 14.95 | 13.7 to 15.1 | 14.9 |
| rfm | 10.3 to 12.3 (10.3 to 13.3) | 11.2 to 12.4 | 11.0 to 12.5 | 11.3 |
| rfp | 6.3 to 8.3 | 8.4 to 9.8 | 8.66 to 10.3 | 10.0 |

The heights are in um above the row's bottom edge. The quad track lies at 18.45 um.

### Series R and L per phase

The core's extraction holds capacitance only, so the front end must put each phase's feed in series ahead of the
core's port as the R and L below. `python3 layout/feeds.py` follows every tree on build/layout/mixer_core.gds from
its label to its leaves, checks that all units of a phase see the same length, and prints these tables. A wire's R
is its sheet resistance times the squares along its centre line, counted every 0.1 um, so its wider parts count as
drawn, and the tables give its narrowest width. A via row's R is the cut resistance over the number of cuts. Its
share of the phase is that R over the number of segments that carry the phase in parallel: 4 trunks, 8
first-branch arms and junctions, 15 second-branch arms and leaves (the dummy takes none). L is 0.5 pH per um of
centre line, shared the same way. The vertical via stacks are left out of L, and so is the coupling between lines,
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
| lop | 143.5 | 0.364 | 0.560 | 13.5 |
| lon | 141.5 | 0.371 | 0.575 | 13.4 |
| rfp | 142.7 | 0.373 | 0.574 | 13.4 |
| rfm | 141.5 | 0.379 | 0.592 | 13.4 |

The previous drawing (3 um lines, Metal4 branches 1.6 um wide across the whole pad) had 0.276 to 0.286 ohm and
13.4 to 13.5 pH. The trunk alone gives 10.2 pH of each phase's L, since the row's middle lies 81.2 um from the edge.
That length is set by the floor plan. Inside the unit each pad meets its Metal2 track through 12 or 13 Via2 cuts,
about 0.7 ohm per unit (0.05 ohm per phase with the units in parallel), ahead of the Metal2 tracks to the bases.
Widening the junctions from 4.8 to 6 um took 15 to 18 mohm off every phase for 2 to 3 fF (the commands above).

lop:

| Segment | Layer | Width (um) | Length (um) | In parallel | R each (mohm) | R (mohm) | L (pH) |
|---|---|---|---|---|---|---|---|
| trunk | TopMetal2 | 2.00 | 81.2 | 4 | 378 | 94.6 | 10.15 |
| trunk to first branch | TopVia2 (9 cuts) |  |  | 4 | 122 | 30.6 | 0.00 |
| first branch | TopMetal1 | 1.64 | 40.6 | 8 | 405 | 50.6 | 2.54 |
| junction | TopVia1 (28), Metal5, Via4 (30) | 6.00 | 2.8 | 8 | 419 | 52.4 | 0.17 |
| second branch | Metal4 | 1.20 | 19.0 | 15 | 1392 | 92.8 | 0.63 |
| leaf | Via3 (14 cuts) |  |  | 15 | 643 | 42.9 | 0.00 |
| total | | | | | | 364 | 13.5 |

lon:

| Segment | Layer | Width (um) | Length (um) | In parallel | R each (mohm) | R (mohm) | L (pH) |
|---|---|---|---|---|---|---|---|
| trunk | TopMetal2 | 2.00 | 81.2 | 4 | 378 | 94.6 | 10.15 |
| trunk to first branch | TopVia2 (9 cuts) |  |  | 4 | 122 | 30.6 | 0.00 |
| first branch | TopMetal1 | 1.64 | 40.6 | 8 | 416 | 52.0 | 2.54 |
| junction | TopVia1 (14), Metal5, Via4 (30) | 6.00 | 0.8 | 8 | 468 | 58.6 | 0.05 |
| second branch | Metal4 | 1.20 | 19.0 | 15 | 1392 | 92.8 | 0.63 |
| leaf | Via3 (14 cuts) |  |  | 15 | 643 | 42.9 | 0.00 |
| total | | | | | | 371 | 13.4 |

rfp:

| Segment | Layer | Width (um) | Length (um) | In parallel | R each (mohm) | R (mohm) | L (pH) |
|---|---|---|---|---|---|---|---|
| trunk | TopMetal2 | 2.00 | 81.2 | 4 | 447 | 111.6 | 10.15 |
| trunk to first branch | TopVia2 (9 cuts) |  |  | 4 | 122 | 30.6 | 0.00 |
| first branch | TopMetal1 | 1.64 | 40.6 | 8 | 418 | 52.3 | 2.54 |
| junction | TopVia1 (14), Metal5, Via4 (45) | 6.00 | 1.7 | 8 | 382 | 47.8 | 0.11 |
| second branch | Metal4 | 1.40 | 19.2 | 15 | 1204 | 80.2 | 0.64 |
| leaf | Via3 (12 cuts) |  |  | 15 | 750 | 50.0 | 0.00 |
| total | | | | | | 373 | 13.4 |

rfm:

| Segment | Layer | Width (um) | Length (um) | In parallel | R each (mohm) | R (mohm) | L (pH) |
|---|---|---|---|---|---|---|---|
| trunk | TopMetal2 | 2.00 | 81.2 | 4 | 378 | 94.6 | 10.15 |
| trunk to first branch | TopVia2 (9 cuts) |  |  | 4 | 122 | 30.6 | 0.00 |
| first branch | TopMetal1 | 1.64 | 40.6 | 8 | 418 | 52.3 | 2.54 |
| junction | TopVia1 (14), Metal5, Via4 (30) | 6.00 | 0.6 | 8 | 466 | 58.2 | 0.04 |
| second branch | Metal4 | 1.20 | 19.2 | 15 | 1404 | 93.6 | 0.64 |
| leaf | Via3 (12 cuts) |  |  | 15 | 750 | 50.0 | 0.00 |
| total | | | | | | 379 | 13.4 |

A junction's width is that of its Metal5 pad, and its length is the pad's jog from the TopVia1 rows to the Via4 rows.

### Wiring capacitance

The feeds' capacitance is in the extracted core that the front end simulates. After `signoff extract
signoff/mixer_core.toml mixer_core`, `python3 layout/feeds.py` lists it from build/extracted/mixer_core.spice, summed
by the other net:

| Net | Wiring C (fF) | to gnd | to lop | to lon | to rfp | to rfm | to ifmp | to ifmn | to steer0 to steer3 | to other nets |
|---|---|---|---|---|---|---|---|---|---|---|
| lop | 189 | 70.3 |  | 56.3 | 0.1 | 1.9 | 11.2 | 10.7 | 1.8 | 36.4 |
| lon | 195 | 39.3 | 56.3 |  | 1.7 | 50.1 | 9.0 | 9.2 | 0.2 | 29.4 |
| rfp | 244 | 61.9 | 0.1 | 1.7 |  | 90.2 | 9.5 | 9.6 | 24.9 | 45.7 |
| rfm | 234 | 40.7 | 1.9 | 50.1 | 90.2 |  | 8.3 | 8.5 | 4.6 | 30.1 |

The other nets are mostly the units' quad and emitter nodes. The previous drawing (commit 952746e), extracted the
same way, had 278, 239, 387 and 313 fF, with 94.5 fF between lop and lon and 134.5 fF between rfp and rfm. So lop and lon now lie 6 fF
apart instead of 39 fF, and the coupling between them has dropped by 40%.

Much of what is left comes with the floor plan. A row's tree of one phase is about 90 um of trunk, 88 um of first
branch and 82 um of second branch. By the area and fringe values of the kit's extraction rules, a 2 um TopMetal2 line
or a 1.2 um Metal4 line alone over bare substrate has 69 aF/um and a 1.64 um TopMetal1 line 84 aF/um, so the four
rows' lines alone come to about 77 fF per phase, before the IF columns they cross, their neighbours and the units.
Each row holds four bands in 24.1 um, and with the junctions sharing their x the bands cannot spread further, which
keeps lop and lon 3.9 um apart and rfm 2 um from lon and from rfp. Taking another 50 fF off each phase would need
fewer bands per row, or a shorter tree, than this floor plan allows.

## Results

| Check | Command | Result |
|---|---|---|
| DRC | `signoff run signoff/mixer_core.toml --only drc,lvs,faults -j 2` | zero errors (KLayout, the kit's deck and its maximal rules) |
| LVS | same run | 258 devices and 15 ports match (176 npn13G2, 80 unit rppd, the two loads as two fingers each) |
| Planted fault | same run | layout_lo_crossed caught by lvs |
| Area | same run (mixer_core.area_um2) | 162.4 x 110.2 um = 17,896 um2 (bounding box) |
| Wiring capacitance | `signoff run signoff/mixer_core.toml --only pex -j 2` (mixer_core.wiring_fF) | 2055 fF (2147 fF before) |

Each run follows `make layout`. The fault (tests/faults/layout_lo_crossed.patch) crosses the Metal4 LO branches of
r2 at unit r2c3 over a Metal5 bridge, so that unit's lop pad takes lon and its lon pad takes lop. Its build stays
DRC-clean (`signoff run signoff/mixer_core.toml --only drc -j 2` on a patched copy).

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
  spine now starts 4.9 um away, and ifmp and ifmn carry 173.0 and 173.9 fF (same command).
- The extraction counts a TopMetal2 trunk drawn over its own TopMetal1 branch as two lines, since the upper one
  keeps its fringe to the substrate. Stacking them saves nothing over drawing them side by side, only room.
- Magic couples two lines only within the sidehalo of the kit's extraction rules (8 um in
  ihp-sg13g2-extract.tech). Lines 8.2 um apart extract with no capacitance between them, though some remains on
  silicon.

## Not done here

- Electromigration is not checked by sign-off. Drawn widths: unit collector and emitter lines 0.3 to 0.5 um
  (0.5 mA), one via per unit IF tap, gnd 1.6 um per row (4 mA), IF columns 2 um (up to 2 mA), buses and drops 3 um
  (7.5 mA per phase), gnd and vcc spines 3 um (15 mA).
- Density rules are not run (no `density = true`). A finished tile needs fill on the top metals, whose minimum
  density is 25%.
- netlist/rawmix_fe.spice and the core bench carry the series R and L of this drawing (the typical column above),
  as one lumped feed per phase for the four rows together. The LO buffer and the LNA's output were tuned again
  with them (lo-buffer-extracted-load.md, lna-gain-corners.md). A feed section per row, which the swing of each
  row's farthest unit needs, is not built yet.
- rfp and the next row's lop are kept apart by distance alone, which the extraction does not see. If LO leakage
  into rfp shows on silicon or in a field solver, a gnd line between them needs the room that now separates them.
