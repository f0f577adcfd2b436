# ============================================================================
# routing.tcl                   Negotiated grid router on li1 and met1
# ============================================================================

namespace eval loom::routing {
    namespace import ::loom::geometry::du ::loom::geometry::tval ::loom::geometry::gap
    variable state
    # node expansions of the search since the synthesis of the cell began,
    # and the nets and place of the last conflict judged
    variable effort 0
    variable last ""
}

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

# Nodes lie on the vertical lines that placement gives and on a ladder of
# heights (routing_rung in the template), with the gate contact, track,
# terminal and pin heights added. A node stands for a wire square, and
# conflicts are judged on real rectangles, so the grid may be uneven.
proc loom::routing::grid {template width xs {heights {}}} {
    variable state
    array unset state

    set liHalf [expr {[tval $template widths li] / 2}]
    set liSpace [space $template {li li}]
    set low [expr {[tval $template rails li_width] / 2 + $liSpace + $liHalf}]
    set high [expr {[tval $template row_height] - $low}]
    set ys {}
    set rung [tval $template routing_rung]
    for {set y $low} {$y <= $high} {incr y $rung} {lappend ys $y}
    lassign [dict get $template rows gate_cut] a b
    lappend ys [expr {([du $a] + [du $b]) / 2}]
    foreach y [concat [dict get $template rows tracks] $heights] {
        set y [du $y]
        if {$y >= $low && $y <= $high} {lappend ys $y}
    }
    set pinY [tval $template pins y0]
    while {$pinY <= $high} {
        if {$pinY >= $low} {lappend ys $pinY}
        incr pinY [tval $template pins dy]
    }
    set ys [lsort -integer -unique $ys]

    set state(width) $width
    set state(edge) [expr {$liSpace / 2 + 1}]
    set state(xs) $xs
    set state(ys) $ys
    set state(nx) [llength $xs]
    set state(ny) [llength $ys]
    set state(half,locali) $liHalf
    set state(half,metal1) [expr {[tval $template widths met1] / 2}]
    set state(space,locali) $liSpace
    set state(space,metal1) [space $template {met1 met1}]
    set state(space,viali) [space $template {mcon mcon}]
    set state(cut) [expr {[tval $template widths mcon] / 2}]
    # A via carries the cut rule's two mcons, side by side along its met1
    # track (kind h) or stacked across it (kind v, along a strap or a
    # vertical li1 wire). Its met1 takes m1.5's end enclosure along the
    # track and its li1 runs 0.54 um under both cuts.
    set state(offset) [expr {([tval $template widths mcon] + $state(space,viali)) / 2}]
    set state(encX) [expr {$state(offset) + $state(cut) + [tval $template enclosures met1_mcon_end]}]
    set state(encY) [expr {$state(cut) + [tval $template enclosures met1_mcon]}]
    set state(liX) [expr {$state(offset) + $state(cut)}]
    set state(land) [expr {$state(cut) + [tval $template enclosures met1_mcon_end]}]
    set railEdge [expr {[tval $template rails width] / 2 + $state(space,metal1) + $state(encY)}]
    set pinY [tval $template pins y0]
    while {$pinY <= [tval $template row_height] - $railEdge} {
        if {$pinY >= $railEdge} {set state(track,[lsearch $ys $pinY]) 1}
        incr pinY [tval $template pins dy]
    }
    set state(via_weight) 4
    set state(effort_limit) [dict get $template routing_effort]
    set state(fixed) {}
    set state(reserve) {}
    set state(routed) {}
    set state(pressure) 0.5
    set state(template) $template
}

proc loom::routing::space {template pair} {
    lassign [dict get $template spacing $pair] rule value margin
    return [expr {[du $value] + [du $margin]}]
}

