# ============================================================================
# pins.tcl                      Pin shapes on the kit's pin grid
# ============================================================================

namespace eval loom::pins {
    namespace import ::loom::geometry::du ::loom::geometry::tval ::loom::geometry::gap
}

# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------

# A pin is an li1 bar over two vertically adjacent access points. Candidates
# are sorted by their distance to the net's own terminals, so that an input
# pin lands on its own gate pad where it can.
proc loom::pins::candidates {template width rects} {
    set result {}
    foreach bar [bars $template $width vertical] {
        lassign $bar rect pointA pointB
        lappend result [list [nearest $rect $rects] $rect $pointA $pointB]
    }
    return [lsort -real -index 0 $result]
}

# The least gap from a rectangle to any of a list of rectangles.
proc loom::pins::nearest {rect rects} {
    set least 1e9
    foreach other $rects {
        set least [expr {min($least, [gap $rect $other])}]
    }
    return $least
}

# Every li1 bar over two adjacent access points that fits the cell, as
# {rect pointA pointB}, the vertical ones only or both kinds.
proc loom::pins::bars {template width kinds} {
    upvar #0 loom::routing::state state
    set half [expr {[tval $template widths li] / 2}]
    set x0 [tval $template pins x0]
    set dx [tval $template pins dx]
    set y0 [tval $template pins y0]
    set dy [tval $template pins dy]
    set low [lindex $state(ys) 0]
    set high [lindex $state(ys) end]
    set edge $state(edge)

    set result {}
    for {set x $x0} {$x + $half + $edge <= $width} {incr x $dx} {
        if {$x - $half < $edge} continue
        for {set y $y0} {$y + $dy <= $high} {incr y $dy} {
            if {$y < $low} continue
            lappend result [list [list [expr {$x - $half}] [expr {$y - $half}] \
                [expr {$x + $half}] [expr {$y + $dy + $half}]] [list $x $y] [list $x [expr {$y + $dy}]]]
            if {$kinds eq "both" && $x + $dx + $half + $edge <= $width} {
                lappend result [list [list [expr {$x - $half}] [expr {$y - $half}] \
                    [expr {$x + $dx + $half}] [expr {$y + $half}]] [list $x $y] [list [expr {$x + $dx}] $y]]
            }
        }
    }
    return $result
}

