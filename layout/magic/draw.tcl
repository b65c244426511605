# ----------------------------------------------------------------------
# draw.tcl  Devices, rings and wiring for SKY130 analog cells
# ----------------------------------------------------------------------
# Lengths are in um. Shapes go through draw::rect, which snaps them to
# the 5 nm grid and mirrors them about draw::axis when draw::mirror is set.
# The rules come from the kit file's [layout] section, which sizes.tcl
# holds as the dict layout, so sizes.tcl must be read first.

namespace eval draw {
    variable mirror 0
    variable axis   0.0
    variable dry    0
    variable tracks {}
    variable pending {}
    variable drops  [dict create]
    variable trunks {}
    variable bars   {}
    variable tag    ""
    variable count  0

    # ---- Rules in use ---------------------------------------------------
    if {![info exists ::layout]} {
        error "draw.tcl: no layout rules; read sizes.tcl first"
    }
    variable CD   [dict get $::layout column_um]
    variable CE   [dict get $::layout contact_margin_um]
    variable CAP  [dict get $::layout end_cap_um]
    variable GB   [dict get $::layout strap_gap_um]
    variable SH   [dict get $::layout strap_um]
    variable IG   [dict get $::layout island_gap_um]
    variable RE   [dict get $::layout row_end_um]
    variable RG   [dict get $::layout row_gap_um]
    variable TR   [dict get $::layout tap_row_um]
    variable SPAN [dict get $::layout tap_span_um]
    variable TW   [dict get $::layout track_um]
    variable TP   [dict get $::layout track_pitch_um]
    variable KW   [dict get $::layout trunk_um]
    variable KP   [dict get $::layout trunk_pitch_um]
    variable BW   [dict get $::layout bar_um]
    variable BP   [dict get $::layout bar_pitch_um]
    variable HL   [dict get $::layout head_um]
    variable HS   [dict get $::layout body_short_um]
    variable RS   [dict get $::layout resistor_gap_um]
    variable RM   [dict get $::layout ring_clearance_um]
    variable RT   [dict get $::layout ring_tap_um]
    variable RW   [dict get $::layout ring_metal_um]
    variable NE   [dict get $::layout well_margin_um]
    variable RO   [dict get $::layout ring_outside_um]
}

# ======================================================================
# Shapes
# ======================================================================

proc draw::snap {x} {
    return [expr {round($x * 200.0) / 200.0}]
}

proc draw::gx {x} {
    variable mirror
    variable axis
    if {$mirror} {
        return [expr {2.0 * $axis - $x}]
    }
    return $x
}

proc draw::rect {layer x1 y1 x2 y2} {
    variable dry
    if {$dry} {
        return
    }
    set a [gx $x1]
    set b [gx $x2]
    set left   [expr {int(round(min($a, $b) * 200.0))}]
    set right  [expr {int(round(max($a, $b) * 200.0))}]
    set bottom [expr {int(round(min($y1, $y2) * 200.0))}]
    set top    [expr {int(round(max($y1, $y2) * 200.0))}]
    if {$left == $right || $bottom == $top} {
        error "draw::rect: empty $layer at ($x1 $y1 $x2 $y2)"
    }
    box values $left $bottom $right $top
    paint $layer
}

