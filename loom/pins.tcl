# ============================================================================
# pins.tcl                      Pin shapes on the kit's pin grid
# ============================================================================

namespace eval loom::pins {
    namespace import ::loom::geometry::du ::loom::geometry::tval ::loom::geometry::gap
}

# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------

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

# The met1 landing of a router's mcon at an access point.
proc loom::pins::landing {point} {
    upvar #0 loom::routing::state state
    lassign $point x y
    set hx $state(land,x)
    set hy $state(land,y)
    return [list [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]]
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
        foreach item $state(fixed) {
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
            foreach item $state(fixed) {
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
