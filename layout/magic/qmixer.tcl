# ----------------------------------------------------------------------
# qmixer.tcl  Quadrature mixer layout, SKY130
# ----------------------------------------------------------------------
# Runs in the cell's build folder, reads sizes.tcl there and writes
# qmixer.mag and qmixer.gds beside it.

set here [file dirname [file normalize [info script]]]
source sizes.tcl
source [file join $here draw.tcl]

# ======================================================================
# Devices
# ======================================================================

proc part {name key} {
    global devices
    return [dict get $devices $name $key]
}

proc require {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

# The source or drain of a transistor that is not the shared one
proc far_side {name common} {
    lassign [part $name nets] drain gate source
    if {$source eq $common} {
        return $drain
    }
    require {"$drain" eq "$common"} "$name touches neither side at $common"
    return $source
}

# Fingers of transistors that share one source or drain net, as islands.
# Finger pairs straddle a far-side column. Two transistors of one size
# share an island, their pairs in the order A B B A and their odd fingers
# at its two ends. Otherwise the transistors follow each other, and an
# odd finger ends an island.
proc shared_islands {common names {counts ""}} {
    if {$counts eq ""} {
        set counts [lmap name $names {part $name m}]
    }
    set w [part [lindex $names 0] w]
    set l [part [lindex $names 0] l]
    set islands {}
    if {[llength $names] == 2} {
        lassign $names a b
        lassign $counts count_a count_b
        if {[part $b w] != $w || [part $b l] != $l} {
            return [concat [shared_islands $common [list $a] [list $count_a]] \
                [shared_islands $common [list $b] [list $count_b]]]
        }
        set gate_a [lindex [part $a nets] 1]
        set gate_b [lindex [part $b nets] 1]
        set far_a [far_side $a $common]
        set far_b [far_side $b $common]
        set nets [expr {$count_a % 2 ? [list $far_a $gate_a $common] : [list $common]}]
        set pairs [dict create $a [expr {$count_a / 2}] $b [expr {$count_b / 2}]]
        set total [expr {$count_a / 2 + $count_b / 2}]
        for {set i 0} {$i < $total} {incr i} {
            set want [expr {$i % 4 == 0 || $i % 4 == 3 ? $a : $b}]
            if {[dict get $pairs $want] == 0} {
                set want [expr {$want eq $a ? $b : $a}]
            }
            dict incr pairs $want -1
            set gate [expr {$want eq $a ? $gate_a : $gate_b}]
            set far [expr {$want eq $a ? $far_a : $far_b}]
            lappend nets $gate $far $gate $common
        }
        if {$count_b % 2} {
            lappend nets $gate_b $far_b
        }
        return [list [draw::island $w $l $nets]]
    }
    set nets {}
    foreach name $names count $counts {
        set gate [lindex [part $name nets] 1]
        set far [far_side $name $common]
        if {[llength $nets] > 1 && ([part $name w] != $w || [part $name l] != $l)} {
            lappend islands [draw::island $w $l $nets]
            set nets {}
        }
        set w [part $name w]
        set l [part $name l]
        if {$count % 2} {
            if {[llength $nets] == 0} {
                set nets [list $far $gate $common]
            } else {
                lappend nets $gate $far
                lappend islands [draw::island $w $l $nets]
                set nets {}
            }
        }
        for {set i 0} {$i < $count / 2} {incr i} {
            if {[llength $nets] == 0} {
                set nets [list $common]
            }
            lappend nets $gate $far $gate $common
        }
    }
    if {[llength $nets] > 1} {
        lappend islands [draw::island $w $l $nets]
    }
    return $islands
}

# Islands packed into rows no wider than width, in order
proc pack_rows {islands width} {
    set rows {}
    set row {}
    set used 0.0
    foreach island $islands {
        set size [expr {[draw::island_width $island] + $draw::IG}]
        if {[llength $row] > 0 && $used + $size > $width} {
            lappend rows $row
            set row {}
            set used 0.0
        }
        lappend row $island
        set used [expr {$used + $size}]
    }
    if {[llength $row] > 0} {
        lappend rows $row
    }
    return $rows
}

# ======================================================================
# Channel groups
# ======================================================================

# The switching quad: units of one finger of each transconductor, in the
# order 1 2 3 4 and back, so every transconductor has the same centroid.
# An even finger count gives rows in pairs, each pair holding the same
# units. The second row of a pair starts from the other drain and holds
# the sources in swapped places, so that both outputs and both source
# nodes see the same columns and track lengths. The tracks are centred
# between the straps, and the two rows give each source node an output
# track of either polarity for a neighbour. An odd count gives one row.
proc quad_rows {channel pairs} {
    set names [lmap k {1 2 3 4} {string cat mt $channel $k}]
    lassign [part [lindex $names 0] nets] d1 g1 s1
    lassign [part [lindex $names 1] nets] d2 g2 s2
    lassign [part [lindex $names 2] nets] d3 g3 s3
    lassign [part [lindex $names 3] nets] d4 g4 s4
    require {"$s1" eq "$s2" && "$d2" eq "$d3" && "$s3" eq "$s4" && "$d4" eq "$d1"} "quad $channel is wired otherwise"
    require {"$g1" eq "$g3" && "$g2" eq "$g4"} "quad $channel gates are wired otherwise"
    set w [part [lindex $names 0] w]
    set l [part [lindex $names 0] l]
    set m [part [lindex $names 0] m]
    set blocks [list \
        [list $d1 [list $g1 $s1 $g2 $d2 $g3 $s3 $g4 $d1] [list $g4 $s3 $g3 $d2 $g2 $s1 $g1 $d1] \
            [list $d1 $s1 $s3 $d2]] \
        [list $d2 [list $g3 $s3 $g4 $d1 $g1 $s1 $g2 $d2] [list $g2 $s1 $g1 $d1 $g4 $s3 $g3 $d2] \
            [list $d2 $s1 $s3 $d1]]]
    if {$m % 2} {
        return [list [quad_row $w $l $g1 $g2 [lindex $blocks 0] $m]]
    }
    set half [expr {$m / 2}]
    set rows {}
    for {set k 0} {$k < $pairs} {incr k} {
        set count [expr {($half * ($k + 1)) / $pairs - ($half * $k) / $pairs}]
        foreach block $blocks {
            lappend rows [quad_row $w $l $g1 $g2 $block $count]
        }
    }
    return $rows
}

# Fewest pairs of quad rows that fit the width
proc quad_fit {channel width} {
    set m [part mt${channel}1 m]
    if {$m % 2} {
        return 1
    }
    for {set pairs 1} {$pairs < $m / 2} {incr pairs} {
        set rows [quad_rows $channel $pairs]
        set widest [tcl::mathfunc::max {*}[lmap row $rows {dict get [draw::mos_plan $row] width}]]
        if {$widest <= $width} {
            break
        }
    }
    return $pairs
}

# One row of count units between end dummies
proc quad_row {w l top bottom block count} {
    lassign $block start forward backward order
    set nets [list $start]
    for {set k 0} {$k < $count} {incr k} {
        lappend nets {*}[expr {$k % 2 ? $backward : $forward}]
    }
    set islands [list [draw::dummy $w $l] [draw::island $w $l $nets] [draw::dummy $w $l]]
    set row [draw::mos_row n $islands [list $top] [list $bottom] $order]
    return [dict replace $row centred 1]
}

proc quad_group {channel pairs} {
    set bulk [lindex [part mt${channel}1 nets] 3]
    return [dict create type n ring $bulk guard 0 rows [quad_rows $channel $pairs]]
}

# The quad's guard ring is drawn on its own, so a variant can leave it out.
proc quad_guard_ring {spec box} {
    draw::group_ring $spec [dict get $box x1] [dict get $box y1]
}

# Lift devices in rows of two islands, one of each side, their order
# swapped from row to row. Both diffusion sides of a lift sit on its
# source node, and its gate is strapped to the other side's switch gate.
# The straps swap sides with the islands, so the two sides see the same
# tracks and the same strap lengths.
proc lift_row_set {channel count} {
    set a ml${channel}a
    set b ml${channel}b
    lassign [part $a nets] node_a gate_a
    lassign [part $b nets] node_b gate_b
    set m [part $a m]
    set w [part $a w]
    set l [part $a l]
    set rows {}
    for {set k 0} {$k < $count} {incr k} {
        set fingers [expr {($m * ($k + 1)) / $count - ($m * $k) / $count}]
        set islands {}
        foreach node [list $node_a $node_b] gate [list $gate_a $gate_b] {
            set nets [list $node]
            for {set i 0} {$i < $fingers} {incr i} {
                lappend nets $gate $node
            }
            lappend islands [draw::island $w $l $nets]
        }
        if {$k % 2} {
            lappend rows [draw::mos_row n [lreverse $islands] [list $gate_b] [list $gate_a] \
                [list $node_b $node_a]]
        } else {
            lappend rows [draw::mos_row n $islands [list $gate_a] [list $gate_b] \
                [list $node_a $node_b]]
        }
    }
    return $rows
}

# Fewest rows, in pairs, that fit the width
proc lift_rows {channel width} {
    set m [part ml${channel}a m]
    require {$m == [part ml${channel}b m]} "lift $channel sides differ in fingers"
    set count [expr {min(2, $m)}]
    while {1} {
        set rows [lift_row_set $channel $count]
        set widest [tcl::mathfunc::max {*}[lmap row $rows {dict get [draw::mos_plan $row] width}]]
        if {$widest <= $width || $count + 2 > $m} {
            return $rows
        }
        incr count 2
    }
}

# The lift rows are packed to the switch row or to width, whichever is wider.
proc switch_group {channel width} {
    set a ms${channel}a
    set b ms${channel}b
    set ground [lindex [part $a nets] 2]
    lassign [part $a nets] src_a gate_a
    lassign [part $b nets] src_b gate_b
    set switches [draw::mos_row n [shared_islands $ground [list $a $b]] \
        {} [list $gate_a $gate_b] [list $src_a $src_b $ground]]
    set width [expr {max($width, [dict get [draw::mos_plan $switches] width])}]
    set rows [lift_rows $channel $width]
    lappend rows $switches
    return [dict create type n ring $ground rows $rows]
}

# The two load legs interleaved, with a dummy segment at each end
proc load_group {channel} {
    set p rl${channel}p
    set n rl${channel}n
    lassign [part $p nets] top_p bottom_p ground
    lassign [part $n nets] top_n bottom_n
    set w [part $p w]
    set l [part $p l]
    set leg_p [draw::segment $w $l $top_p $bottom_p]
    set leg_n [draw::segment [part $n w] [part $n l] $top_n $bottom_n]
    set segments [list [draw::res_dummy $w $l]]
    for {set k 0} {$k < [part $p m]} {incr k} {
        lappend segments {*}[expr {$k % 2 ? [list $leg_n $leg_p] : [list $leg_p $leg_n]}]
    }
    lappend segments [draw::res_dummy $w $l]
    set row [dict create kind res segments $segments]
    return [dict create type r ring $ground rows [list $row]]
}

# ======================================================================
# Bias groups
# ======================================================================

# Segments of resistors in order, each one's m of them
proc segments {names} {
    set segments {}
    foreach name $names {
        lassign [part $name nets] top bottom
        set segment [draw::segment [part $name w] [part $name l] $top $bottom]
        lappend segments {*}[lrepeat [part $name m] $segment]
    }
    return $segments
}

# Gate resistors on either side of the reference resistor
proc resistor_group {} {
    set ground [lindex [part rbp nets] 2]
    set row [dict create kind res segments [segments {rbp rr rbn}]]
    return [dict create type r ring $ground width [dict get $::layout bias_res_width_um] rows [list $row]]
}

proc coupling_group {name width} {
    lassign [part $name nets] drain gate source bulk
    set m [part $name m]
    set pitch [expr {[part $name l] + $draw::CD}]
    set per_row [expr {max(1, min($m, int(($width - $draw::CD) / $pitch)))}]
    set count [expr {($m + $per_row - 1) / $per_row}]
    set rows {}
    for {set k 0} {$k < $count} {incr k} {
        set fingers [expr {($m * ($k + 1)) / $count - ($m * $k) / $count}]
        set islands [shared_islands $drain [list $name] [list $fingers]]
        lappend rows [draw::mos_row p $islands [list $gate] {} [list $drain]]
    }
    return [dict create type p ring $bulk rows $rows]
}

# Islands of at most limit fingers, with each transistor's fingers spread
# evenly over them
proc split_islands {common names limit} {
    set counts [lmap name $names {part $name m}]
    set pieces [expr {max(1, int(ceil(double([tcl::mathop::+ {*}$counts]) / $limit)))}]
    set islands {}
    for {set k 0} {$k < $pieces} {incr k} {
        set share [lmap count $counts {expr {($count * ($k + 1)) / $pieces - ($count * $k) / $pieces}}]
        lappend islands {*}[shared_islands $common $names $share]
    }
    return $islands
}

# Fingers of name's size that fit one row of width
proc row_fingers {name width} {
    return [expr {max(1, int(($width - $draw::CD) / ($draw::CD + [part $name l])))}]
}

# The transistors gated by pb sit in a well of their own, tapped to pb.
proc pb_well_group {width} {
    lassign [part mp1 nets] drain gate supply well
    set output [lindex [part mpf nets] 0]
    set limit [row_fingers mp1 $width]

    # Mirror, fixed reference, switch bias and trim units on one gate strap
    set islands [split_islands $supply {mp1 mp2} $limit]
    lappend islands {*}[split_islands $supply {mpf} $limit]
    lappend islands {*}[split_islands $supply {mwp} $limit]
    foreach bit {3 2 1 0} {
        lappend islands {*}[split_islands [lindex [part mpt$bit nets] 2] [list mpt$bit] $limit]
    }
    set rows {}
    foreach row [pack_rows $islands $width] {
        lappend rows [draw::mos_row p $row [list $gate] {} [list $supply $output]]
    }
    return [dict create type p ring $well rows $rows]
}

# Trim switches, trim inverters and the start-up pull-up
proc vdd_well_group {width} {
    set supply [lindex [part mps0 nets] 3]
    set switches [shared_islands $supply {mps0 mps1 mps2 mps3}]
    set gates [lmap bit {0 1 2 3} {lindex [part mps$bit nets] 1}]
    set rows [list [draw::mos_row p $switches $gates {} [list $supply]]]
    set inverters [shared_islands $supply {mpi0 mpi1 mpi2 mpi3}]
    lappend inverters {*}[shared_islands $supply {msu1}]
    set gates [lmap name {mpi0 mpi1 mpi2 mpi3 msu1} {lindex [part $name nets] 1}]
    lappend rows [draw::mos_row p $inverters $gates {} [list $supply]]
    return [dict create type p ring $supply rows $rows]
}

proc nmos_group {width} {
    set ground [lindex [part mn1 nets] 3]
    set gate [lindex [part mn1 nets] 1]

    # Reference mirror on the nb strap
    set islands [split_islands $ground {mn1} [row_fingers mn1 $width]]
    lappend islands {*}[split_islands [lindex [part mn2 nets] 2] {mn2} [row_fingers mn2 $width]]
    set rows {}
    foreach row [pack_rows $islands $width] {
        lappend rows [draw::mos_row n $row [list $gate] {} [list $ground]]
    }

    # Replicas, bias capacitor, start-up kick and trim inverters
    set replica [lindex [part mr nets] 2]
    set islands [shared_islands $replica {mr mrs}]
    lappend islands {*}[shared_islands $ground {mwb}]
    lappend islands {*}[shared_islands $ground {mcb}]
    lappend islands {*}[shared_islands $ground {msu2}]
    lappend islands {*}[shared_islands $ground {mni0 mni1 mni2 mni3}]
    set top [lmap name {mr mwb msu2 mni0 mni1} {lindex [part $name nets] 1}]
    set bottom [lmap name {mrs mni2 mni3} {lindex [part $name nets] 1}]
    foreach row [pack_rows $islands $width] {
        lappend rows [draw::mos_row n $row [lsort -unique $top] $bottom [list $ground]]
    }
    return [dict create type n ring $ground rows $rows]
}

# Start-up sense, in three rows that fit the top band
proc sense_group {} {
    set ground [lindex [part msu3 nets] 2]
    set gate [lindex [part msu3 nets] 1]
    set islands [split_islands $ground {msu3} [expr {([part msu3 m] + 2) / 3}]]
    set rows [lmap island $islands {draw::mos_row n [list $island] [list $gate] {} [list $ground]}]
    return [dict create type n ring $ground rows $rows]
}

# Gate bias resistors of one channel's switches, their parallel segments
# interleaved as the load legs are
proc switch_resistor_group {channel} {
    set a rk${channel}a
    set b rk${channel}b
    require {[part $a m] == [part $b m]} "switch resistors $channel differ in segments"
    set ground [lindex [part $a nets] 2]
    set legs {}
    foreach name [list $a $b] {
        lassign [part $name nets] bias gate
        lappend legs [draw::segment [part $name w] [part $name l] $gate $bias]
    }
    lassign $legs leg_a leg_b
    set segments {}
    for {set k 0} {$k < [part $a m]} {incr k} {
        lappend segments {*}[expr {$k % 2 ? [list $leg_b $leg_a] : [list $leg_a $leg_b]}]
    }
    set row [dict create kind res segments $segments]
    return [dict create type r ring $ground width [dict get $::layout lo_bias_res_width_um] rows [list $row]]
}

# ======================================================================
# Routing
# ======================================================================
# Trunks lie on lanes one trunk pitch apart, placed symmetrically about
# the centre line.

set lane_origin 0.0

proc lane_free {net x y1 y2} {
    foreach trunk $draw::trunks {
        lassign $trunk other u a b
        if {$other ne $net && abs($x - $u) < $draw::KW + 0.3 - 1e-6 && $a < $y2 + 0.3 && $y1 < $b + 0.3} {
            return 0
        }
    }
    return 1
}

proc mirror_x {x} {
    return [expr {2.0 * $draw::axis - $x}]
}

# Tracks of net that lie in a group and reach across x
proc tracks_in {net box x} {
    set found {}
    foreach track $draw::tracks {
        lassign $track other y a b
        if {$other eq $net && $y > [dict get $box y1] && $y < [dict get $box y2]
                && $x - 0.2 >= $a && $x + 0.2 <= $b} {
            lappend found $y
        }
    }
    return $found
}

# A trunk of net over the groups given, joining its tracks there, on the
# free lane nearest their middle or nearest toward. reach adds a point (a
# bar or the cell's edge) that the trunk must touch. A partner net gets
# the mirror image, over the mirrored groups. Lanes lie on a grid about
# lane_origin.
proc route {net boxes {reach ""} {partner ""} {toward ""}} {
    global lane_origin
    set low -1e9
    set high 1e9
    foreach box $boxes {
        set low [expr {max($low, [dict get $box left])}]
        set high [expr {min($high, [dict get $box right])}]
    }
    set prefer [expr {$toward eq "" ? ($low + $high) / 2.0 : $toward}]
    set first [expr {int(ceil(($low + 0.2 - $lane_origin) / $draw::KP))}]
    set last [expr {int(floor(($high - 0.2 - $lane_origin) / $draw::KP))}]
    set lanes {}
    for {set k $first} {$k <= $last} {incr k} {
        set x [draw::snap [expr {$lane_origin + $k * $draw::KP}]]
        lappend lanes [list [expr {abs($x - $prefer)}] $x]
    }
    foreach lane [lsort -real -index 0 $lanes] {
        set x [lindex $lane 1]
        set ys {}
        foreach box $boxes {
            lappend ys {*}[tracks_in $net $box $x]
            if {$partner ne ""} {
                lappend ys {*}[tracks_in $partner [mirror_box $box] [mirror_x $x]]
            }
        }
        if {[llength $ys] == 0} {
            error "$net has no track under x $x"
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.35}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.35}]
        if {$reach ne ""} {
            set y1 [expr {min($y1, $reach)}]
            set y2 [expr {max($y2, $reach)}]
        }
        if {[llength $ys] < 2 && $reach eq ""} {
            return ""
        }
        if {![lane_free $net $x $y1 $y2]} {
            continue
        }
        if {$partner ne "" && (abs([mirror_x $x] - $x) < $draw::KP - 1e-6 || ![lane_free $partner [mirror_x $x] $y1 $y2])} {
            continue
        }
        draw::trunk $net $x $y1 $y2
        if {$partner ne ""} {
            draw::trunk $partner [mirror_x $x] $y1 $y2
        }
        return [list $x $y1 $y2]
    }
    error "no free lane for $net between x $low and $high"
}