proc loom::routing::square {layer ix iy} {
    variable state
    set x [lindex $state(xs) $ix]
    set y [lindex $state(ys) $iy]
    set h $state(half,$layer)
    return [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}

proc loom::routing::via_pad {ix iy {kind h}} {
    variable state
    set x [lindex $state(xs) $ix]
    set y [lindex $state(ys) $iy]
    if {$kind eq "v"} {
        set along [expr {$state(offset) + $state(cut) + [tval $state(template) enclosures met1_mcon]}]
        set across [expr {$state(cut) + [tval $state(template) enclosures met1_mcon_end]}]
        return [list [expr {$x - $across}] [expr {$y - $along}] \
            [expr {$x + $across}] [expr {$y + $along}]]
    }
    return [list [expr {$x - $state(encX)}] [expr {$y - $state(encY)}] \
        [expr {$x + $state(encX)}] [expr {$y + $state(encY)}]]
}

proc loom::routing::via_cuts {ix iy {kind h}} {
    variable state
    set x [lindex $state(xs) $ix]
    set y [lindex $state(ys) $iy]
    set h $state(cut)
    set cuts {}
    foreach d [list [expr {-$state(offset)}] $state(offset)] {
        if {$kind eq "v"} {
            lappend cuts [list [expr {$x - $h}] [expr {$y + $d - $h}] [expr {$x + $h}] [expr {$y + $d + $h}]]
        } else {
            lappend cuts [list [expr {$x + $d - $h}] [expr {$y - $h}] [expr {$x + $d + $h}] [expr {$y + $h}]]
        }
    }
    return $cuts
}

proc loom::routing::via_li {ix iy {kind h}} {
    variable state
    set x [lindex $state(xs) $ix]
    set y [lindex $state(ys) $iy]
    if {$kind eq "v"} {
        return [list [expr {$x - $state(cut)}] [expr {$y - $state(liX)}] \
            [expr {$x + $state(cut)}] [expr {$y + $state(liX)}]]
    }
    return [list [expr {$x - $state(liX)}] [expr {$y - $state(cut)}] \
        [expr {$x + $state(liX)}] [expr {$y + $state(cut)}]]
}

# Nodes whose squares come within the spacing of a rectangle, and whether
# each one overlaps it.
proc loom::routing::near {layer rect} {
    variable state
    set memo near,$layer,$rect
    if {[info exists state($memo)]} {return $state($memo)}
    set reach [expr {$state(space,$layer) + $state(half,$layer)}]
    lassign $rect x0 y0 x1 y1
    set result {}
    lassign [span $state(xs) [expr {$x0 - $reach}] [expr {$x1 + $reach}]] ix0 ix1
    lassign [span $state(ys) [expr {$y0 - $reach}] [expr {$y1 + $reach}]] iy0 iy1
    # the gap of each node square, worked out in line for speed
    set h $state(half,$layer)
    set space $state(space,$layer)
    set limit [expr {$space * $space}]
    for {set ix $ix0} {$ix <= $ix1} {incr ix} {
        set x [lindex $state(xs) $ix]
        set dx [expr {max($x0 - $x - $h, $x - $h - $x1)}]
        for {set iy $iy0} {$iy <= $iy1} {incr iy} {
            set y [lindex $state(ys) $iy]
            set dy [expr {max($y0 - $y - $h, $y - $h - $y1)}]
            if {$dx < 0 && $dy < 0} {
                lappend result [list $ix $iy 1]
            } elseif {$dx <= 0 || $dy <= 0} {
                if {max($dx, $dy) < $space} {lappend result [list $ix $iy 0]}
            } elseif {$dx * $dx + $dy * $dy < $limit} {
                lappend result [list $ix $iy 0]
            }
        }
    }
    set state($memo) $result
    return $result
}

# First and last index of a sorted list of grid lines within low to high.
proc loom::routing::span {lines low high} {
    set first [lsearch -integer -sorted -bisect $lines $low]
    if {$first < 0 || [lindex $lines $first] < $low} {incr first}
    set last [lsearch -integer -sorted -bisect $lines $high]
    return [list $first $last]
}

# ----------------------------------------------------------------------------
# Fixed and routed shapes
# ----------------------------------------------------------------------------

# Fixed shapes block the other nets for good. Routed shapes only add to the
# cost of the nodes that they crowd, until the nets agree.
proc loom::routing::fix {layer rect net} {
    variable state
    array unset state tnodes,*
    lappend state(fixed) [list $layer $rect $net]
    if {$layer ni {locali metal1}} return
    foreach item [near $layer $rect] {
        lassign $item ix iy
        lappend state(hard,$layer,$ix,$iy) $net
    }
}

# A reserved shape blocks the other nets like a fixed one but is not drawn,
# as for the met1 landing of a pin's access point.
proc loom::routing::reserve {layer rect net} {
    variable state
    array unset state tnodes,*
    lappend state(reserve) [list $layer $rect $net]
    foreach item [near $layer $rect] {
        lassign $item ix iy
        lappend state(hard,$layer,$ix,$iy) $net
    }
}

proc loom::routing::lay {layer rect net} {
    variable state
    if {$layer eq "keep"} {
        # a pin's access landing: kept clear of other nets' met1, not drawn
        lappend state(keeps,$net) $rect
        set layer metal1
    } else {
        lappend state(route,$net) [list $layer $rect $net]
        # the bounding box of the net's route, for shape_crowd
        lassign $rect x0 y0 x1 y1
        if {![info exists state(box,$net)] || $state(box,$net) eq ""} {
            set state(box,$net) $rect
        } else {
            lassign $state(box,$net) a0 b0 a1 b1
            set state(box,$net) [list [expr {min($a0, $x0)}] [expr {min($b0, $y0)}] \
                [expr {max($a1, $x1)}] [expr {max($b1, $y1)}]]
        }
    }
    if {$layer ni {locali metal1}} return
    foreach item [near $layer $rect] {
        lassign $item ix iy
        set key soft,$layer,$ix,$iy
        if {![info exists state($key)]} {set state($key) [dict create]}
        dict incr state($key) $net
        lappend state(marks,$net) $key
    }
}

proc loom::routing::rip {net} {
    variable state
    if {$net ni $state(routed)} {lappend state(routed) $net}
    if {[info exists state(marks,$net)]} {
        foreach key $state(marks,$net) {
            dict incr state($key) $net -1
            if {[dict get $state($key) $net] == 0} {dict unset state($key) $net}
        }
    }
    set state(marks,$net) {}
    set state(route,$net) {}
    set state(box,$net) ""
    set state(nodes,$net) {}
    set state(vias,$net) {}
    set state(keeps,$net) {}
    set state(pin,$net) {}
}

proc loom::routing::open_for {layer ix iy net} {
    variable state
    if {![info exists state(hard,$layer,$ix,$iy)]} {return 1}
    foreach other $state(hard,$layer,$ix,$iy) {
        if {$other ne $net} {return 0}
    }
    return 1
}

proc loom::routing::crowd {layer ix iy net} {
    variable state
    set key soft,$layer,$ix,$iy
    if {![info exists state($key)]} {return 0}
    set count [dict size $state($key)]
    if {[dict exists $state($key) $net]} {incr count -1}
    return $count
}

# Fixed shapes that forbid a via at a node are listed once per node: the nets
# of fixed met1 near its pad and of fixed li1 near its li1, or "*" for a
# fixed mcon within cut spacing. Spacings are judged corner to corner.
proc loom::routing::via_blockers {ix iy {kind h}} {
    variable state
    set key viablock,$kind,$ix,$iy
    if {[info exists state($key)]} {return $state($key)}
    set pad [via_pad $ix $iy $kind]
    set li [via_li $ix $iy $kind]
    set cuts [via_cuts $ix $iy $kind]
    set nets {}
    # the via's li1 and met1 keep half their spacing from the cell edges
    if {[lindex $li 0] < $state(edge) || [lindex $li 2] > $state(width) - $state(edge)
            || [lindex $pad 0] < $state(space,metal1) / 2
            || [lindex $pad 2] > $state(width) - $state(space,metal1) / 2} {
        lappend nets "*"
    }
    foreach item [concat $state(fixed) $state(reserve)] {
        lassign $item layer rect other
        switch -- $layer {
            metal1 {
                if {[gap $rect $pad] < $state(space,metal1)} {lappend nets $other}
            }
            locali {
                if {[gap $rect $li] < $state(space,locali)} {lappend nets $other}
            }
            viali {
                foreach cut $cuts {
                    if {[gap $rect $cut] < $state(space,viali)} {lappend nets "*"}
                }
            }
        }
    }
    set state($key) [lsort -unique $nets]
    set keys {}
    foreach item [near metal1 $pad] {lappend keys soft,metal1,[lindex $item 0],[lindex $item 1]}
    foreach item [near locali $li] {lappend keys soft,locali,[lindex $item 0],[lindex $item 1]}
    set state(viakeys,$kind,$ix,$iy) $keys
    return $state($key)
}

# A via of the net's own keeps ct.2 from its other vias unless it is the
# same via.
proc loom::routing::via_open {ix iy net {kind h}} {
    variable state
    if {![open_for locali $ix $iy $net] || ![open_for metal1 $ix $iy $net]} {return 0}
    foreach other [via_blockers $ix $iy $kind] {
        if {$other ne $net} {return 0}
    }
    set cuts [via_cuts $ix $iy $kind]
    if {[info exists state(vias,$net)]} {
        foreach rect $state(vias,$net) {
            foreach cut $cuts {
                if {$rect eq $cut} continue
                if {[gap $rect $cut] < $state(space,viali)} {return 0}
            }
        }
    }
    return 1
}

# A via that crowds other nets costs as much as a short wire through each of
# them: the count is of nets, not of the nodes that its pads cover. Other
# nets' met1, li1 and mcons are also compared with the via's own shapes, so
# that two via pads with no node between them are seen.
proc loom::routing::via_crowd {ix iy net {kind h}} {
    variable state
    via_blockers $ix $iy $kind
    set others {}
    foreach key $state(viakeys,$kind,$ix,$iy) {
        if {![info exists state($key)]} continue
        foreach other [dict keys $state($key)] {
            if {$other ne $net} {lappend others $other}
        }
    }
    # pads and cuts of other nets that come too close between two grid
    # nodes are found from the rectangles themselves
    lappend others {*}[shape_crowd $net [list metal1 [via_pad $ix $iy $kind] \
        locali [via_li $ix $iy $kind] viali [via_cuts $ix $iy $kind]]]
    if {$others eq ""} {return 0}
    return [expr {$state(via_weight) * [llength [lsort -unique $others]]}]
}

# Other nets whose routed shapes come closer than the spacing to any of the
# shapes given as layer and rectangle (a list of rectangles for viali).
proc loom::routing::shape_crowd {net shapes} {
    variable state
    set found {}
    # a via's li1 and cuts lie within its met1 pad, so a net whose route
    # lies further than the largest spacing from the pad is passed over
    lassign [dict get $shapes metal1] p0 q0 p1 q1
    set reach [expr {max($state(space,metal1), $state(space,locali), $state(space,viali))}]
    foreach other $state(routed) {
        if {$other eq $net || $state(box,$other) eq ""} continue
        lassign $state(box,$other) a0 b0 a1 b1
        if {$a0 >= $p1 + $reach || $p0 >= $a1 + $reach || $b0 >= $q1 + $reach || $q0 >= $b1 + $reach} continue
        foreach item $state(route,$other) {
            lassign $item layer rect
            if {![dict exists $shapes $layer]} continue
            set mine [dict get $shapes $layer]
            if {$layer eq "viali"} {
                foreach cut $mine {
                    if {[gap $cut $rect] < $state(space,viali)} {
                        lappend found $other
                        break
                    }
                }
            } elseif {[gap $mine $rect] < $state(space,$layer)} {
                lappend found $other
            }
            if {[lindex $found end] eq $other} break
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

proc loom::routing::heap_push {heapName cost item} {
    upvar 1 $heapName heap
    lappend heap [list $cost $item]
    set child [expr {[llength $heap] - 1}]
    while {$child > 0} {
        set parent [expr {($child - 1) / 2}]
        if {[lindex $heap $parent 0] <= $cost} break
        set swap [lindex $heap $parent]
        lset heap $parent [lindex $heap $child]
        lset heap $child $swap
        set child $parent
    }
}

proc loom::routing::heap_pop {heapName} {
    upvar 1 $heapName heap
    set top [lindex $heap 0]
    set last [lindex $heap end]
    set heap [lreplace $heap end end]
    set size [llength $heap]
    if {$size == 0} {return $top}
    lset heap 0 $last
    set parent 0
    while 1 {
        set left [expr {2 * $parent + 1}]
        set right [expr {$left + 1}]
        set least $parent
        if {$left < $size && [lindex $heap $left 0] < [lindex $heap $least 0]} {set least $left}
        if {$right < $size && [lindex $heap $right 0] < [lindex $heap $least 0]} {set least $right}
        if {$least == $parent} break
        set swap [lindex $heap $parent]
        lset heap $parent [lindex $heap $least]
        lset heap $least $swap
        set parent $least
    }
    return $top
}

# A* from a set of nodes to any target. met1 runs only along its tracks,
# costs twice li1, and a via of either kind costs 2 um of li1, so met1 is
# taken only where li1 is blocked. A step costs its length and 0.05 um,
# and 0.1 um times the pressure for each other net that it crowds, all
# times 1 + the history of the node (the passes in which it was fought
# over); the pressure grows by half on every pass. A target with an arrival
# cost (a pin bar that crowds other nets) is entered once that cost is paid.
proc loom::routing::search {sources targets net {arrival {}}} {
    variable state
    set heap {}
    array set cost {}
    array set from {}
    array set via {}
    array set goal {}
    foreach item $targets {set goal($item) 0}
    dict for {item extra} $arrival {
        if {[info exists goal($item)]} {set goal($item) $extra}
    }
    foreach item $sources {
        set cost($item) 0
        set from($item) ""
        heap_push heap 0 $item
    }
    set tx0 1e9
    set ty0 1e9
    set tx1 -1e9
    set ty1 -1e9
    foreach item $targets {
        lassign [split $item ,] layer ix iy
        set x [lindex $state(xs) $ix]
        set y [lindex $state(ys) $iy]
        set tx0 [expr {min($tx0, $x)}]
        set tx1 [expr {max($tx1, $x)}]
        set ty0 [expr {min($ty0, $y)}]
        set ty1 [expr {max($ty1, $y)}]
    }
    set penalty $state(pressure)
    variable effort
    while {[llength $heap]} {
        if {[incr effort] > $state(effort_limit)} {
            variable last
            error "routing effort spent: $state(effort_limit) node expansions, last conflict: [expr {$last eq "" ? "none" : $last}]"
        }
        lassign [heap_pop heap] rank item
        # a target with an arrival cost is entered once that cost is paid
        if {[string index $item 0] eq "@"} {
            set item [string range $item 1 end]
            set goal($item) 0
        } elseif {[info exists done($item)]} {
            continue
        }
        set done($item) 1
        set here $cost($item)
        if {[info exists goal($item)] && $goal($item) > 0} {
            heap_push heap [expr {$here + $goal($item)}] "@$item"
        } elseif {[info exists goal($item)]} {
            set path {}
            set state(kinds) [dict create]
            while {$item ne ""} {
                lappend path $item
                if {[info exists via($item)] && $via($item) ne ""} {
                    dict set state(kinds) $item $via($item)
                }
                set item $from($item)
            }
            return [lreverse $path]
        }
        lassign [split $item ,] layer ix iy
        set factor [expr {$layer eq "locali" ? 1.0 : 2.0}]
        set moves {}
        set directions [expr {$layer eq "locali" ? {1 0 -1 0 0 1 0 -1} : {1 0 -1 0}}]
        foreach {dx dy} $directions {
            set jx [expr {$ix + $dx}]
            set jy [expr {$iy + $dy}]
            if {$jx < 0 || $jy < 0 || $jx >= $state(nx) || $jy >= $state(ny)} continue
            set step [expr {abs([lindex $state(xs) $jx] - [lindex $state(xs) $ix]) + \
                abs([lindex $state(ys) $jy] - [lindex $state(ys) $iy])}]
            lappend moves [list $layer $jx $jy [expr {$step * $factor}] ""]
        }
        if {[info exists state(track,$iy)]} {
            set other [expr {$layer eq "locali" ? "metal1" : "locali"}]
            lappend moves [list $other $ix $iy 400.0 h] [list $other $ix $iy 400.0 v]
        }
        foreach move $moves {
            lassign $move toLayer jx jy step kind
            set next "$toLayer,$jx,$jy"
            if {![open_for $toLayer $jx $jy $net]} continue
            if {$kind ne ""} {
                if {![via_open $ix $iy $net $kind]} continue
                set crowded [expr {[via_crowd $ix $iy $net $kind] + [crowd $toLayer $jx $jy $net]}]
            } else {
                set crowded [crowd $toLayer $jx $jy $net]
            }
            set key history,$toLayer,$jx,$jy
            set past [expr {[info exists state($key)] ? $state($key) : 0}]
            set total [expr {$here + (1.0 + $past) * ($step + 10.0 + 20.0 * $penalty * $crowded)}]
            if {![info exists cost($next)] || $total < $cost($next)} {
                set cost($next) $total
                set from($next) $item
                set via($next) $kind
                set x [lindex $state(xs) $jx]
                set y [lindex $state(ys) $jy]
                set bound [expr {max(0, $tx0 - $x, $x - $tx1) + max(0, $ty0 - $y, $y - $ty1)}]
                heap_push heap [expr {$total + $bound}] $next
            }
        }
    }
    return {}
}

# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------

# A terminal is entered only at nodes whose square lies wholly inside it, so
# that a route never widens a terminal towards its neighbours.
proc loom::routing::terminal_nodes {rect net} {
    variable state
    set memo tnodes,$net,$rect
    if {[info exists state($memo)]} {return $state($memo)}
    lassign $rect x0 y0 x1 y1
    set nodes {}
    foreach item [near locali $rect] {
        lassign $item ix iy inside
        lassign [square locali $ix $iy] a0 b0 a1 b1
        if {$a0 >= $x0 && $b0 >= $y0 && $a1 <= $x1 && $b1 <= $y1 && [open_for locali $ix $iy $net]} {
            lappend nodes "locali,$ix,$iy"
        }
    }
    set state($memo) $nodes
    return $nodes
}

# A path is laid as one rectangle for each straight run of a layer, with a
# via where it changes layer.
proc loom::routing::lay_path {path net} {
    variable state
    set run {}
    set previous ""
    foreach item $path {
        lappend state(nodes,$net) $item
        lassign [split $item ,] layer ix iy
        if {$previous ne ""} {
            lassign [split $previous ,] lastLayer lx ly
            if {$lastLayer ne $layer} {
                lay_run $run $net
                set run {}
                set kind [dict get $state(kinds) $item]
                foreach cut [via_cuts $ix $iy $kind] {
                    lappend state(vias,$net) $cut
                    lay viali $cut $net
                }
                lay metal1 [via_pad $ix $iy $kind] $net
                lay locali [via_li $ix $iy $kind] $net
            } elseif {[llength $run] >= 2} {
                lassign [split [lindex $run 0] ,] - fx fy
                if {($fx == $ix && $lx == $ix) || ($fy == $iy && $ly == $iy)} {
                    # the run goes on straight
                } else {
                    lay_run $run $net
                    set run [list $previous]
                }
            }
        }
        lappend run $item
        set previous $item
    }
    lay_run $run $net
}

proc loom::routing::lay_run {run net} {
    if {$run eq ""} return
    lassign [split [lindex $run 0] ,] layer ax ay
    lassign [split [lindex $run end] ,] - bx by
    lassign [square $layer $ax $ay] a0 b0 a1 b1
    lassign [square $layer $bx $by] c0 d0 c1 d1
    lay $layer [list [expr {min($a0, $c0)}] [expr {min($b0, $d0)}] \
        [expr {max($a1, $c1)}] [expr {max($b1, $d1)}]] $net
}

# The price of ending a port's route in a pin bar: the nodes of other
# nets' routes that the bar and its access landing would crowd, priced like
# wire through them, and the history of those nodes.
proc loom::routing::bar_price {net bar} {
    variable state
    lassign $bar rect access landing
    set count 0
    set past 0
    foreach layer {locali metal1} area [list $rect $landing] {
        foreach item [near $layer $area] {
            lassign $item ix iy
            if {[crowd $layer $ix $iy $net] > 0} {incr count}
            set key history,$layer,$ix,$iy
            if {[info exists state($key)]} {incr past $state($key)}
        }
    }
    return [expr {20.0 * (1.0 + $past) * (1.0 + $state(pressure) * $count) - 20.0}]
}

# Connects the terminals of one net, nearest first from the first terminal.
# A port also reaches one of its pin bars: the first bar that the route
# enters is laid whole, with its access landing kept clear of met1.
proc loom::routing::route_net {net rects} {
    variable state
    rip $net
    set groups {}
    foreach rect $rects {
        set nodes [terminal_nodes $rect $net]
        if {$nodes eq ""} {return 0}
        lappend groups $nodes
    }
    set bars [expr {[info exists state(bars,$net)] ? $state(bars,$net) : {}}]
    set barOf [dict create]
    set arrival [dict create]
    if {$bars ne ""} {
        set nodes {}
        set index 0
        foreach bar $bars {
            set price [bar_price $net $bar]
            foreach node [terminal_nodes [lindex $bar 0] $net] {
                if {![dict exists $barOf $node] || $price < [dict get $arrival $node]} {
                    if {![dict exists $barOf $node]} {lappend nodes $node}
                    dict set barOf $node $index
                    dict set arrival $node $price
                }
            }
            incr index
        }
        if {$nodes eq ""} {return 0}
        lappend groups $nodes
    }
    set tree [lindex $groups 0]
    set rest [lrange $groups 1 end]
    while {[llength $rest]} {
        set targets {}
        foreach group $rest {lappend targets {*}$group}
        set path [search $tree $targets $net $arrival]
        if {$path eq ""} {return 0}
        lay_path $path $net
        set reached [lindex $path end]
        if {[dict exists $barOf $reached]} {
            lassign [lindex $bars [dict get $barOf $reached]] rect access landing
            lay locali $rect $net
            lay keep $landing $net
            set state(pin,$net) [dict create rect $rect access $access]
            set barNodes [terminal_nodes $rect $net]
            lappend state(nodes,$net) {*}$barNodes
            lappend tree {*}$barNodes
        }
        set remaining {}
        foreach group $rest {
            if {$reached in $group} {
                if {![dict exists $barOf $reached]} {lappend tree {*}$group}
            } else {
                lappend remaining $group
            }
        }
        set rest $remaining
        lappend tree {*}$path
    }
    return 1
}

# Nodes of a net's route that another net crowds, each given more history.
# Returns the count, the nets involved and the x of every conflict.
proc loom::routing::conflicts {nets} {
    variable state
    set count 0
    set involved {}
    set places {}
    foreach net $nets {
        foreach item $state(nodes,$net) {
            lassign [split $item ,] layer ix iy
            if {[crowd $layer $ix $iy $net] > 0} {
                incr count
                lappend involved $net {*}[dict keys $state(soft,$layer,$ix,$iy)]
                lappend places [lindex $state(xs) $ix]
                set key history,$layer,$ix,$iy
                if {![info exists state($key)]} {set state($key) 0}
                set state($key) [expr {$state($key) + 1}]
            }
        }
    }
    # via pads and cuts can crowd another net's with no node between them
    set count [expr {$count + [rect_conflicts $nets involved places]}]
    # a pin's access landing stays clear of every met1 shape and mcon of the
    # cell, its own net's included
    foreach net $nets {
        if {![info exists state(keeps,$net)]} continue
        foreach keep $state(keeps,$net) {
            lassign $state(pin,$net) - rect - access
            lassign $access px py
            set h $state(cut)
            set cut [list [expr {$px - $h}] [expr {$py - $h}] [expr {$px + $h}] [expr {$py + $h}]]
            foreach other $nets {
                foreach theirs $state(route,$other) {
                    lassign $theirs otherLayer otherRect
                    if {($otherLayer eq "metal1" && [gap $keep $otherRect] < $state(space,metal1))
                            || ($otherLayer eq "viali" && [gap $cut $otherRect] < $state(space,viali))} {
                        incr count
                        lappend involved $net $other
                        lappend places $px
                    }
                }
            }
        }
    }
    return [dict create count $count nets [lsort -unique $involved] places $places]
}

# met1 and mcons of two nets judged as rectangles, each pair once. The
# nodes around both met1 shapes of a pair get history; a pair of mcons gets
# none, because the search prices other nets' cuts at every via. li1 is
# judged node by node above: its wires are made of node squares, and the
# search prices a via's li1 against other nets' shapes.
proc loom::routing::rect_conflicts {nets involvedName placesName} {
    variable state
    upvar 1 $involvedName involved $placesName places
    set count 0
    set total [llength $nets]
    for {set i 0} {$i < $total} {incr i} {
        set net [lindex $nets $i]
        foreach item $state(route,$net) {
            lassign $item layer rect
            for {set j [expr {$i + 1}]} {$j < $total} {incr j} {
                set other [lindex $nets $j]
                foreach theirs $state(route,$other) {
                    lassign $theirs otherLayer otherRect
                    if {$otherLayer ne $layer || $layer eq "locali"} continue
                    if {[gap $rect $otherRect] >= $state(space,$layer)} continue
                    incr count
                    lappend involved $net $other
                    lappend places [expr {([lindex $rect 0] + [lindex $rect 2]) / 2}]
                    if {$layer eq "viali"} continue
                    foreach area [list $rect $otherRect] {
                        foreach node [near $layer $area] {
                            lassign $node ix iy
                            set key history,$layer,$ix,$iy
                            if {![info exists state($key)]} {set state($key) 0}
                            set state($key) [expr {$state($key) + 1}]
                        }
                    }
                }
            }
        }
    }
    return $count
}

# Two shapes of one net closer than the spacing leave a notch, which is
# filled when the cell is painted. A fill that would crowd another net counts
# as a conflict of that net's route, and the nodes around it get history.
proc loom::routing::notches {nets} {
    variable state
    set shapes [shapes $nets]
    set count 0
    set involved {}
    set places {}
    foreach fill [loom::fill_notches $state(template) $shapes] {
        lassign $fill layer rect net
        foreach item $shapes {
            lassign $item otherLayer otherRect otherNet
            if {$otherLayer ne $layer || $otherNet eq $net} continue
            if {[gap $rect $otherRect] >= $state(space,$layer)} continue
            incr count
            lappend involved $net
            if {[string index $otherNet 0] ne "#"} {lappend involved $otherNet}
            lappend places [expr {([lindex $rect 0] + [lindex $rect 2]) / 2}]
            foreach node [near $layer $rect] {
                lassign $node ix iy
                set key history,$layer,$ix,$iy
                if {![info exists state($key)]} {set state($key) 0}
                set state($key) [expr {$state($key) + 2}]
            }
        }
    }
    return [dict create count $count nets [lsort -unique $involved] places $places]
}

# Conflicts between routes, and once there are none, notches whose fill
# would crowd another net.
proc loom::routing::judge {nets} {
    variable last
    set found [conflicts $nets]
    if {[dict get $found count] == 0} {
        set found [notches $nets]
    }
    if {[dict get $found count] > 0} {set last [describe $found]}
    return $found
}

# The nets of a conflict and the x of its first place, for a message.
proc loom::routing::describe {found} {
    set nets [dict get $found nets]
    set x [lindex [dict get $found places] 0]
    set text "[join $nets {, }]"
    if {$x ne ""} {append text [format " at x = %.3f um" [expr {$x / 200.0}]]}
    return $text
}

# Routes every net, then on each pass routes again the nets in conflict,
# each pass raising the price of crowding, until no two nets crowd each
# other. The count of passes is the limit, and ten passes in a row that find
# no fewer conflicts end the negotiation.
proc loom::routing::negotiate {terminals passes} {
    variable state
    set nets [dict keys $terminals]
    foreach net $nets {rip $net}
    set pending $nets
    set places {}
    set best ""
    set stale 0
    for {set pass 1} {$pass <= $passes} {incr pass} {
        foreach net $pending {
            if {![route_net $net [dict get $terminals $net]]} {
                set centres [lmap rect [dict get $terminals $net] {
                    expr {([lindex $rect 0] + [lindex $rect 2]) / 2}
                }]
                return [dict create ok 0 pass $pass net $net places $centres]
            }
        }
        set found [judge $nets]
        if {[info exists ::env(LOOM_TRACE)]} {puts "  pass $pass: [dict get $found count] conflicts"}
        if {[dict get $found count] == 0} {
            return [dict create ok 1 pass $pass]
        }
        # the nets in conflict are routed again, the others keep their routes
        set pending {}
        foreach net [dict get $found nets] {
            if {[dict exists $terminals $net]} {lappend pending $net}
        }
        set places [dict get $found places]
        set state(pressure) [expr {$state(pressure) * 1.5}]

        # a run of passes that finds no fewer conflicts ends the negotiation
        if {$best eq "" || [dict get $found count] < $best} {
            set best [dict get $found count]
            set stale 0
        } elseif {[incr stale] >= 10} {
            return [dict create ok 0 pass $pass net "" places $places conflict [describe $found]]
        }
    }
    return [dict create ok 0 pass $passes net "" places $places conflict [describe $found]]
}

# Routes the nets one at a time, each kept off the nets before it wherever a
# path exists. A net that still conflicts is moved to the front of the order
# and everything is routed again, a counted number of times. Nets start in
# order of their terminals' spread, short ones first.
proc loom::routing::sequential {terminals tries} {
    variable state
    set spread {}
    dict for {net rects} $terminals {
        set x0 1e9
        set x1 -1e9
        foreach rect $rects {
            set x0 [expr {min($x0, [lindex $rect 0])}]
            set x1 [expr {max($x1, [lindex $rect 2])}]
        }
        lappend spread [list [expr {$x1 - $x0}] $net]
    }
    set order [lmap item [lsort -integer -index 0 $spread] {lindex $item 1}]
    set nets [dict keys $terminals]
    set places {}
    for {set try 1} {$try <= $tries} {incr try} {
        foreach key [array names state history,*] {unset state($key)}
        foreach net $nets {rip $net}
        set state(pressure) 1e6
        set failed ""
        foreach net $order {
            if {![route_net $net [dict get $terminals $net]]} {
                set failed $net
                break
            }
        }
        if {$failed eq ""} {
            set found [judge $nets]
            if {[info exists ::env(LOOM_TRACE)]} {puts "  order $try: [dict get $found count] conflicts"}
            if {[dict get $found count] == 0} {
                return [dict create ok 1 pass $try]
            }
            set places [dict get $found places]
            # the last net of the order that takes part is the one that gave way
            set failed ""
            foreach net $order {
                if {$net in [dict get $found nets]} {set failed $net}
            }
        }
        if {$failed eq "" || [lindex $order 0] eq $failed} break
        set order [linsert [lsearch -all -inline -not -exact $order $failed] 0 $failed]
    }
    variable last
    return [dict create ok 0 pass $tries net "" places $places \
        conflict [expr {$last eq "" ? "of the cell" : $last}]]
}

proc loom::routing::shapes {nets} {
    variable state
    set result $state(fixed)
    foreach net $nets {lappend result {*}$state(route,$net)}
    return $result
}