# Centred square or rectangle
proc draw::patch {layer x y width {height ""}} {
    if {$height eq ""} {
        set height $width
    }
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc draw::via1 {x y} {
    patch via1 $x $y 0.26
}

# A via1 from a device onto the track of net at y, kept so that the
# track can be cut back to the vias and trunks it serves
proc draw::drop {net x y} {
    variable dry
    variable drops
    if {$dry} {
        return
    }
    via1 $x $y
    dict lappend drops [format %.3f $y] [list $net [gx $x]]
}

proc draw::label {net layer x y {port ""}} {
    variable dry
    if {$dry} {
        return
    }
    set cx [expr {int(round([gx $x] * 200.0))}]
    set cy [expr {int(round($y * 200.0))}]
    box values [expr {$cx - 10}] [expr {$cy - 10}] [expr {$cx + 10}] [expr {$cy + 10}]
    magic::label $net c $layer
    if {$port ne ""} {
        magic::port make $port
    }
}

# ======================================================================
# Wire registry
# ======================================================================
# Tracks are horizontal metal2, trunks vertical metal3 and bars
# horizontal metal4, all kept in unmirrored cell coordinates.

# A cut track is registered at its full length for the router and
# painted by draw::connect, once the trunks are known.
proc draw::track {net y x1 x2 {cut 0}} {
    variable tracks
    variable pending
    variable tag
    variable TW
    set a [gx $x1]
    set b [gx $x2]
    if {$cut} {
        lappend pending [llength $tracks]
    } else {
        rect metal2 $x1 [expr {$y - $TW / 2}] $x2 [expr {$y + $TW / 2}]
    }
    lappend tracks [list $net $y [expr {min($a, $b)}] [expr {max($a, $b)}] $tag]
}

proc draw::trunk {net x y1 y2} {
    variable trunks
    variable KW
    rect metal3 [expr {$x - $KW / 2}] $y1 [expr {$x + $KW / 2}] $y2
    lappend trunks [list $net [gx $x] [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

proc draw::bar {net y x1 x2} {
    variable bars
    variable BW
    set a [gx $x1]
    set b [gx $x2]
    rect metal4 $x1 [expr {$y - $BW / 2}] $x2 [expr {$y + $BW / 2}]
    lappend bars [list $net $y [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

# Vias go wherever a trunk crosses a track or bar of its own net.
proc draw::connect {} {
    variable tracks
    variable trunks
    variable bars
    variable mirror
    set saved $mirror
    set mirror 0
    cut_tracks
    foreach trunk $trunks {
        lassign $trunk net x y1 y2
        foreach track $tracks {
            lassign $track other y a b
            if {$other eq $net && $x - 0.2 >= $a && $x + 0.2 <= $b && $y - 0.2 >= $y1 && $y + 0.2 <= $y2} {
                patch via2 $x $y 0.28
            }
        }
        foreach bar $bars {
            lassign $bar other y a b
            if {$other eq $net && $x - 0.2 >= $a && $x + 0.2 <= $b && $y - 0.2 >= $y1 && $y + 0.2 <= $y2} {
                patch via3 $x $y 0.32
            }
        }
    }
    set mirror $saved
}

# Cut tracks end 0.3 um past the outermost via or trunk of their net,
# which leaves metal2 enough to enclose via1 and via2.
proc draw::cut_tracks {} {
    variable tracks
    variable pending
    variable drops
    variable trunks
    variable TW
    foreach index $pending {
        lassign [lindex $tracks $index] net y a b tag
        set xs {}
        set key [format %.3f $y]
        if {[dict exists $drops $key]} {
            foreach drop [dict get $drops $key] {
                lassign $drop other x
                if {$other eq $net && $x >= $a && $x <= $b} {
                    lappend xs $x
                }
            }
        }
        foreach trunk $trunks {
            lassign $trunk other x y1 y2
            if {$other eq $net && $x - 0.2 >= $a && $x + 0.2 <= $b && $y - 0.2 >= $y1 && $y + 0.2 <= $y2} {
                lappend xs $x
            }
        }
        if {[llength $xs] == 0} {
            error "draw::cut_tracks: track of $net at y $y serves nothing"
        }
        set left [expr {max($a, [tcl::mathfunc::min {*}$xs] - 0.3)}]
        set right [expr {min($b, [tcl::mathfunc::max {*}$xs] + 0.3)}]
        rect metal2 $left [expr {$y - $TW / 2}] $right [expr {$y + $TW / 2}]
        lset tracks $index [list $net $y $left $right $tag]
    }
    set pending {}
}

# Wires of different nets that come closer than their rule are a
# floorplan error, found here rather than by LVS.
proc draw::check_wires {} {
    variable tracks
    variable trunks
    variable bars
    variable TW
    variable KW
    variable BW
    set problems {}
    foreach {kind list width space} [list track $tracks $TW 0.14 bar $bars $BW 0.30] {
        set count [llength $list]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $list $i] net y a b
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $list $j] other v c d
                if {$net ne $other && abs($y - $v) < $width + $space - 1e-6
                        && $a < $d + $space && $c < $b + $space} {
                    lappend problems "$kind $net at y $y and $other at y $v"
                }
            }
        }
    }
    set count [llength $trunks]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $trunks $i] net x a b
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $trunks $j] other u c d
            if {$net ne $other && abs($x - $u) < $KW + 0.30 - 1e-6
                    && $a < $d + 0.3 && $c < $b + 0.3} {
                lappend problems "trunk $net at x $x and $other at x $u"
            }
        }
    }
    return $problems
}