# Where a trunk must end to take a via onto a bar
proc bar_reach {y side} {
    return [expr {$side eq "down" ? $y - 0.3 : $y + 0.3}]
}

proc mirror_box {box} {
    set x1 [mirror_x [dict get $box x2]]
    set x2 [mirror_x [dict get $box x1]]
    return [dict replace $box x1 $x1 x2 $x2 left [mirror_x [dict get $box right]] right [mirror_x [dict get $box left]]]
}

# ======================================================================
# Floorplan
# ======================================================================
# Each side is a column of tiers, and each tier a row of groups. The
# first tiers of all three columns share the top band. The I channel is
# drawn on the left, and the Q channel is its mirror image.

set gap          [dict get $layout group_gap_um]
set edge         [dict get $layout edge_um]
set band         [dict get $layout band_um]

# nickel-sizer layout chooses these three row widths for each block from
# the kit file's candidates, and sizes.tcl holds the chosen ones.
set centre_width [dict get $layout centre_width_um]
set cap_width    [dict get $layout cap_width_um]
set lo_width     [dict get $layout lo_width_um]

proc lo_tier {channel} {
    global lo_width
    return [list [list lo_a $channel] [coupling_group mk${channel}a $lo_width] \
        [list lo_res $channel] [switch_resistor_group $channel] \
        [list lo_b $channel] [coupling_group mk${channel}b $lo_width]]
}

