########################################################################
# mixer_core: the drawn, segmented Gilbert-cell core of rawmix.
#
# Run from the project's root (make layout does):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/mixer_core.tcl
# It writes $LAYOUT_OUT/mixer_core_magic.gds (default build/layout), which holds mixer_unit too.
# Magic leaves EXTBlock (111/0) off its rppd resistors: layout/extblock.py adds it and writes
# mixer_core.gds, the layout that sign-off reads.
#
# One mixer_unit (netlist: design/mixer_unit.sch) is 11 npn13G2, the kit's own cell read
# from sg13g2_pr.gds, and 5 rppd from Magic's generator with 'bar 0'. Its right half is
# drawn once and mirrored onto the left with p and n exchanged. Sixteen units form the
# 4 x 4 array of netlist/mixer_core.spice; each row gets its LO and RF feeds from the
# left edge through a tree that gives every unit the same length. The IF columns and
# the two shared loads (four interdigitated fingers) are mirror images of each other.
#
# Layers: Metal1 and Metal2 inside the unit, Metal3 for the unit's pins (vertical
# stubs) and emitter jumpers, Metal4 for the row tracks, Metal5 for the columns.
# All coordinates are in um.
########################################################################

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

# A via from Metal2 up to Metal5 with pads on Metal3 and Metal4 (stacked cuts are legal here)
proc stack {x y from to} {
    set names {{} {} via2 via3 via4}
    set metals {{} {} metal2 metal3 metal4 metal5}
    for {set m $from} {$m < $to} {incr m} {
        if {$m > $from} { rect [lindex $metals $m] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
        via [lindex $names $m] $x $y
    }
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
set U(steer)   9.7
set U(rfp)     10.45
set U(rfm)     11.2
set U(lon)     16.4
set U(lop)     17.2
set U(quad)    18.0
set U(ifp)     22.2
set U(ifn)     23.0
# The unit's pins: Metal3 stubs at these x, reaching the Metal4 row tracks
set U(pin.lop)   -0.6
set U(pin.lon)    0.6
set U(pin.rfp)   -0.6
set U(pin.rfm)    0.6
set U(pin.steer)  0.0
set U(pin.vtail) -1.0
set U(pin.gnd)    1.0
set U(pin.ifp)   -1.5
set U(pin.ifn)    1.5

# Metal4 row tracks over a unit (its own y), each 0.5 um wide but gnd (1.6)
array set T {
    gnd 1.1 vtail 2.5 steer0 3.5 steer1 4.5 steer2 5.5 steer3 6.5 vrf 7.5
    rfp.2 8.5 rfm.2 9.5 rfp.1 10.5 rfm.1 11.5 rfp.0 12.5 rfm.0 13.5
    vquad 14.5 lop.2 15.5 lon.2 16.5 lop.1 17.5 lon.1 18.5 lop.0 19.5 lon.0 20.5
}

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
    foreach x {16.75 10.05 3.35} ybase [list $yneut $yrf $U(steer)] {
        npn $x $yB
        vwire metal1 [expr {$x - 0.675}] [expr {$yB + 1.01}] [expr {$U(quad) + 0.2}] 0.5
        via via1 [expr {$x - 0.675}] $U(quad)
        vwire metal1 [expr {$x + 0.725}] [expr {$ybase - 0.2}] [expr {$yB - 1.02}] 0.5
        via via1 [expr {$x + 0.725}] $ybase
    }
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
    hwire metal2 $U(steer) -4.325  4.325  0.4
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
    # pins: Metal3 stubs from the unit's own tracks to where the row's Metal4 tracks pass
    vwire metal3 $U(pin.gnd)   [expr {$yg - 0.15}] 1.9 0.3
    vwire metal3 $U(pin.vtail) 0.85 3.35 0.3
    vwire metal3 $U(pin.steer) 3.35 [expr {$U(steer) + 0.15}] 0.3
    via via2 $U(pin.steer) $U(steer)
    vwire metal3 $U(pin.rfp) 7.35 [expr {$U(rfp) + 0.15}] 0.3
    via via2 $U(pin.rfp) $U(rfp)
    vwire metal3 $U(pin.rfm) 7.35 [expr {$U(rfm) + 0.15}] 0.3
    via via2 $U(pin.rfm) $U(rfm)
    vwire metal3 $U(pin.lop) 14.35 [expr {$U(lop) + 0.15}] 0.3
    via via2 $U(pin.lop) $U(lop)
    vwire metal3 $U(pin.lon) 14.35 16.75 0.3
    via via2 $U(pin.lon) $U(lon)
    foreach name {ifp ifn} {
        rect metal3 [expr {$U(pin.$name) - 0.2}] [expr {$U($name) - 0.2}] [expr {$U(pin.$name) + 0.2}] [expr {$U($name) + 0.2}]
        via via2 $U(pin.$name) $U($name)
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
    # labels for the unit alone (LVS of the unit); the core's own labels are on its tracks
    foreach {name x y layer} [list ifp $::U(pin.ifp) $::U(ifp) metal3 ifn $::U(pin.ifn) $::U(ifn) metal3 \
            lop $::U(pin.lop) 14.5 metal3 lon $::U(pin.lon) 14.5 metal3 rfp $::U(pin.rfp) 7.5 metal3 \
            rfm $::U(pin.rfm) 7.5 metal3 steer 0 3.5 metal3 vtail $::U(pin.vtail) 2.5 metal3 gnd $::U(pin.gnd) 1.4 metal3] {
        pin $name $layer $x $y
    }
}

#----------------------------------------------------------------
# The core: 4 x 4 units, the row feeds, the IF columns and the loads.
# Origin: the array's centre, about which the slices are point-symmetric.
#----------------------------------------------------------------

set P $U(width)
set Q $U(height)
# Slices as the array map in netlist/mixer_core.spice has them, row 1 at the top; D is the dummy
set MAP {{8 4 2 8} {1 8 8 4} {4 8 8 D} {8 2 4 8}}
set STEER {8 steer3 4 steer2 2 steer1 1 steer0}
set XE [expr {-2 * $P - 3.0}]                 ;# left edge, where the row feeds leave
set SPINE {vquad 0 vrf 2 steer0 4 steer1 6 steer2 8 steer3 10 vtail 12 gnd 15 vcc 19}
set XS [expr {2 * $P + 2.0}]                  ;# right spine (Metal5): its lines' centres from here
set YTOP [expr {2 * $Q}]
set YP [expr {-2 * $Q - 2.2}]                 ;# IF buses (Metal4, 3 um) under the array
set YN [expr {-2 * $Q - 5.7}]
set YL -59.0                                  ;# load fingers
set YBOT -62.0

proc ux {c} { return [expr {($c - 2.5) * $::P}] }
proc uy {r} { return [expr {(2 - $r) * $::Q}] }
proc spine {net} { return [expr {$::XS + [dict get $::SPINE $net]}] }
proc wide {net} { return [expr {$net in {gnd vcc} ? 3.0 : 1.0}] }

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

# One row's feed for one net (lop, lon, rfp or rfm): Metal4 from the left edge to the row's middle,
# then a tree (Metal5 jogs, Metal4 branches) with equal lengths to the four units' pins.
proc feed {r net} {
    global P T U XE
    set y [uy $r]
    set off $U(pin.$net)
    lassign [list [expr {$y + $T($net.0)}] [expr {$y + $T($net.1)}] [expr {$y + $T($net.2)}]] y0 y1 y2
    hwire metal4 $y0 $XE [expr {$off + 0.25}] 0.5
    vwire metal5 $off [expr {$y1 - 0.25}] [expr {$y0 + 0.25}] 0.5
    via4 $off $y0
    via4 $off $y1
    hwire metal4 $y1 [expr {-$P + $off - 0.25}] [expr {$P + $off + 0.25}] 0.5
    foreach x [list [expr {-$P + $off}] [expr {$P + $off}]] {
        vwire metal5 $x [expr {$y2 - 0.25}] [expr {$y1 + 0.25}] 0.5
        via4 $x $y1
        via4 $x $y2
        hwire metal4 $y2 [expr {$x - $P / 2.0 - 0.25}] [expr {$x + $P / 2.0 + 0.25}] 0.5
    }
    for {set c 1} {$c <= 4} {incr c} {
        if {[lindex $::MAP [expr {$r - 1}] [expr {$c - 1}]] ne "D"} { via via3 [expr {[ux $c] + $off}] $y2 }
    }
    pin $net metal4 [expr {$XE + 0.5}] $y0
}

# One row's quiet tracks: steer0..3, vtail and gnd over all four units, out to the right spine
proc row_tracks {r} {
    global T U
    set y [uy $r]
    foreach net {steer0 steer1 steer2 steer3 vtail gnd} {
        set w [expr {$net eq "gnd" ? 1.6 : 0.5}]
        set xs [spine $net]
        hwire metal4 [expr {$y + $T($net)}] [expr {[ux 1] + $U(pin.vtail) - 0.25}] [expr {$xs + [wide $net] / 2.0}] $w
        via4 $xs [expr {$y + $T($net)}] [expr {$net eq "gnd" ? 2 : 1}]
    }
    for {set c 1} {$c <= 4} {incr c} {
        set x [ux $c]
        set slice [lindex $::MAP [expr {$r - 1}] [expr {$c - 1}]]
        if {$slice eq "D"} { dummy $x $y; continue }
        via via3 [expr {$x + $U(pin.steer)}] [expr {$y + $T([dict get $::STEER $slice])}]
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

# The dummy: tail off (vtail on gnd), RF and steer on vrf, LO on vquad, collectors on vcc
proc dummy {x y} {
    global T U
    via via3 [expr {$x + $U(pin.vtail)}] [expr {$y + $T(gnd)}]
    via via3 [expr {$x + $U(pin.gnd)}] [expr {$y + $T(gnd)}]
    foreach pin {steer rfp rfm} { via via3 [expr {$x + $U(pin.$pin)}] [expr {$y + $T(vrf)}] }
    foreach pin {lop lon} { via via3 [expr {$x + $U(pin.$pin)}] [expr {$y + $T(vquad)}] }
    foreach net {vrf vquad} {
        hwire metal4 [expr {$y + $T($net)}] [expr {$x + $U(pin.lop) - 0.25}] [expr {[spine $net] + 0.5}] 0.5
        via4 [spine $net] [expr {$y + $T($net)}]
    }
    foreach name {ifp ifn} { via via3 [expr {$x + $U(pin.$name)}] [expr {$y + $U($name)}] }
    rect metal4 [expr {$x + $U(pin.ifp) - 0.3}] [expr {$y + $U(ifp) - 0.25}] [expr {[spine vcc] + 1.5}] [expr {$y + $U(ifn) + 0.25}]
    via4 [spine vcc] [expr {$y + ($U(ifp) + $U(ifn)) / 2.0}] 2
}

# The right spine: one Metal5 line for each quiet port, labelled at the top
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
