# ============================================================================
# routing.tcl                   Negotiated grid router on li1 and met1
# ============================================================================

namespace eval loom::routing {
    namespace import ::loom::geometry::du ::loom::geometry::tval ::loom::geometry::gap
    variable state
}

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

# Nodes lie on the vertical lines that placement gives and on a 0.05 um
# ladder of heights, with the gate contact and pin heights added. A node
# stands for a wire square, and conflicts are judged on real rectangles, so
# the grid may be uneven.
proc loom::routing::grid {template width xs {heights {}}} {
    variable state
    array unset state

    set liHalf [expr {[tval $template widths li] / 2}]
    set liSpace [space $template {li li}]
    set low [expr {[tval $template rails li_width] / 2 + $liSpace + $liHalf}]
    set high [expr {[tval $template row_height] - $low}]
    set ys {}
    for {set y $low} {$y <= $high} {incr y 10} {lappend ys $y}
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
    # A via carries the cut rule's two mcons side by side along its met1
    # track, so its met1 takes m1.5's end enclosure along the track and its
    # li1 runs 0.54 um under both cuts.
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
    set state(fixed) {}
    set state(reserve) {}
    set state(pressure) 1.0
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

proc loom::routing::via_pad {ix iy} {
    variable state
    set x [lindex $state(xs) $ix]
    set y [lindex $state(ys) $iy]
    return [list [expr {$x - $state(encX)}] [expr {$y - $state(encY)}] \
        [expr {$x + $state(encX)}] [expr {$y + $state(encY)}]]
}

proc loom::routing::via_cuts {ix iy} {
    variable state
    set x [lindex $state(xs) $ix]
    set y [lindex $state(ys) $iy]
    set h $state(cut)
    set cuts {}
    foreach dx [list [expr {-$state(offset)}] $state(offset)] {
        lappend cuts [list [expr {$x + $dx - $h}] [expr {$y - $h}] [expr {$x + $dx + $h}] [expr {$y + $h}]]
    }
    return $cuts
}

proc loom::routing::via_li {ix iy} {
    variable state
    set x [lindex $state(xs) $ix]
    set y [lindex $state(ys) $iy]
    return [list [expr {$x - $state(liX)}] [expr {$y - $state(cut)}] \
        [expr {$x + $state(liX)}] [expr {$y + $state(cut)}]]
}

# Nodes whose squares come within the spacing of a rectangle, and whether
# each one overlaps it.
proc loom::routing::near {layer rect} {
    variable state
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
    lappend state(reserve) [list $layer $rect $net]
    foreach item [near $layer $rect] {
        lassign $item ix iy
        lappend state(hard,$layer,$ix,$iy) $net
    }
}

proc loom::routing::lay {layer rect net} {
    variable state
    lappend state(route,$net) [list $layer $rect $net]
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
    if {[info exists state(marks,$net)]} {
        foreach key $state(marks,$net) {
            dict incr state($key) $net -1
            if {[dict get $state($key) $net] == 0} {dict unset state($key) $net}
        }
    }
    set state(marks,$net) {}
    set state(route,$net) {}
    set state(nodes,$net) {}
    set state(vias,$net) {}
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
proc loom::routing::via_blockers {ix iy} {
    variable state
    set key viablock,$ix,$iy
    if {[info exists state($key)]} {return $state($key)}
    set pad [via_pad $ix $iy]
    set li [via_li $ix $iy]
    set cuts [via_cuts $ix $iy]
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
    set state(padnear,$ix,$iy) [near metal1 $pad]
    set state(linear,$ix,$iy) [near locali $li]
    return $state($key)
}

# A via of the net's own keeps ct.2 from its other vias unless it is the
# same via.
proc loom::routing::via_open {ix iy net} {
    variable state
    if {![open_for locali $ix $iy $net] || ![open_for metal1 $ix $iy $net]} {return 0}
    foreach other [via_blockers $ix $iy] {
        if {$other ne $net} {return 0}
    }
    set cuts [via_cuts $ix $iy]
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

proc loom::routing::via_crowd {ix iy net} {
    variable state
    via_blockers $ix $iy
    set count 0
    foreach item $state(padnear,$ix,$iy) {
        lassign $item jx jy
        incr count [crowd metal1 $jx $jy $net]
    }
    foreach item $state(linear,$ix,$iy) {
        lassign $item jx jy
        incr count [crowd locali $jx $jy $net]
    }
    return $count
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
# costs twice li1, and a via costs 2 um of li1, so met1 is taken only where
# li1 is blocked. Crowding
# other nets costs more on every pass, and so do nodes fought over before.
proc loom::routing::search {sources targets net} {
    variable state
    set heap {}
    array set cost {}
    array set from {}
    array set goal {}
    foreach item $targets {set goal($item) 1}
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
    set penalty [expr {200.0 * $state(pressure)}]
    while {[llength $heap]} {
        lassign [heap_pop heap] rank item
        if {[info exists done($item)]} continue
        set done($item) 1
        set here $cost($item)
        if {[info exists goal($item)]} {
            set path {}
            while {$item ne ""} {
                lappend path $item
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
            lappend moves [list $layer $jx $jy [expr {$step * $factor}] wire]
        }
        if {[info exists state(track,$iy)]} {
            set other [expr {$layer eq "locali" ? "metal1" : "locali"}]
            lappend moves [list $other $ix $iy 400.0 via]
        }
        foreach move $moves {
            lassign $move toLayer jx jy step kind
            set next "$toLayer,$jx,$jy"
            if {![open_for $toLayer $jx $jy $net]} continue
            if {$kind eq "via"} {
                if {![via_open $ix $iy $net]} continue
                set extra [expr {$penalty * ([via_crowd $ix $iy $net] + [crowd $toLayer $jx $jy $net])}]
            } else {
                set extra [expr {$penalty * [crowd $toLayer $jx $jy $net]}]
            }
            set key history,$toLayer,$jx,$jy
            if {[info exists state($key)]} {
                set extra [expr {$extra + 100.0 * $state($key)}]
            }
            set total [expr {$here + $step + $extra}]
            if {![info exists cost($next)] || $total < $cost($next)} {
                set cost($next) $total
                set from($next) $item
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
    lassign $rect x0 y0 x1 y1
    set nodes {}
    foreach item [near locali $rect] {
        lassign $item ix iy inside
        lassign [square locali $ix $iy] a0 b0 a1 b1
        if {$a0 >= $x0 && $b0 >= $y0 && $a1 <= $x1 && $b1 <= $y1 && [open_for locali $ix $iy $net]} {
            lappend nodes "locali,$ix,$iy"
        }
    }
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
                foreach cut [via_cuts $ix $iy] {
                    lappend state(vias,$net) $cut
                    lay viali $cut $net
                }
                lay metal1 [via_pad $ix $iy] $net
                lay locali [via_li $ix $iy] $net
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

# Connects the terminals of one net, nearest first from the first terminal.
proc loom::routing::route_net {net rects} {
    variable state
    rip $net
    set groups {}
    foreach rect $rects {
        set nodes [terminal_nodes $rect $net]
        if {$nodes eq ""} {return 0}
        lappend groups $nodes
    }
    set tree [lindex $groups 0]
    set rest [lrange $groups 1 end]
    while {[llength $rest]} {
        set targets {}
        foreach group $rest {lappend targets {*}$group}
        set path [search $tree $targets $net]
        if {$path eq ""} {return 0}
        lay_path $path $net
        set reached [lindex $path end]
        set remaining {}
        foreach group $rest {
            if {$reached in $group} {
                lappend tree {*}$group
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
    # via pads reach further than the node squares
    foreach net $nets {
        foreach item $state(route,$net) {
            lassign $item layer rect
            if {$layer ne "metal1"} continue
            foreach other $nets {
                if {$other eq $net} continue
                foreach theirs $state(route,$other) {
                    lassign $theirs otherLayer otherRect
                    if {$otherLayer eq "metal1" && [gap $rect $otherRect] < $state(space,metal1)} {
                        incr count
                        lappend involved $net $other
                        lappend places [expr {([lindex $rect 0] + [lindex $rect 2]) / 2}]
                    }
                }
            }
        }
    }
    return [dict create count $count nets [lsort -unique $involved] places $places]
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
    set found [conflicts $nets]
    if {[dict get $found count] == 0} {
        set found [notches $nets]
    }
    return $found
}

# Routes every net again on every pass, each pass raising the price of
# crowding, until no two nets crowd each other. The count of
# passes is the limit.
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
        # every net is routed again, those in conflict first
        set pending {}
        foreach net [dict get $found nets] {
            if {[dict exists $terminals $net]} {lappend pending $net}
        }
        foreach net $nets {
            if {$net ni $pending} {lappend pending $net}
        }
        set places [dict get $found places]
        set state(pressure) [expr {$state(pressure) * 1.3}]

        # a run of passes that finds no fewer conflicts ends the negotiation
        if {$best eq "" || [dict get $found count] < $best} {
            set best [dict get $found count]
            set stale 0
        } elseif {[incr stale] >= 8} {
            return [dict create ok 0 pass $pass net "" places $places]
        }
    }
    return [dict create ok 0 pass $passes net "" places $places]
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
    return [dict create ok 0 pass $tries net "" places $places]
}

proc loom::routing::shapes {nets} {
    variable state
    set result $state(fixed)
    foreach net $nets {lappend result {*}$state(route,$net)}
    return $result
}