# Width of the LO tier or of the load, whichever is wider
proc channel_span {channel} {
    lassign [tier_size [lo_tier $channel]] span
    return [expr {max($span, [lindex [draw::group_size [load_group $channel]] 0])}]
}

# The lift rows are packed to the channel's span or to the quad, whichever
# is wider.
proc channel_tiers {channel pairs} {
    lassign [draw::group_margin n] outside inside
    set quad [quad_group $channel $pairs]
    set span [expr {max([channel_span $channel], [lindex [draw::group_size $quad] 0])}]
    set switch [switch_group $channel [expr {$span - 2 * $inside}]]
    return [list \
        [list [list load $channel] [load_group $channel]] \
        [list [list quad $channel] $quad] \
        [list [list switch $channel] $switch] \
        [lo_tier $channel]]
}

# The quad takes the row pairs that give the smallest outline, from one
# pair up to the fewest that fit the span, and the fewer on a tie. A quad
# a little wider than the span then widens the column rather than adding
# a pair of rows to every channel.
proc quad_pairs {centre} {
    lassign [draw::group_margin n] outside inside
    set most [quad_fit i [expr {[channel_span i] - 2 * $inside}]]
    set best 1
    for {set pairs 1} {$pairs <= $most} {incr pairs} {
        lassign [outline [channel_tiers i $pairs] $centre] width height
        set area [expr {$width * $height}]
        if {$pairs == 1 || $area < $least} {
            set best $pairs
            set least $area
        }
    }
    return $best
}