# Pieces of one net that no trunk or bar joins. Tracks of a group's ring
# net are joined through the ring.
proc draw::check_nets {} {
    variable tracks
    variable trunks
    variable bars
    set items [concat $tracks $trunks $bars]
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    set links {}
    set first_trunk [llength $tracks]
    set first_bar [expr {$first_trunk + [llength $trunks]}]
    for {set i 0} {$i < $first_trunk} {incr i} {
        lassign [lindex $tracks $i] net y a b tag
        for {set j [expr {$i + 1}]} {$j < $first_trunk} {incr j} {
            lassign [lindex $tracks $j] other v c d mark
            if {$other eq $net && $tag ne "" && $tag eq $mark && [lindex $tag 1] eq $net} {
                lappend links $i $j
            }
        }
    }
    for {set k $first_trunk} {$k < $first_bar} {incr k} {
        lassign [lindex $items $k] net x y1 y2
        for {set i 0} {$i < $count} {incr i} {
            if {$i >= $first_trunk && $i < $first_bar} {
                continue
            }
            lassign [lindex $items $i] other y a b
            if {$other eq $net && $x - 0.2 >= $a && $x + 0.2 <= $b && $y - 0.2 >= $y1 && $y + 0.2 <= $y2} {
                lappend links $k $i
            }
        }
    }
    foreach {i j} $links {
        set p [find_root parent $i]
        set q [find_root parent $j]
        set parent($p) $q
    }
    set pieces [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict set pieces [lindex $items $i 0] [find_root parent $i] 1
    }
    set split {}
    dict for {net roots} $pieces {
        if {[dict size $roots] > 1} {
            lappend split "$net ([dict size $roots] pieces)"
        }
    }
    return $split
}

proc draw::find_root {array i} {
    upvar 1 $array parent
    while {$parent($i) != $i} {
        set i $parent($i)
    }
    return $i
}

# ======================================================================
# MOS rows
# ======================================================================
# A row is a dict: type (n or p), islands, top and bottom (the gate nets
# strapped above and below the diffusion), order (source and drain
# nets, top first) and, if set, centred. An island is a dict: w, l and
# nets (column, gate, column and so on), or w, l and dummy 1. Islands
# share their bottom edge. Gate fingers reach the strap of their net and stop at an end cap
# on the other side. The first gate net of a side has its track on the
# strap, the others a track further out, reached by a metal1 riser.

proc draw::island {w l nets} {
    return [dict create w $w l $l nets $nets dummy 0]
}

proc draw::dummy {w l} {
    return [dict create w $w l $l nets {} dummy 1]
}

# Bottom gates move to the top when the slots between the straps are
# too few for the sources and drains.
proc draw::mos_row {type islands top bottom order} {
    variable GB
    variable SH
    variable TP
    set high_w 0.0
    set nets $order
    foreach island $islands {
        set high_w [expr {max($high_w, [dict get $island w])}]
        foreach {column gate} [dict get $island nets] {
            if {[lsearch -exact $nets $column] < 0} {
                lappend nets $column
            }
        }
    }
    set slots [expr {int(floor(($high_w + 2 * $GB + $SH - $TP) / $TP + 1e-9))}]
    if {[llength $bottom] > 0 && [llength $nets] > $slots} {
        set top [concat $top $bottom]
        set bottom {}
    }
    return [dict create kind mos type $type islands $islands top $top bottom $bottom order $order]
}

proc draw::island_width {island} {
    variable CD
    set l [dict get $island l]
    if {[dict get $island dummy]} {
        set gates 1
    } else {
        set gates [expr {([llength [dict get $island nets]] - 1) / 2}]
    }
    return [expr {($gates + 1) * $CD + $gates * $l}]
}

