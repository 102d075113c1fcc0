# mixer_core: the drawn Gilbert-cell core of rawmix, for Magic

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

drc off
gds readonly true
gds rescale false
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# Placement transform of the procedures below: x -> ox + sx * x, y -> oy + y
set ox 0
set oy 0
set sx 1

#----------------------------------------------------------------
# Drawing primitives
#----------------------------------------------------------------

proc at {x y} {
    global ox oy sx
    return [list [expr {$ox + $sx * $x}] [expr {$oy + $y}]]
}

# A rectangle of layer between two corners
proc rect {layer x1 y1 x2 y2} {
    lassign [at $x1 $y1] a b
    lassign [at $x2 $y2] c d
    box values [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]
    paint $layer
}

# A horizontal wire of width w at y, and a vertical one at x
proc hwire {layer y x1 x2 w} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

# One via cut (Magic draws a 0.19 um cut in a 0.2 um contact area); the wires around it are drawn apart
proc via {type x y {w 0.2} {h 0.2}} {
    rect $type [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# A kit cell or a generated one, its origin at (x, y); orient as Magic's getcell takes it
proc place {cell x y {orient 0}} {
    lassign [at $x $y] a b
    if {$::sx < 0} { set orient [dict get {0 h v 180 180 v h 0} $orient] }
    box values $a $b $a $b
    getcell $cell $orient child 0 0 parent $a $b
}

# A label on metal in the top cell
proc pin {name layer x y} {
    lassign [at $x $y] a b
    box values $a $b $a $b
    label $name center $layer
}

#----------------------------------------------------------------
# Devices
#----------------------------------------------------------------

# The kit's npn13G2 (Nx=1), its emitter centre at the origin. Metal1 strips: collector
# x -0.925..0.925 y 1.01..1.25, base x -0.975..0.975 y -1.26..-1.02; the emitter is
# brought up to Metal2 (x -0.745..0.745, y -0.78..0.77) by the cell itself.
proc npn {x y} { place npn13G2 $x $y }

# rppd from Magic's generator, without a guard ring; returns the cell's name.
# Cells: body centred on the origin, heads (Metal1 and Metal2) above and below.
proc rppd {w l} {
    set here [cellname list self]
    load rppd_scratch
    set before [cellname list children rppd_scratch]
    box 0 0 0 0
    magic::gencell sg13g2::rppd [format "r%d" [llength $before]] w $w l $l bar 0 guard 0
    set cell [lindex [lmap c [cellname list children rppd_scratch] {expr {$c in $before ? [continue] : $c}}] 0]
    load $here
    return $cell
}

#----------------------------------------------------------------
# The mixer unit. Origin: middle of its bottom edge. 40.6 x 24.1 um.
#----------------------------------------------------------------

# Rows of devices (emitter centres) and the Metal2 tracks between them
set U(width)   40.6
set U(height)  24.1
set U(rowA)    20.12 ;# switching quad
set U(rowB)    13.01 ;# RF pair, bypass pair, neutralisers
set U(q5)      5.9   ;# tail
set U(r5)      1.2   ;# tail degeneration
set U(rlow)    5.7   ;# lower of each resistor stack (RF or bypass emitter at its bottom head)
set U(rup)     8.14  ;# upper of each stack (emitter at its top head)
set U(rx)      7.9   ;# resistor stacks, each side
set U(tail)    7.5
set U(steer)   8.3   ;# Metal1 below the RF tracks, up beside the stacks to the bypass bases at steer.up
set U(steer.up) 9.35
set U(rfp)     10.0
set U(rfm)     11.3
set U(lon)     14.9
set U(lop)     16.9
set U(quad)    18.45
set U(ifp)     22.2
set U(ifn)     23.0
# The unit's quiet pins: Metal3 stubs at these x, reaching the Metal4 row tracks
set U(pin.steer)  0.0
set U(pin.vtail) -1.0
set U(pin.gnd)    1.0
set U(pin.ifp)   -1.5
set U(pin.ifn)    1.5

# Its feed pins: Metal3 pads across the axis (x within the half width PADX), each over its own
# Metal2 track. The RF pads stop short of the bypass emitter jumpers at x = 3.35.
array set PADX {rfp 2.6 rfm 2.6 lop 2.95 lon 2.95}
array set PAD  {rfp {8.66 10.3} rfm {11.0 12.5} lon {13.7 15.1} lop {16.65 17.9}}

# One half of the unit, drawn for the right (n) side; sx = -1 mirrors it onto the left (p) side.
# Right: Q9 (ifn lop quad_n), Q8 (ifp lon quad_n); Q10 (quad_n rfp rfp), Q2 (quad_n rfm rf_e_n),
# Q4 (quad_n steer byp_e_n); R2 (rf_e_n tail), R4 (byp_e_n tail). The left is its mirror image.
proc unit_half {r8} {
    global U sx
    set yA $U(rowA)
    set yB $U(rowB)
    set right [expr {$sx > 0}]
    # switching quad: outer (lop) and inner (lon) devices; collectors rise, bases drop
    foreach x {10.05 3.35} ybase [list $U(lop) $U(lon)] ycoll [expr {$right ? [list $U(ifn) $U(ifp)] : [list $U(ifp) $U(ifn)]}] {
        npn $x $yA
        vwire metal1 [expr {$x - 0.675}] [expr {$yA + 1.01}] [expr {$ycoll + 0.2}] 0.5
        via via1 [expr {$x - 0.675}] $ycoll
        vwire metal1 [expr {$x + 0.725}] [expr {$ybase - 0.2}] [expr {$yA - 1.02}] 0.5
        via via1 [expr {$x + 0.725}] $ybase
        # emitter (the kit's cell brings it up to Metal2) down to the quad track
        vwire metal2 $x $U(quad) $yA 0.3
    }
    hwire metal2 $U(quad) 2.4 16.325 0.4
    # lower row: neutraliser, RF and bypass devices; collectors rise to the quad track
    set yneut [expr {$right ? $U(rfp) : $U(rfm)}]
    set yrf   [expr {$right ? $U(rfm) : $U(rfp)}]
    foreach x {16.75 10.05 3.35} ybase [list $yneut $yrf $U(steer.up)] {
        npn $x $yB
        vwire metal1 [expr {$x - 0.675}] [expr {$yB + 1.01}] [expr {$U(quad) + 0.2}] 0.5
        via via1 [expr {$x - 0.675}] $U(quad)
        vwire metal1 [expr {$x + 0.725}] [expr {$ybase - 0.2}] [expr {$yB - 1.02}] 0.5
        if {$x != 3.35} { via via1 [expr {$x + 0.725}] $ybase }
    }
    # steer: the bypass base meets the Metal1 line from the axis, which climbs past the stack's head
    rect metal1 3.3 [expr {$U(steer.up) - 0.2}] 4.325 [expr {$U(steer.up) + 0.2}]
    rect metal1 3.3 [expr {$U(steer) - 0.2}] 3.7 [expr {$U(steer.up) + 0.2}]
    # neutraliser: emitter tied to its own base
    vwire metal2 16.75 [expr {$yB - 1.29}] $yB 0.3
    via via1 16.75 [expr {$yB - 1.14}]
    # resistor stacks: lower one takes the RF emitter at its bottom head, upper one the bypass emitter at its top head
    place $r8 $U(rx) $U(rlow)
    place $r8 $U(rx) $U(rup)
    set x1 [expr {$U(rx) - 3.93}]
    set x2 [expr {$U(rx) + 3.93}]
    rect metal2 $x1 [expr {$U(rlow) + 0.415}] $x2 [expr {$U(rup) - 0.415}]
    set ytop [expr {$U(rup) + 0.6}]
    set ybot [expr {$U(rlow) - 0.6}]
    rect metal2 3.15 [expr {$ytop - 0.185}] [expr {$x1 + 0.1}] [expr {$ytop + 0.185}]
    foreach x {10.05 3.35} yr [list $ybot $ytop] {
        rect metal2 [expr {$x - 0.2}] [expr {$yB - 0.2}] [expr {$x + 0.2}] [expr {$yB + 0.2}]
        via via2 $x $yB
        vwire metal3 $x [expr {$yr - 0.15}] [expr {$yB + 0.15}] 0.3
        via via2 $x $yr
    }
}

# The parts on the axis: tail device, its resistor, substrate ties, the tracks that cross over, and the pins
proc unit_middle {r5} {
    global U
    # Metal2 tracks that join both halves
    hwire metal2 $U(lop)   -11.025 11.025 0.4
    hwire metal2 $U(lon)   -4.325  4.325  0.4
    hwire metal1 $U(steer) -3.7    3.7    0.4
    hwire metal2 $U(rfp)   -11.025 17.725 0.4
    hwire metal2 $U(rfm)   -17.725 11.025 0.4
    hwire metal2 $U(ifp)   -9.625  2.925  0.4
    hwire metal2 $U(ifn)   -2.925  9.625  0.4
    hwire metal2 $U(tail)  -11.83  11.83  0.4
    # tail device: collector on the tail, emitter down to R5, base to the vtail pin
    npn 0 $U(q5)
    vwire metal1 0 [expr {$U(q5) + 1.01}] [expr {$U(tail) + 0.2}] 0.5
    via via1 0 $U(tail)
    vwire metal2 0 [expr {$U(r5) + 0.7}] $U(q5) 0.3
    place $r5 0 $U(r5)
    vwire metal1 -0.725 3.05 [expr {$U(q5) - 1.02}] 0.5
    via via1 -0.725 3.2
    rect metal2 -1.15 3.0 -0.575 3.4
    via via2 $U(pin.vtail) 3.2
    # substrate ties beside R5, on its ground head
    foreach x {1.6 -2.38} {
        place ptap1 $x 0.2
    }
    set yg [expr {$U(r5) - 0.685}]
    hwire metal1 $yg -1.8 1.8 0.29
    rect metal2 0.5 [expr {$U(r5) - 0.87}] 1.2 [expr {$U(r5) - 0.5}]
    via via2 $U(pin.gnd) $yg
    # quiet pins: Metal3 stubs down to where the row's Metal4 tracks pass
    vwire metal3 $U(pin.gnd)   [expr {$yg - 0.15}] 1.9 0.3
    vwire metal3 $U(pin.vtail) 0.85 3.35 0.3
    vwire metal3 $U(pin.steer) 2.95 [expr {$U(steer) + 0.15}] 0.3
    via via2 $U(pin.steer) $U(steer)
    # the stub reaches the steer line through Via2 and a Via1 beside it
    rect metal2 -0.2 [expr {$U(steer) - 0.2}] 0.65 [expr {$U(steer) + 0.2}]
    via via1 0.45 $U(steer)
    foreach name {ifp ifn} {
        rect metal3 [expr {$U(pin.$name) - 0.2}] [expr {$U($name) - 0.2}] [expr {$U(pin.$name) + 0.2}] [expr {$U($name) + 0.2}]
        via via2 $U(pin.$name) $U($name)
    }
    # feed pins: a Metal3 pad over each LO and RF track, joined to it by a row of Via2
    foreach net {rfp rfm lon lop} {
        lassign $::PAD($net) y1 y2
        rect metal3 -$::PADX($net) $y1 $::PADX($net) $y2
        via via2 0 $U($net) [expr {2 * $::PADX($net) - 0.4}] 0.2
    }
}

proc mixer_unit {r8 r5} {
    global ox oy sx
    load mixer_unit
    set ox 0; set oy 0
    foreach side {1 -1} {
        set sx $side
        unit_half $r8
    }
    set sx 1
    unit_middle $r5
    # labels for the unit alone (LVS of the unit); the core's own labels are on its feeds and spine
    foreach {name x y} [list ifp $::U(pin.ifp) $::U(ifp) ifn $::U(pin.ifn) $::U(ifn) steer 0 3.5 \
            vtail $::U(pin.vtail) 2.5 gnd $::U(pin.gnd) 1.4 rfp 0 9.2 rfm 0 12.2 lon 0 14.2 lop 0 17.7] {
        pin $name metal3 $x $y
    }
}

#----------------------------------------------------------------
# The core: 4 x 4 units, the feeds, the quiet tracks and spine, the IF columns and the loads.
# Origin: the array's centre, about which the slices are point-symmetric.
#----------------------------------------------------------------

set P $U(width)
set Q $U(height)
# Slices as the array map in netlist/mixer_core.spice has them, row 1 at the top; D is the dummy
set MAP {{8 4 2 8} {1 8 8 4} {4 8 8 D} {8 2 4 8}}
set STEER {8 steer3 4 steer2 2 steer1 1 steer0}
set XE [expr {2 * $P}]                        ;# LO feeds enter at -XE, RF feeds at +XE
set SPINE {vquad 0 vrf 0.9 steer0 1.8 steer1 2.7 steer2 3.6 steer3 4.5 vtail 5.4 gnd 7.5 vcc 10.8}
set XS [expr {1.5 * $P + 7.7}]                ;# spine (Metal5) over the right of column 4, well clear of its IF columns
set YTOP [expr {2 * $Q}]
set YP [expr {-2 * $Q - 2.2}]                 ;# IF buses (Metal4, 3 um) under the array
set YN [expr {-2 * $Q - 5.7}]
set YL -59.0                                  ;# load fingers
set YBOT -62.0

# Quiet Metal4 tracks over a row (its own y), 0.5 um wide but gnd (1.6); vrf and vquad only at the dummy
array set T {gnd 1.1 vtail 2.4 steer0 3.2 steer1 4.0 steer2 4.8 steer3 5.6 vrf 6.4 vquad 16.0}

# Feeds over a row (its own y), in the order of the unit's pads. Each net's TopMetal2 trunk lies
# over its TopMetal1 first branch in BAND, and the trunk widens to OUTER where no first branch runs.
# The Metal4 second branch lies over the unit's pad, and a junction drops from band to branch through
# one Metal5 pad. The junctions of a row share x, so the four spans from band to branch must not overlap.
array set BAND   {lop {20.2 22.2} lon {14.3 16.3} rfm {10.3 12.3} rfp {6.3 8.3}}
array set OUTER  {lop {20.2 23.2} lon {13.3 16.3} rfm {10.3 13.3} rfp {6.3 8.3}}
array set BRANCH {lop {16.7 17.9} lon {13.75 14.95} rfm {11.2 12.4} rfp {8.4 9.8}}
# TopMetal1 at a junction reaches over its own Metal5 pad as far as the next band allows
array set LANDING {lop {17.94 22.2} lon {13.94 16.3} rfm {10.12 12.3} rfp {6.3 8.48}}
set TRUNKEND 8.8                              ;# TopVia2 from -TRUNKEND to +TRUNKEND, under the trunk's end
set DROPX 3.0                                 ;# half width of a junction

proc ux {c} { return [expr {($c - 2.5) * $::P}] }
proc uy {r} { return [expr {(2 - $r) * $::Q}] }
proc slice {r c} { return [lindex $::MAP [expr {$r - 1}] [expr {$c - 1}]] }
proc spine {net} { return [expr {$::XS + [dict get $::SPINE $net]}] }
proc wide {net} { return [expr {$net in {gnd vcc} ? 3.0 : 0.6}] }

# A Metal4 track and a Metal5 line meet: a via of n x n cuts
proc via4 {x y {n 1}} { via via4 $x $y [expr {0.2 + 0.41 * ($n - 1)}] [expr {0.2 + 0.41 * ($n - 1)}] }

# The units, placed alike (no unit is turned), named as in the netlist
proc array_units {} {
    for {set r 1} {$r <= 4} {incr r} {
        for {set c 1} {$c <= 4} {incr c} {
            place mixer_unit [ux $c] [uy $r]
            identify Xr${r}c${c}
        }
    }
}

# One row's feed for one net: the trunk from the core's edge (LO at the left, RF at the right) to the
# row's middle, the first branch on to x = -P and +P, and there the second branches on to the units
proc feed {r net} {
    global P BAND OUTER XE TRUNKEND
    set y [uy $r]
    lassign $BAND($net) b1 b2
    lassign $OUTER($net) o1 o2
    set edge [expr {$net in {lop lon} ? -$XE : $XE}]
    set inward [expr {$edge < 0 ? 1.0 : -1.0}]
    set reach [expr {$P + $::DROPX + 0.32}]
    rect metal7 $edge [expr {$y + $o1}] [expr {-$inward * $reach}] [expr {$y + $o2}]
    rect metal7 $edge [expr {$y + $b1}] [expr {$inward * $TRUNKEND}] [expr {$y + $b2}]
    rect metal6 -$reach [expr {$y + $b1 + 0.18}] $reach [expr {$y + $b2 - 0.18}]
    rect metal6 [expr {-$TRUNKEND - 0.5}] [expr {$y + $b1}] [expr {$TRUNKEND + 0.5}] [expr {$y + $b2}]
    rect via6 -$TRUNKEND [expr {$y + $b1}] $TRUNKEND [expr {$y + $b2}]
    pin $net metal7 [expr {$edge + $inward}] [expr {$y + ($b1 + $b2) / 2.0}]
    foreach half {-1 1} {
        second_branch $r $half $net
        junction [expr {$half * $P}] $y $net
    }
}

# Via4 rows under the branch and TopVia1 rows inside the band, on one Metal5 pad
proc junction {x y net} {
    lassign $::LANDING($net) t1 t2
    lassign $::BRANCH($net) m1 m2
    set a [expr {$x - $::DROPX}]
    set b [expr {$x + $::DROPX}]
    set v1 [expr {$m1 + 0.1}]
    set v2 [expr {$m2 - 0.1}]
    set t1 [expr {$t1 + 0.32}]
    set t2 [expr {$t2 - 0.32}]
    rect metal6 [expr {$a - 0.32}] [expr {$y + $t1 - 0.32}] [expr {$b + 0.32}] [expr {$y + $t2 + 0.32}]
    rect metal5 $a [expr {$y + min($v1, $t1)}] $b [expr {$y + max($v2, $t2)}]
    rect via4 $a [expr {$y + $v1}] $b [expr {$y + $v2}]
    rect via5 $a [expr {$y + $t1}] $b [expr {$y + $t2}]
}

# Metal4 from a junction on to the units either side, with a leaf into each one's pad.
# The dummy's pads carry its own ties, so a branch stops short of it.
proc second_branch {r half net} {
    lassign $::BRANCH($net) b1 b2
    set y [uy $r]
    set columns [expr {$half < 0 ? {1 2} : {3 4}}]
    set ends {}
    foreach c $columns sign {-1 1} {
        set shift [expr {[slice $r $c] eq "D" ? -($::PADX($net) + 0.35) : 0.3}]
        lappend ends [expr {[ux $c] + $sign * $shift}]
    }
    rect metal4 [lindex $ends 0] [expr {$y + $b1}] [lindex $ends 1] [expr {$y + $b2}]
    foreach c $columns sign {-1 1} {
        if {[slice $r $c] ne "D"} { leaf [ux $c] $y $net $sign }
    }
}

# Via3 where a branch lies over its pad. A branch stops at the unit's axis, short of the far IF
# column, so each pad takes its Via3 on the half towards the junction.
proc leaf {x y net side} {
    lassign $::BRANCH($net) b1 b2
    lassign $::PAD($net) p1 p2
    set y1 [expr {$y + max($b1, $p1) + 0.1}]
    set y2 [expr {$y + min($b2, $p2) - 0.1}]
    rect via3 [expr {$x - $side * ($::PADX($net) - 0.2)}] $y1 [expr {$x + $side * 0.1}] $y2
}

# One row's quiet tracks: steer0..3, vtail and gnd over all four units, out to the spine
proc row_tracks {r} {
    global T U
    set y [uy $r]
    foreach net {steer0 steer1 steer2 steer3 vtail gnd} {
        set w [expr {$net eq "gnd" ? 1.6 : 0.5}]
        set xs [spine $net]
        hwire metal4 [expr {$y + $T($net)}] [expr {[ux 1] + $U(pin.ifp) - 1.25}] [expr {$xs + [wide $net] / 2.0}] $w
        via4 $xs [expr {$y + $T($net)}] [expr {$net eq "gnd" ? 2 : 1}]
    }
    for {set c 1} {$c <= 4} {incr c} {
        set x [ux $c]
        set kind [slice $r $c]
        if {$kind eq "D"} { dummy $x $y; continue }
        via via3 [expr {$x + $U(pin.steer)}] [expr {$y + $T([dict get $::STEER $kind])}]
        via via3 [expr {$x + $U(pin.vtail)}] [expr {$y + $T(vtail)}]
        via via3 [expr {$x + $U(pin.gnd)}] [expr {$y + $T(gnd)}]
        # IF pins up to the unit's column lines
        foreach name {ifp ifn} {
            set px [expr {$x + $U(pin.$name)}]
            via via3 $px [expr {$y + $U($name)}]
            rect metal4 [expr {$px - 0.25}] [expr {$y + $U($name) - 0.25}] [expr {$px + 0.25}] [expr {$y + $U($name) + 0.25}]
            via4 $px [expr {$y + $U($name)}]
        }
    }
}

# The dummy: tail off (vtail on gnd), RF pads and steer on vrf, LO pads on vquad, collectors on vcc.
# vrf and vquad each come in on a Metal4 track and rise over their two pads on the axis, between
# the IF columns.
proc dummy {x y} {
    global PAD T U
    via via3 [expr {$x + $U(pin.vtail)}] [expr {$y + $T(gnd)}]
    via via3 [expr {$x + $U(pin.gnd)}] [expr {$y + $T(gnd)}]
    foreach net {vrf vquad} pads {{rfp rfm} {lop lon}} {
        set level [expr {$y + $T($net)}]
        hwire metal4 $level [expr {$x - 0.25}] [expr {[spine $net] + 0.5}] 0.5
        via4 [spine $net] $level
        set centres [lmap pad $pads { expr {$y + ([lindex $PAD($pad) 0] + [lindex $PAD($pad) 1]) / 2.0} }]
        set span [lsort -real [concat $level $centres]]
        vwire metal4 $x [expr {[lindex $span 0] - 0.25}] [expr {[lindex $span end] + 0.25}] 0.5
        foreach centre $centres { via via3 $x $centre }
    }
    via via3 [expr {$x + $U(pin.steer)}] [expr {$y + $T(vrf)}]
    foreach name {ifp ifn} { via via3 [expr {$x + $U(pin.$name)}] [expr {$y + $U($name)}] }
    rect metal4 [expr {$x + $U(pin.ifp) - 0.3}] [expr {$y + $U(ifp) - 0.25}] [expr {[spine vcc] + 1.5}] [expr {$y + $U(ifn) + 0.25}]
    via4 [spine vcc] [expr {$y + ($U(ifp) + $U(ifn)) / 2.0}] 2
}

# The spine: one Metal5 line for each quiet port, labelled at the top
proc spine_lines {} {
    global YTOP YBOT
    foreach net [dict keys $::SPINE] {
        set bottom [expr {$net eq "vcc" ? $YBOT + 0.4 : [uy 4] + 0.8}]
        vwire metal5 [spine $net] $bottom $YTOP [wide $net]
        pin $net metal5 [spine $net] [expr {$YTOP - 0.5}]
    }
}

# IF: a Metal5 line over each column for each phase, Metal4 buses under the array,
# and four interdigitated load fingers (A B A B, A = ifmp), 15 um each, two to a load.
# ifmp is the mirror image of ifmn but for the buses' heights, which the lines' lengths even out.
proc if_and_loads {rl} {
    global U YTOP YP YN YL YBOT
    set top [expr {[uy 1] + $U(ifn) + 0.5}]
    foreach c {1 2 3 4} {
        foreach name {ifp ifn} ybus [list $YP $YN] {
            set x [expr {[ux $c] + $U(pin.$name)}]
            vwire metal5 $x [expr {$YN - 1.5}] $top 2.0
            via4 $x $ybus 3
        }
    }
    hwire metal4 $YP [expr {[ux 1] + $U(pin.ifp) - 1.0}] [expr {[ux 4] + $U(pin.ifp) + 1.0}] 3.0
    hwire metal4 $YN [expr {[ux 1] + $U(pin.ifn) - 1.0}] [expr {[ux 4] + $U(pin.ifn) + 1.0}] 3.0
    set yhead [expr {$YL + 1.665}]
    foreach x {-24 -8 8 24} net {ifmp ifmn ifmp ifmn} {
        place $rl $x $YL
        set ybus [expr {$net eq "ifmp" ? $YP : $YN}]
        set bottom [expr {$x in {-8 8} ? $YBOT : $yhead - 0.2}]
        vwire metal5 $x $bottom [expr {$YP + 1.5}] 3.0
        via4 $x $ybus 3
        foreach layer {metal3 metal4} { hwire $layer $yhead [expr {$x - 1.5}] [expr {$x + 1.5}] 0.4 }
        foreach type {via2 via3 via4} { via $type $x $yhead 2.84 0.2 }
        if {$x in {-8 8}} { pin $net metal5 $x [expr {$YBOT + 0.3}] }
    }
    # vcc under the fingers, out to the spine
    set xv [spine vcc]
    rect metal2 -31.43 [expr {$YL - 2.6}] [expr {$xv + 1.5}] [expr {$YL - 1.48}]
    foreach type {via2 via3 via4} { via $type $xv [expr {$YL - 2.04}] 2.6 0.82 }
    foreach layer {metal3 metal4} { rect $layer [expr {$xv - 1.5}] [expr {$YL - 2.6}] [expr {$xv + 1.5}] [expr {$YL - 1.48}] }
}

proc mixer_core {rl} {
    global ox oy sx
    load mixer_core
    set ox 0; set oy 0; set sx 1
    array_units
    for {set r 1} {$r <= 4} {incr r} {
        foreach net {lop lon rfp rfm} { feed $r $net }
        row_tracks $r
    }
    spine_lines
    if_and_loads $rl
}

#----------------------------------------------------------------
# Build. Magic writes the GDS once: a second 'gds write' in the same run
# leaves pSD out of the generated resistors.
#----------------------------------------------------------------

set gds $out/mixer_core_magic.gds
file delete -force $gds
if {[catch {
    set r8 [rppd 8 0.716]
    set r5 [rppd 2 0.887]
    set rl [rppd 15 2.85]
    mixer_unit $r8 $r5
    mixer_core $rl
    gds write $gds
} problem]} {
    puts "ERROR: $problem"
    file delete -force $gds
}
quit -noprompt