# The resistors, the vdd well and the start-up sense share the top band.
# The trim, start-up and supply trunks all pass through the vdd well, so
# it is drawn wider than its rows, with room for its lanes wherever the
# band puts it against the lane grid.
proc centre_tiers {} {
    global centre_width cap_width
    set lanes [expr {[dict get $::layout vdd_well_lanes] * $draw::KP}]
    set trims [dict replace [vdd_well_group $centre_width] width $lanes]
    return [list \
        [list res [resistor_group] vdd_well $trims sense [sense_group]] \
        [list cap_p [coupling_group mcp $cap_width]] \
        [list cap_n [coupling_group mcn $cap_width]] \
        [list pb_well [pb_well_group $centre_width]] \
        [list nmos [nmos_group $centre_width]]]
}

proc tier_size {tier} {
    global gap
    set width [expr {-$gap}]
    set height 0.0
    foreach {name spec} $tier {
        lassign [draw::group_size $spec] w h
        set width [expr {$width + $w + $gap}]
        set height [expr {max($height, $h)}]
    }
    return [list $width $height]
}

# Width, height, top band and lower height of the cell
proc outline {tiers centre} {
    global edge gap band
    lassign [column_size $tiers] channel_width channel_top channel_lower
    lassign [column_size $centre] centre_width centre_top centre_lower
    set top [expr {max($channel_top, $centre_top)}]
    set lower [expr {max($channel_lower, $centre_lower)}]
    set width [draw::snap [expr {2 * $edge + 2 * $channel_width + 2 * $gap + $centre_width}]]
    set height [draw::snap [expr {2 * $band + $top + $band + $lower}]]
    return [list $width $height $top $lower]
}