proc draw::mos_plan {row} {
    variable GB
    variable SH
    variable IG
    variable TP
    variable TW
    variable CAP
    variable RE
    set top [dict get $row top]
    set bottom [dict get $row bottom]

    # Islands from left to right
    set margin $RE
    set x $margin
    set places {}
    set high_w 0.0
    foreach island [dict get $row islands] {
        lappend places $x
        set x [expr {$x + [island_width $island] + $IG}]
        set high_w [expr {max($high_w, [dict get $island w])}]
    }
    set width [expr {$x - $IG + $margin}]

    # Gate tracks outward from the straps
    set top_y [snap [expr {$high_w + $GB + $SH / 2}]]
    set bottom_y [snap [expr {-$GB - $SH / 2}]]
    set gates {}
    set k 0
    foreach net $top {
        dict set gates $net [snap [expr {$top_y + $k * $TP}]]
        incr k
    }
    set k 0
    foreach net $bottom {
        dict set gates $net [snap [expr {$bottom_y - $k * $TP}]]
        incr k
    }

    # Sources and drains in the slots between the straps
    set nets {}
    foreach net [dict get $row order] {
        if {[lsearch -exact $nets $net] < 0} {
            lappend nets $net
        }
    }
    foreach island [dict get $row islands] {
        foreach {column gate} [dict get $island nets] {
            if {[lsearch -exact $nets $column] < 0} {
                lappend nets $column
            }
        }
    }
    # A centred row keeps its tracks as far from one strap as the other.
    set first [expr {$top_y - $TP}]
    if {[dict exists $row centred] && [dict get $row centred] && [llength $bottom] > 0} {
        set first [expr {($top_y + $bottom_y + ([llength $nets] - 1) * $TP) / 2.0}]
    }
    set sources {}
    set k 0
    foreach net $nets {
        set y [snap [expr {$first - $k * $TP}]]
        if {[llength $bottom] > 0 && $y < $bottom_y + $TP - 1e-6} {
            error "draw::mos_plan: no slot left for $net"
        }
        dict set sources $net $y
        incr k
    }
    set tracks [concat $gates $sources]

    # Vertical extent
    set high [expr {$top_y + $SH / 2}]
    set low [expr {[llength $bottom] > 0 ? $bottom_y - $SH / 2 : -$CAP}]
    foreach {net y} $tracks {
        set high [expr {max($high, $y + $TW / 2)}]
        set low [expr {min($low, $y - $TW / 2)}]
    }
    return [dict create width $width low $low high $high places $places \
        tracks $tracks gates $gates sources $sources top_y $top_y bottom_y $bottom_y]
}