# An access point is open when a router's mcon and met1 landing there keeps
# the met1 spacing from every fixed met1 shape of the cell.
proc loom::pins::landing {point} {
    upvar #0 loom::routing::state state
    lassign $point x y
    set h $state(land)
    return [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}

proc loom::pins::open_point {point} {
    upvar #0 loom::routing::state state
    set landing [landing $point]
    foreach item [concat $state(fixed) $state(reserve)] {
        lassign $item layer rect
        if {$layer eq "metal1" && [gap $landing $rect] < $state(space,metal1)} {return 0}
    }
    return 1
}

# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------

# Fixes the first legal candidate within two pin pitches of the net's own
# shapes as the net's pin (a gap to its own pad is filled later as a notch), and keeps one access point clear of the cell's met1
# for good.
proc loom::pins::choose {template width net rects} {
    upvar #0 loom::routing::state state
    set reach [expr {2 * [tval $template pins dx]}]
    foreach candidate [candidates $template $width $rects] {
        lassign $candidate distance rect pointA pointB
        if {$distance > $reach} continue
        set legal 1
        foreach item $state(fixed) {
            lassign $item layer other otherNet
            if {$layer ne "locali"} continue
            set apart [gap $rect $other]
            if {$otherNet ne $net && $apart < $state(space,locali)} {set legal 0; break}
        }
        if {!$legal} continue
        set open ""
        foreach point [list $pointA $pointB] {
            if {[open_point $point]} {
                set open $point
                break
            }
        }
        if {$open eq ""} continue
        loom::routing::fix locali $rect $net
        loom::routing::reserve metal1 [landing $open] $net
        return [dict create rect $rect access $open]
    }
    return {}
}

# ----------------------------------------------------------------------------
# Pin bars as routing targets
# ----------------------------------------------------------------------------

# Every bar that a port's route may end in: within the template's reach of
# the port's own terminals, clear of other nets' fixed li1, with an access
# point whose mcon and met1 landing keep clear of the cell's fixed met1 and
# mcons. Each is {rect access landing}, nearest to the port's terminals
# first. The router lays the first bar that the port's route enters.
proc loom::pins::targets {template width net rects} {
    upvar #0 loom::routing::state state
    set reach [expr {[dict get $template pins reach] * [tval $template pins dx]}]
    set cutHalf $state(cut)
    set result {}
    foreach bar [bars $template $width both] {
        lassign $bar rect pointA pointB
        set nearest [nearest $rect $rects]
        if {$nearest > $reach} continue
        set legal 1
        foreach item [concat $state(fixed) $state(reserve)] {
            lassign $item layer other otherNet
            if {$layer eq "locali" && $otherNet ne $net && [gap $rect $other] < $state(space,locali)} {
                set legal 0
                break
            }
        }
        if {!$legal} continue
        foreach point [list $pointA $pointB] {
            set landing [landing $point]
            lassign $point px py
            set cut [list [expr {$px - $cutHalf}] [expr {$py - $cutHalf}] \
                [expr {$px + $cutHalf}] [expr {$py + $cutHalf}]]
            set open 1
            foreach item [concat $state(fixed) $state(reserve)] {
                lassign $item layer other
                if {($layer eq "metal1" && [gap $landing $other] < $state(space,metal1))
                        || ($layer eq "viali" && [gap $cut $other] < $state(space,viali))} {
                    set open 0
                    break
                }
            }
            if {$open} {
                lappend result [list $nearest $rect $point $landing]
                break
            }
        }
    }
    return [lmap item [lsort -real -index 0 $result] {lrange $item 1 end}]
}

# ----------------------------------------------------------------------------
# Pins over routed nets
# ----------------------------------------------------------------------------

# After routing, a pin is an li1 bar over two adjacent access points that
# touches its own net's li1 and keeps li.3 from every other net. One of its
# points must take a router's mcon and met1 landing clear of the cell's met1
# and mcons.
proc loom::pins::over_route {template width net} {
    upvar #0 loom::routing::state state
    set own {}
    set others {}
    set metal {}
    set cuts {}
    set items $state(fixed)
    foreach key [array names state route,*] {lappend items {*}$state($key)}
    foreach item $items {
        lassign $item layer rect itemNet
        switch -- $layer {
            locali {
                if {$itemNet eq $net} {lappend own $rect} else {lappend others $rect}
            }
            metal1 {lappend metal $rect}
            viali {lappend cuts $rect}
        }
    }

    set cutHalf $state(cut)
    foreach candidate [bars $template $width both] {
        lassign $candidate rect pointA pointB
        set touches 0
        foreach other $own {
            if {[gap $rect $other] <= 0} {set touches 1; break}
        }
        if {!$touches} continue
        set clear 1
        foreach other $others {
            if {[gap $rect $other] < $state(space,locali)} {set clear 0; break}
        }
        if {!$clear} continue
        foreach point [list $pointA $pointB] {
            set landing [landing $point]
            lassign $point px py
            set cut [list [expr {$px - $cutHalf}] [expr {$py - $cutHalf}] [expr {$px + $cutHalf}] [expr {$py + $cutHalf}]]
            set open 1
            foreach other $metal {
                if {[gap $landing $other] < $state(space,metal1)} {set open 0; break}
            }
            foreach other $cuts {
                if {[gap $cut $other] < $state(space,viali)} {set open 0; break}
            }
            if {$open} {return [dict create rect $rect access $point]}
        }
    }
    return {}
}
