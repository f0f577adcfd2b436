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
    upvar #0 loom::routing::state state
    set half [expr {[tval $template widths li] / 2}]
    set x0 [tval $template pins x0]
    set dx [tval $template pins dx]
    set y0 [tval $template pins y0]
    set dy [tval $template pins dy]
    set low [lindex $state(ys) 0]
    set high [lindex $state(ys) end]
    set edge [expr {$state(space,locali) / 2}]

    set result {}
    for {set x $x0} {$x + $half + $edge <= $width} {incr x $dx} {
        if {$x - $half < $edge} continue
        for {set y $y0} {$y + $dy <= $high} {incr y $dy} {
            if {$y < $low} continue
            set rect [list [expr {$x - $half}] [expr {$y - $half}] \
                [expr {$x + $half}] [expr {$y + $dy + $half}]]
            set nearest 1e9
            foreach other $rects {
                set nearest [expr {min($nearest, [gap $rect $other])}]
            }
            lappend result [list $nearest $rect [list $x $y] [list $x [expr {$y + $dy}]]]
        }
    }
    return [lsort -real -index 0 $result]
}

# An access point is open when a router's mcon and met1 landing there keeps
# the met1 spacing from every fixed met1 shape of the cell.
proc loom::pins::landing {point} {
    upvar #0 loom::routing::state state
    lassign $point x y
    set h $state(encX)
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