# Draws a row with its diffusion bottom at y0 and its left edge at x0.
# Returns the dummies' tie points as y, left and right x.
proc draw::mos_paint {row plan x0 y0} {
    variable CD
    variable CE
    variable CAP
    variable SH
    set type [dict get $row type]
    set top [dict get $row top]
    set bottom [dict get $row bottom]
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    set fet [expr {$type eq "n" ? "nmoslvt" : "pmoslvt"}]
    set gates [dict get $plan gates]
    set sources [dict get $plan sources]
    set top_y [expr {$y0 + [dict get $plan top_y]}]
    set bottom_y [expr {$y0 + [dict get $plan bottom_y]}]
    set y1 $y0

    # Fingers in order, as gate net, side and x span, for the straps
    set fingers {}
    set ties {}
    foreach island [dict get $row islands] x [dict get $plan places] {
        set x [expr {$x0 + $x}]
        set w [dict get $island w]
        set l [dict get $island l]
        set y2 [expr {$y0 + $w}]
        set xe [expr {$x + [island_width $island]}]
        rect $diff $x $y1 $xe $y2

        # ---- Dummy finger -------------------------------------------
        # Gate, drain and source are joined on li1 above the diffusion
        # and tied to the ring at half height.
        if {[dict get $island dummy]} {
            set gate [expr {$x + $CD}]
            rect $fet $gate $y1 [expr {$gate + $l}] $y2
            rect poly $gate [expr {$y1 - $CAP}] [expr {$gate + $l}] $y1
            set centre [expr {$gate + $l / 2.0}]
            set pad [expr {max($l, 0.27) / 2.0}]
            rect poly $gate $y2 [expr {$gate + $l}] [expr {$y2 + 0.2}]
            rect poly [expr {$centre - $pad}] [expr {$y2 + 0.12}] [expr {$centre + $pad}] [expr {$y2 + 0.45}]
            rect pc [expr {$centre - 0.085}] [expr {$y2 + 0.20}] [expr {$centre + 0.085}] [expr {$y2 + 0.37}]
            foreach column [list $x [expr {$xe - $CD}]] {
                set cx [expr {$column + $CE}]
                rect li $cx [expr {$y1 + $CE - 0.08}] [expr {$cx + 0.17}] [expr {$y2 + 0.45}]
                rect $contact $cx [expr {$y1 + $CE}] [expr {$cx + 0.17}] [expr {$y2 - $CE}]
            }
            rect li [expr {$x + $CE}] [expr {$y2 + 0.12}] [expr {$xe - $CE}] [expr {$y2 + 0.45}]
            lappend ties [expr {($y1 + $y2) / 2.0}] [expr {$x + $CE}] [expr {$xe - $CE}]
            lappend fingers {} none 0 0
            continue
        }

        # ---- Active fingers -----------------------------------------
        set pitch [expr {$CD + $l}]
        set index 0
        foreach {column gate} [dict get $island nets] {
            set cx [expr {$x + $index * $pitch}]
            set centre [expr {$cx + $CD / 2.0}]
            rect li [expr {$cx + $CE}] [expr {$y1 + $CE - 0.08}] [expr {$cx + $CE + 0.17}] [expr {$y2 - $CE + 0.08}]
            rect $contact [expr {$cx + $CE}] [expr {$y1 + $CE}] [expr {$cx + $CE + 0.17}] [expr {$y2 - $CE}]
            rect viali [expr {$cx + $CE}] [expr {$y1 + $CE}] [expr {$cx + $CE + 0.17}] [expr {$y2 - $CE}]
            set ty [expr {$y0 + [dict get $sources $column]}]
            rect metal1 [expr {$centre - 0.13}] [expr {min($y1, $ty - 0.16)}] \
                [expr {$centre + 0.13}] [expr {max($y2, $ty + 0.16)}]
            drop $column $centre $ty
            if {$gate eq ""} {
                break
            }
            set gx [expr {$cx + $CD}]
            rect $fet $gx $y1 [expr {$gx + $l}] $y2
            if {[lsearch -exact $top $gate] >= 0} {
                rect poly $gx $y2 [expr {$gx + $l}] [expr {$top_y - $SH / 2}]
                set side top
            } else {
                rect poly $gx $y2 [expr {$gx + $l}] [expr {$y2 + $CAP}]
            }
            if {[lsearch -exact $bottom $gate] >= 0} {
                rect poly $gx [expr {$bottom_y + $SH / 2}] [expr {$gx + $l}] $y1
                set side bottom
            } else {
                rect poly $gx [expr {$y1 - $CAP}] [expr {$gx + $l}] $y1
            }
            if {[lsearch -exact [concat $top $bottom] $gate] < 0} {
                error "draw::mos_paint: gate $gate has no strap"
            }
            lappend fingers $gate $side $gx [expr {$gx + $l}]
            incr index
        }
    }

    # ---- Gate straps ----------------------------------------------------
    # A strap runs over the neighbouring fingers of one net on one side.
    foreach side {top bottom} y [list $top_y $bottom_y] {
        set segments {}
        set current {}
        foreach {gate where a b} $fingers {
            if {$where eq "none" || ($where eq $side && [llength $current] > 0 && [lindex $current 0] ne $gate)} {
                if {[llength $current] > 0} {
                    lappend segments $current
                }
                set current {}
            }
            if {$where ne $side} {
                continue
            }
            if {[llength $current] == 0} {
                set current [list $gate $a $b]
            } else {
                lset current 2 $b
            }
        }
        if {[llength $current] > 0} {
            lappend segments $current
        }
        foreach segment $segments {
            lassign $segment gate a b
            rect poly $a [expr {$y - $SH / 2}] $b [expr {$y + $SH / 2}]
            rect li $a [expr {$y - 0.15}] $b [expr {$y + 0.15}]
            rect pc [expr {$a + 0.08}] [expr {$y - 0.15}] [expr {$b - 0.08}] [expr {$y + 0.15}]
            set ty [expr {$y0 + [dict get $gates $gate]}]
            set count [expr {max(1, int(($b - $a) / 5.0))}]
            for {set k 0} {$k < $count} {incr k} {
                set xs [snap [expr {$a + ($b - $a) * ($k + 0.5) / $count}]]
                patch viali $xs $y 0.17
                rect metal1 [expr {$xs - 0.13}] [expr {min($y, $ty) - 0.18}] \
                    [expr {$xs + 0.13}] [expr {max($y, $ty) + 0.18}]
                drop $gate $xs $ty
            }
        }
    }
    return $ties
}

# ======================================================================
# Poly resistor rows
# ======================================================================
# A row is a dict with its segments. A segment is a dict: w, l and nets
# (top and bottom head), or w, l and dummy 1. Segments stand upright on a
# common bottom edge, and the head tracks run across the heads. A segment
# shorter than the row reaches the top tracks with a metal1 riser.

proc draw::segment {w l top bottom} {
    return [dict create w $w l $l nets [list $top $bottom] dummy 0]
}

proc draw::res_dummy {w l} {
    return [dict create w $w l $l nets {} dummy 1]
}

