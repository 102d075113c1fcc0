# mixer_core layout

The drawn core: `layout/mixer_core.tcl` (Magic), built by `make layout` into build/layout/mixer_core.gds, pictured in
layout/mixer_core.png (`python3 layout/plot.py` after `make layout`). Sign-off: signoff/mixer_core.toml.

## Result

Run on 2026-12-20 in the layout worktree:

    make layout
    signoff validate signoff/mixer_core.toml
    signoff run signoff/mixer_core.toml --only drc,lvs      # PASS drc (KLayout, kit deck and its maximal rules), PASS lvs
    signoff run signoff/mixer_core.toml --only lvs,faults   # PASS faults: layout_lo_crossed caught by lvs
    signoff extract signoff/mixer_core.toml mixer_core      # build/extracted/mixer_core.spice

- DRC: zero errors. Density and antenna rules are not run by sign-off (no `density = true`).
- LVS: "258 devices and 15 ports match" (176 npn13G2, 80 unit rppd, the two loads drawn as two fingers each).
  lop, lon, rfp and rfm are drawn once per row and listed as `joined`: the front end joins the four rows.
- Area: 187.9 x 110.2 um = 20,707 um2 (bounding box, the figure mixer_core.area_um2); one unit is 40.2 x 23.8 um,
  placed on a 40.6 x 24.1 um pitch. Wiring capacitance (pex, capacitance only): 1885 fF.

## Floor plan

- 16 units in the 4 x 4 map of netlist/mixer_core.spice (rows r1..r4 top to bottom, slices 8 4 2 8 / 1 8 8 4 /
  4 8 8 D / 8 2 4 8), point-symmetric about the array's centre, which is the layout's origin. All units are placed
  alike (none turned or mirrored), so every device points the same way. The dummy r3c4 is tied as in the netlist:
  collectors to vcc, RF and steer to vrf, LO to vquad, vtail to gnd.
- A unit: quad Q6 Q7 Q8 Q9 on top, Q11 Q1 Q3 Q4 Q2 Q10 below, then the tail Q5 over R5 on the axis, flanked by the
  two stacks of R1/R3 and R2/R4. Its right half is drawn once and mirrored onto the left, p and n exchanged, so
  quad_p and quad_n, the RF pair, the bypass pair and the neutralisers are mirror images. Substrate ties (ptap1)
  sit beside R5 on its ground head.
- Layers: Metal1 and Metal2 in the unit; Metal3 for the unit's pins (vertical stubs) and the emitter jumpers to the
  resistors; Metal4 for the row tracks (0.5 um wide, 1.0 um pitch, over the units); Metal5 for the columns, the tree
  jogs and the right spine.
- Right edge: one Metal5 line for each quiet port (vquad, vrf, steer0..3, vtail 1 um; gnd, vcc 3 um), labelled at
  the top. steer0..3, vtail and gnd run over every row on Metal4; vrf and vquad only in row 3 to the dummy.
- IF: a 2 um Metal5 line per phase over each column (ifp 1.5 um left of the unit's axis, ifn 1.5 um right), 3 um
  Metal4 buses under the array, and the loads as four 15 um fingers interdigitated A B A B (A = ifmp), each load two
  fingers in parallel. ifmp and ifmn are mirror images about the core's axis, but for the heights of their two
  buses; each net has the same drawn metal (4 columns of 103.0 um, a bus of 123.8 um, drops of 8.6 and 13.1 um),
  and the path from a unit's pin to its load differs by 0.8 um between the phases (the unit's ifp and ifn tracks
  lie 0.8 um apart). ifmp and ifmn are labelled at the bottom edge, on the inner fingers' drops.

## LO and RF feeds: line lengths per row

Each row's feed leaves the core at the left edge (x = -84.2 um) on Metal4, runs to the row's middle, and branches
twice (Metal5 jogs of 2.0 um, Metal4 branches of 40.6 and 20.3 um), so that every unit of the row sees the same
length. The table gives the drawn centre-line length from the row's feed point to each unit's pin via, which is
also the length to the farthest unit. Lines are 0.5 um wide on Metal4 (jogs on Metal5) at a 1.0 um pitch; from
the top of a row down: lon and lop feeds, first branches, second branches, (vquad), then rfm and rfp the same way.

| row | lop (um) | lon (um) | rfp (um) | rfm (um) |
|-----|----------|----------|----------|----------|
| r1  | 148.5    | 149.7    | 148.5    | 149.7    |
| r2  | 148.5    | 149.7    | 148.5    | 149.7    |
| r3  | 148.5    | 149.7    | 148.5    | 149.7    |
| r4  | 148.5    | 149.7    | 148.5    | 149.7    |

Of each length, the feed is 83.6 um (lop, rfp) or 84.8 um (lon, rfm), since the p and n trees sit 0.6 um either
side of the unit's axis; the rest is 2.0 + 40.6 + 2.0 + 20.3 um. In r3 the dummy's leaf is drawn but not
connected, so that row's trees load three units. Inside each unit a Metal3 stub then reaches the unit's own Metal2
track (lop 1.7, lon 0.1, rfp 1.95, rfm 1.7 um), which runs to the bases (farthest: lop 11.4, lon 4.7, rfp 18.1,
rfm 18.1 um).

## Traps met

- The kit's npn13G2 cell is in $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds; there is no
  sg13g2_pr.gds under libs.tech/magic. The cell brings its emitter up to Metal2 with its own Via1: a Via1 drawn on
  the emitter breaks V1.b.
- Magic writes the GDS once per run: a second `gds write` in the same run (first the unit, then the core) left the
  generated rppd cells without pSD, and Magic's extraction then found no resistor there.
- Magic's rppd has no EXTBlock (111/0). layout/extblock.py adds it in each generated rppd cell, as the resistor's
  poly grown by 0.18 um (Magic's own EXTBLOCK rule). With the two resistors of a stack 0.26 um apart the deck
  reported EXTB.b, at 0.36 um EXTB.c (EXTBlock to pSD); at 0.5 um they are clean.

## Not done here

- Electromigration is not checked by sign-off. Drawn widths: unit collector and emitter lines 0.3 to 0.5 um
  (0.5 mA), one via per unit IF tap, gnd 1.6 um per row (4 mA), IF columns 2 um (up to 2 mA), buses and drops 3 um
  (7.5 mA per phase), gnd and vcc spines 3 um (15 mA).
- Wire resistance is not extracted (parasitics "c"); the LO and RF lines' resistance must come from the front end's
  line model.
- The row core_gain has no bench yet: a whole `signoff run signoff/mixer_core.toml` passes drc, lvs, pex and
  faults and fails spec ("there is no [[bench]] named core yet").