proc column_size {tiers} {
    global gap
    set width 0.0
    set height [expr {-$gap}]
    foreach tier [lrange $tiers 1 end] {
        lassign [tier_size $tier] w h
        set width [expr {max($width, $w)}]
        set height [expr {$height + $h + $gap}]
    }
    lassign [tier_size [lindex $tiers 0]] w h
    return [list [expr {max($width, $w)}] $h $height]
}

# Draws a column centred on x and returns its groups' outlines by name.
# A group alone in its tier is widened to the column, so that its tracks
# reach every trunk of the column. The quad's guard ring is drawn by its
# own call.
proc draw_column {tiers x top lower} {
    global gap
    lassign [column_size $tiers] column
    set boxes [dict create]
    set y $top
    set index 0
    foreach tier $tiers {
        lassign [tier_size $tier] width height
        if {$index == 1} {
            set y $lower
        }
        if {[llength $tier] == 2} {
            set spec [lindex $tier 1]
            lassign [draw::group_margin [dict get $spec type]] outside inside
            dict set spec width [expr {$column - 2 * $inside}]
            lset tier 1 $spec
            set width $column
        }
        set left [draw::snap [expr {$x - $width / 2.0}]]
        foreach {name spec} $tier {
            lassign [draw::group_size $spec] w h
            set box [draw::group $spec $left [draw::snap [expr {$y - $h}]]]
            if {[lindex $name 0] eq "quad"} {
                quad_guard_ring $spec $box
            }
            if {$draw::mirror} {
                set box [mirror_box $box]
            }
            dict set boxes $name $box
            set left [expr {$left + $w + $gap}]
        }
        set y [expr {$y - $height - $gap}]
        incr index
    }
    return $boxes
}