proc draw::res_plan {row} {
    variable HL
    variable HS
    variable RS
    variable TP
    set count [llength [dict get $row segments]]
    set width [expr {($count - 1) * $RS}]
    set body 0.0
    set top_nets {}
    set bottom_nets {}
    foreach segment [dict get $row segments] {
        set body [expr {max($body, [snap [expr {[dict get $segment l] - $HS}]])}]
        set width [expr {$width + [dict get $segment w]}]
        if {[dict get $segment dummy]} {
            continue
        }
        lassign [dict get $segment nets] a b
        if {[lsearch -exact $top_nets $a] < 0} {
            lappend top_nets $a
        }
        if {[lsearch -exact $bottom_nets $b] < 0} {
            lappend bottom_nets $b
        }
    }
    if {[llength $top_nets] > 3 || [llength $bottom_nets] > 3} {
        error "draw::res_plan: more than three nets on one side"
    }
    set height [expr {2 * $HL + $body}]
    set tracks {}
    set index 0
    foreach net $top_nets {
        lappend tracks top $net [snap [expr {$height - 0.5 - $index * $TP}]]
        incr index
    }
    set index 0
    foreach net $bottom_nets {
        lappend tracks bottom $net [snap [expr {0.5 + $index * $TP}]]
        incr index
    }
    return [dict create width $width low 0.0 high $height tracks $tracks]
}

proc draw::res_paint {row plan x0 y0} {
    variable HL
    variable HS
    variable RS
    set tracks [dict get $plan tracks]
    set high [expr {$y0 + [dict get $plan high]}]
    set ties {}
    set x $x0
    foreach segment [dict get $row segments] {
        set w [dict get $segment w]
        set centre [expr {$x + $w / 2.0}]
        set body [snap [expr {[dict get $segment l] - $HS}]]
        set heads [list [list $y0 [expr {$y0 + $HL}]] \
            [list [expr {$y0 + $HL + $body}] [expr {$y0 + 2 * $HL + $body}]]]
        rect xpres $x [expr {$y0 + $HL}] [expr {$x + $w}] [expr {$y0 + $HL + $body}]
        foreach head $heads side {bottom top} {
            lassign $head a b
            rect xpc $x $a [expr {$x + $w}] $b
            rect viali [expr {$centre - 0.095}] [expr {$a + 0.085}] [expr {$centre + 0.095}] [expr {$b - 0.085}]
            set reach $b
            if {$side eq "top" && $b < $high - 1e-6} {
                set reach [expr {$high - 0.2}]
            }
            rect metal1 [expr {$centre - 0.13}] [expr {$a + 0.025}] [expr {$centre + 0.13}] [expr {$reach - 0.025}]
            if {[dict get $segment dummy]} {
                lappend ties [expr {($a + $b) / 2.0}] $centre $centre
                continue
            }
            set net [lindex [dict get $segment nets] [expr {$side eq "top" ? 0 : 1}]]
            foreach {where other y} $tracks {
                if {$where eq $side && $other eq $net} {
                    drop $net $centre [expr {$y0 + $y}]
                }
            }
        }
        set x [expr {$x + $w + $RS}]
    }
    return $ties
}

# ======================================================================
# Rings
# ======================================================================
# The ring's centre line is the box x1 y1 x2 y2. Taps and li1 run under a
# metal1 ring, and metal2 tracks of the ring's net cover its top and
# bottom sides.

proc draw::ring {type net x1 y1 x2 y2} {
    variable RT
    variable RW
    variable NE
    variable TW
    set tap [expr {$type eq "n" ? "psubdiff" : "nsubdiff"}]
    set contact [expr {$type eq "n" ? "psubdiffcont" : "nsubdiffcont"}]
    set h [expr {$RT / 2}]
    set m [expr {$RW / 2}]
    if {$type eq "p"} {
        set e [expr {$h + $NE}]
        rect nwell [expr {$x1 - $e}] [expr {$y1 - $e}] [expr {$x2 + $e}] [expr {$y2 + $e}]
    }

    # Taps, contacts kept clear of the corners
    rect $tap [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
    rect $tap [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    rect $tap [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
    rect $tap [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    set c 0.45
    rect $contact [expr {$x1 + $c}] [expr {$y1 - $h}] [expr {$x2 - $c}] [expr {$y1 + $h}]
    rect $contact [expr {$x1 + $c}] [expr {$y2 - $h}] [expr {$x2 - $c}] [expr {$y2 + $h}]
    rect $contact [expr {$x1 - $h}] [expr {$y1 + $c}] [expr {$x1 + $h}] [expr {$y2 - $c}]
    rect $contact [expr {$x2 - $h}] [expr {$y1 + $c}] [expr {$x2 + $h}] [expr {$y2 - $c}]

    # li1, metal1 and the metal2 tracks
    foreach {ax ay bx by} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect li [expr {$ax - $h}] [expr {$ay - $h}] [expr {$bx + $h}] [expr {$by + $h}]
        rect metal1 [expr {$ax - $m}] [expr {$ay - $m}] [expr {$bx + $m}] [expr {$by + $m}]
    }
    rect viali [expr {$x1 + $c}] [expr {$y1 - $h}] [expr {$x2 - $c}] [expr {$y1 + $h}]
    rect viali [expr {$x1 + $c}] [expr {$y2 - $h}] [expr {$x2 - $c}] [expr {$y2 + $h}]
    rect viali [expr {$x1 - $h}] [expr {$y1 + $c}] [expr {$x1 + $h}] [expr {$y2 - $c}]
    rect viali [expr {$x2 - $h}] [expr {$y1 + $c}] [expr {$x2 + $h}] [expr {$y2 - $c}]
    foreach y [list $y1 $y2] {
        track $net $y [expr {$x1 - $m}] [expr {$x2 + $m}]
        rect via1 [expr {$x1 + 0.3}] [expr {$y - 0.13}] [expr {$x2 - 0.3}] [expr {$y + 0.13}]
    }
}

# ======================================================================
# Groups
# ======================================================================
# A group is a dict: type (n, p or r), ring (the ring's net), guard (0
# leaves the ring to a separate draw::group_ring call), width (inside the
# ring, at least) and rows, listed
# from the top. Each row has a kind, mos or res. The group's lower left
# corner goes to x0 y0. The result holds the outline (x1 y1 x2 y2) and
# the span of the inner tracks (left right).

proc draw::group_margin {type} {
    variable RT
    variable NE
    variable RM
    variable RO
    set outside [expr {$type eq "p" ? $RT / 2 + $NE : $RO}]
    return [list $outside [expr {$outside + $RM}]]
}

# Rows with their plans. A tap row goes between transistor rows wherever
# diffusion would otherwise lie too far from a tap (15 um, LU.2 and LU.3).
proc draw::group_plans {spec} {
    variable SPAN
    variable RG
    variable TR
    set plans {}
    set since 0.0
    foreach row [dict get $spec rows] {
        if {[dict get $row kind] eq "res"} {
            set plan [res_plan $row]
        } else {
            set plan [mos_plan $row]
        }
        set height [expr {[dict get $plan high] - [dict get $plan low]}]
        if {[dict get $row kind] eq "mos" && $since > 0 && $since + $height > $SPAN} {
            set half [expr {$TR / 2}]
            lappend plans [dict create kind tap] [dict create width 0.0 low -$half high $half]
            set since 0.0
        }
        lappend plans $row $plan
        set since [expr {$since + $height + $RG}]
    }
    return $plans
}

proc draw::group_size {spec} {
    variable RG
    set plans [group_plans $spec]
    lassign [group_margin [dict get $spec type]] outside inside
    set width 0.0
    set height 0.0
    foreach {row plan} $plans {
        set width [expr {max($width, [dict get $plan width])}]
        set height [expr {$height + [dict get $plan high] - [dict get $plan low]}]
    }
    set height [expr {$height + $RG * ([llength $plans] / 2 - 1)}]
    if {[dict exists $spec width]} {
        set width [expr {max($width, [dict get $spec width])}]
    }
    return [list [snap [expr {$width + 2 * $inside}]] [snap [expr {$height + 2 * $inside}]]]
}

# Rows are painted, or with tracks 0 only measured for their dummies' ties.
proc draw::group_rows {spec x0 y0 tracks} {
    variable RG
    set net [dict get $spec ring]
    set plans [group_plans $spec]
    lassign [group_margin [dict get $spec type]] outside inside
    lassign [group_size $spec] width height
    set x1 [expr {$x0 + $outside}]
    set x2 [expr {$x0 + $width - $outside}]
    set inner [expr {$width - 2 * $inside}]
    set top [expr {$y0 + $height - $inside}]
    set ties {}
    foreach {row plan} $plans {
        set base [snap [expr {$top - [dict get $plan high]}]]
        set left [snap [expr {$x0 + $inside + ($inner - [dict get $plan width]) / 2.0}]]
        if {[dict get $row kind] eq "tap"} {
            if {$tracks} {
                tap_strip [dict get $spec type] $net $x1 $x2 $base
            }
        } elseif {[dict get $row kind] eq "res"} {
            foreach {y a b} [res_paint $row $plan $left $base] {
                lappend ties metal1 $y $a $b
            }
            foreach {side name y} [dict get $plan tracks] {
                if {$tracks} {
                    group_track $name [expr {$base + $y}] $net $x1 $x2
                }
            }
        } else {
            foreach {y a b} [mos_paint $row $plan $left $base] {
                lappend ties li $y $a $b
            }
            foreach {name y} [dict get $plan tracks] {
                if {$tracks} {
                    group_track $name [expr {$base + $y}] $net $x1 $x2
                }
            }
        }
        set top [expr {$base + [dict get $plan low] - $RG}]
    }
    return $ties
}

proc draw::group {spec x0 y0} {
    variable tag
    variable count
    lassign [group_margin [dict get $spec type]] outside inside
    lassign [group_size $spec] width height
    set tag "[incr count] [dict get $spec ring]"
    group_rows $spec $x0 $y0 1
    if {![dict exists $spec guard] || [dict get $spec guard]} {
        group_ring $spec $x0 $y0
    }
    set tag ""
    return [dict create x1 $x0 y1 $y0 x2 [expr {$x0 + $width}] y2 [expr {$y0 + $height}] \
        left [expr {$x0 + $outside + 0.4}] right [expr {$x0 + $width - $outside - 0.4}]]
}

# The ring, with the dummies tied to it at the ends of their rows
proc draw::group_ring {spec x0 y0} {
    variable dry
    variable tag
    variable count
    set type [dict get $spec type]
    lassign [group_margin $type] outside inside
    lassign [group_size $spec] width height
    set x1 [expr {$x0 + $outside}]
    set y1 [expr {$y0 + $outside}]
    set x2 [expr {$x0 + $width - $outside}]
    set y2 [expr {$y0 + $height - $outside}]
    set saved $dry
    set dry 1
    set ties [group_rows $spec $x0 $y0 0]
    set dry $saved
    set saved $tag
    if {$tag eq ""} {
        set tag "[incr count] [dict get $spec ring]"
    }
    ring [expr {$type eq "p" ? "p" : "n"}] [dict get $spec ring] $x1 $y1 $x2 $y2
    set middle [expr {($x1 + $x2) / 2.0}]
    foreach {layer y a b} $ties {
        set h [expr {$layer eq "li" ? 0.15 : 0.13}]
        if {$a < $middle} {
            rect $layer $x1 [expr {$y - $h}] [expr {$a + 0.17}] [expr {$y + $h}]
        } else {
            rect $layer [expr {$b - 0.17}] [expr {$y - $h}] $x2 [expr {$y + $h}]
        }
    }
    set tag $saved
}

# A tap strip across the group, joined to the ring at both ends
proc draw::tap_strip {type net x1 x2 y} {
    variable RT
    variable RW
    set tap [expr {$type eq "p" ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$type eq "p" ? "nsubdiffcont" : "psubdiffcont"}]
    set h [expr {$RT / 2}]
    set m [expr {$RW / 2}]
    rect $tap [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
    rect li [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
    rect $contact [expr {$x1 + 0.45}] [expr {$y - $h}] [expr {$x2 - 0.45}] [expr {$y + $h}]
    rect viali [expr {$x1 + 0.45}] [expr {$y - $h}] [expr {$x2 - 0.45}] [expr {$y + $h}]
    rect metal1 [expr {$x1 - $m}] [expr {$y - $m}] [expr {$x2 + $m}] [expr {$y + $m}]
    rect via1 [expr {$x1 + 0.3}] [expr {$y - 0.13}] [expr {$x2 - 0.3}] [expr {$y + 0.13}]
    group_track $net $y $net $x1 $x2
}

# Tracks of the ring's net run onto the ring and drop to it.
proc draw::group_track {name y net x1 x2} {
    if {$name eq $net} {
        track $name $y [expr {$x1 - 0.2}] [expr {$x2 + 0.2}]
        via1 $x1 $y
        via1 $x2 $y
    } else {
        track $name $y [expr {$x1 + 0.4}] [expr {$x2 - 0.4}] 1
    }
}