proc box_of {args} {
    global boxes
    return [dict get $boxes $args]
}

proc net_of {name index} {
    return [lindex [part $name nets] $index]
}

# A port's label goes where its trunk meets the cell's edge, or on its bar.
proc port_label {net index} {
    global height
    foreach trunk $draw::trunks {
        lassign $trunk other x y1 y2
        if {$other eq $net && ($y2 >= $height - 1e-6 || $y1 <= 1e-6)} {
            set y [expr {$y2 >= $height - 1e-6 ? $y2 - 0.3 : $y1 + 0.3}]
            draw::label $net metal3 $x $y $index
            return
        }
    }
    foreach bar $draw::bars {
        lassign $bar other y x1 x2
        if {$other eq $net} {
            draw::label $net metal4 [expr {$x1 + 0.5}] $y $index
            return
        }
    }
    error "port $net reaches no edge"
}

# Benches probe a few inner nets by name, so each gets a plain label on
# the middle of its first trunk.
proc probe_label {net} {
    foreach trunk $draw::trunks {
        lassign $trunk other x y1 y2
        if {$other eq $net} {
            draw::label $net metal3 $x [draw::snap [expr {($y1 + $y2) / 2.0}]]
            return
        }
    }
    error "probe net $net has no trunk"
}

# ======================================================================
# Build
# ======================================================================
# A failure leaves no layout behind and ends Magic with exit status 1.

file delete -force qmixer.mag qmixer.gds
if {[catch {

    # ---- Outline --------------------------------------------------------
    set tiers_c [centre_tiers]
    set pairs [quad_pairs $tiers_c]
    set tiers_i [channel_tiers i $pairs]
    set tiers_q [channel_tiers q $pairs]
    lassign [column_size $tiers_i] channel_width
    lassign [outline $tiers_i $tiers_c] width height top_height lower_height
    set draw::axis [draw::snap [expr {$width / 2.0}]]
    set axis $draw::axis
    set lane_origin $axis

    set top_y [expr {$height - $band}]
    set lower_y [expr {$top_y - $top_height - $band}]
    set gp_bar_y [draw::snap [expr {$lower_y + 1.0}]]
    set gn_bar_y [draw::snap [expr {$gp_bar_y + $draw::BP}]]
    set vdd_bar_y [draw::snap [expr {$height - 1.2}]]
    set vss_bar_y 1.2

    # ---- Groups ---------------------------------------------------------
    cellname create qmixer
    load qmixer
    units internal
    snap internal
    set channel_x [draw::snap [expr {$edge + $channel_width / 2.0}]]
    set boxes [draw_column $tiers_i $channel_x $top_y $lower_y]
    set draw::mirror 1
    draw_column $tiers_q $channel_x $top_y $lower_y
    set draw::mirror 0
    set boxes [dict merge $boxes [draw_column $tiers_c $axis $top_y $lower_y]]

    # ---- Supply and bias bars ---------------------------------------------
    set lo_res [box_of lo_res i]
    set vsw [net_of rkia 0]
    set vsw_bar_y [draw::snap [expr {[dict get $lo_res y1] + 1.5}]]
    set gate_left [dict get [box_of quad i] left]
    draw::bar vdd $vdd_bar_y $edge [expr {$width - $edge}]
    draw::bar vss $vss_bar_y $edge [expr {$width - $edge}]
    draw::bar gp $gp_bar_y $gate_left [mirror_x $gate_left]
    draw::bar gn $gn_bar_y $gate_left [mirror_x $gate_left]
    draw::bar $vsw $vsw_bar_y [dict get $lo_res left] [mirror_x [dict get $lo_res left]]

    # ---- Channel trunks, Q mirrored -------------------------------------------
    # The switch gates and their resistors go first, because the resistor
    # group is the narrowest that a trunk must reach.
    set load [box_of load i]
    set quad [box_of quad i]
    set switch [box_of switch i]
    set lo_a [box_of lo_a i]
    set lo_b [box_of lo_b i]
    route [net_of msia 1] [list $switch $lo_res] "" [net_of msqa 1]
    route [net_of msib 1] [list $switch $lo_res] "" [net_of msqb 1]
    route $vsw [list $lo_res] [bar_reach $vsw_bar_y up] $vsw
    route vss [list $lo_res] [bar_reach $vss_bar_y down] vss
    route [net_of msia 1] [list $switch $lo_a] "" [net_of msqa 1]
    route [net_of msib 1] [list $switch $lo_b] "" [net_of msqb 1]
    route [net_of mkia 0] [list $lo_a] 0.0 [net_of mkqa 0]
    route [net_of mkib 0] [list $lo_b] 0.0 [net_of mkqb 0]

    # ---- Quad trunks, symmetric about the channel's centre ----------------
    # Every source node runs between a gp and a gn trunk, and each output
    # has the gp trunk for its inner neighbour, so gp and gn load the a
    # and b sides alike. gp takes two trunks for this.
    set lane_origin $channel_x
    set reach_gates [bar_reach $gn_bar_y up]
    route gn [list $quad] $reach_gates gn $channel_x
    foreach net [list [net_of msia 0] [net_of msib 0]] partner [list [net_of msqa 0] [net_of msqb 0]] side {-1 1} {
        route $net [list $quad $switch] "" $partner [expr {$channel_x + $side * 0.8}]
        route gp [list $quad] $reach_gates gp [expr {$channel_x + $side * 1.6}]
    }
    foreach name {1 2} side {-1 1} {
        route [net_of mti$name 0] [list $load $quad] $height [net_of mtq$name 0] [expr {$channel_x + $side * 2.4}]
    }
    route vdd [list $load] [bar_reach $vdd_bar_y up] vdd [expr {$channel_x - 4.0}]
    route vss [list $load $quad $switch] [bar_reach $vss_bar_y down] vss [expr {$channel_x + 4.0}]
    set lane_origin $axis

    # ---- Bias trunks ------------------------------------------------------------
    set cap_p [box_of cap_p]
    set cap_n [box_of cap_n]
    set res [box_of res]
    set pb_well [box_of pb_well]
    set vdd_well [box_of vdd_well]
    set sense [box_of sense]
    set nmos [box_of nmos]
    route gp [list $cap_p] [bar_reach $gp_bar_y up]
    route gn [list $cap_n] [bar_reach $gn_bar_y up]
    route gp [list $res] [bar_reach $gp_bar_y down]
    route gn [list $res] [bar_reach $gn_bar_y down]
    route rf_p [list $cap_p] $height
    route rf_n [list $cap_n] $height
    route vb [list $res $pb_well $nmos]
    route nr [list $res $nmos]
    route vss [list $res $nmos] [bar_reach $vss_bar_y down]
    route vss [list $vdd_well $nmos] [bar_reach $vss_bar_y down]
    route vss [list $sense $nmos] [bar_reach $vss_bar_y down]
    route su [list $sense $nmos]
    route nb [list $sense $pb_well]
    route vdd [list $pb_well $vdd_well $nmos] [bar_reach $vdd_bar_y up]
    route $vsw [list $pb_well $nmos] [bar_reach $vsw_bar_y up]
    foreach net {pb nb} {
        route $net [list $pb_well $nmos]
    }
    foreach net {su nb tb0 tb1 tb2 tb3} {
        route $net [list $vdd_well $nmos]
    }
    foreach net {ts0 ts1 ts2 ts3} {
        route $net [list $pb_well $vdd_well]
    }
    route sr [list $nmos]
    foreach net {trim0 trim1 trim2 trim3} {
        route $net [list $vdd_well $nmos] 0.0
    }
    draw::connect

    # ---- Ports ------------------------------------------------------------------
    set index 1
    foreach net $ports {
        port_label $net $index
        incr index
    }

    foreach net [list nr vb pb nb $vsw sia sib sqa sqb gia gib gqa gqb gp gn] {
        probe_label $net
    }

    # ---- Checks and output ------------------------------------------------------
    set problems [concat [draw::check_wires] [draw::check_nets]]
    if {[llength $problems] > 0} {
        error [join $problems "; "]
    }
    puts [format "qmixer: %.2f x %.2f um" $width $height]
    save qmixer
    gds write qmixer.gds

} message]} {
    puts stderr "qmixer.tcl: $message"
    exit 1
}
quit -noprompt
