# ============================================================================
# layout.tcl                    Synthesis chain from netlist to shapes
# ============================================================================

namespace eval loom {}
set loom::root [file dirname [file normalize [info script]]]
foreach part {geometry reader fold order sharing placement routing pins} {
    source [file join $loom::root $part.tcl]
}

namespace eval loom {
    namespace import ::loom::geometry::du ::loom::geometry::tval ::loom::geometry::gap
}

# ----------------------------------------------------------------------------
# Port classes
# ----------------------------------------------------------------------------

proc loom::port_classes {netlist} {
    set classes [dict create]
    set gates {}
    foreach device [dict get $netlist devices] {
        lappend gates [dict get $device g]
    }
    foreach port [dict get $netlist ports] {
        switch -- $port {
            VPWR - VPB {dict set classes $port power}
            VGND - VNB {dict set classes $port ground}
            default {
                dict set classes $port [expr {$port in $gates ? "input" : "output"}]
            }
        }
    }
    return $classes
}

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

# The routing grid of a placed cell at a width, with the placement's li1,
# met1 and mcons fixed and the supply rails stretched to the width. Returns
# the signal terminals by net and the signal ports.
proc loom::route_setup {template placed classes width} {
    set supplies {VPWR VGND}
    loom::routing::grid $template $width [routing_lines $template $placed $width] \
        [terminal_heights $placed]
    foreach item [dict get $placed shapes] {
        set layer [dict get $item layer]
        if {$layer in {locali metal1 viali}} {
            set rect [dict get $item rect]
            if {[dict get $item net] in $supplies && [lindex $rect 2] == [dict get $placed width]} {
                lset rect 2 $width
            }
            loom::routing::fix $layer $rect [dict get $item net]
        }
    }
    set terminals [dict create]
    dict for {net items} [dict get $placed terminals] {
        if {$net in $supplies} continue
        foreach item $items {dict lappend terminals $net [lindex $item 1]}
    }
    set ports {}
    foreach port [dict keys $classes] {
        if {[dict get $classes $port] ni {input output}} continue
        if {![dict exists $terminals $port]} {error "port $port has no terminal in the layout"}
        lappend ports $port
    }
    return [list $terminals $ports]
}

# Negotiates the nets, and where the negotiation ends with conflicts and
# no net left without a route, routes them one at a time in a counted
# number of orders. The result carries the message of a failure.
proc loom::route_nets {terminals passes} {
    set result [loom::routing::negotiate $terminals $passes]
    if {![dict get $result ok] && [dict get $result net] eq ""} {
        set result [loom::routing::sequential $terminals [expr {3 * [dict size $terminals]}]]
    }
    if {![dict get $result ok]} {
        if {[dict get $result net] ne ""} {
            dict set result failed "no route for net [dict get $result net]"
        } else {
            dict set result failed "nets [dict get $result conflict] still crowd each other after [dict get $result pass] passes"
        }
    }
    return $result
}

# The first way: nets are negotiated with their pins, each port's route
# ending in one of the pin bars that fit (loom::pins::targets). A port with
# no bar at all, or a negotiation that fails, grows the cell by one site at
# its right edge, a counted number of times.
proc loom::route_with_pins {template placed classes growths passes} {
    set site [tval $template site_width]
    set failed ""
    set places {}
    set growth 0
    while {$growth <= $growths} {
        set width [expr {[dict get $placed width] + $growth * $site}]
        lassign [route_setup $template $placed $classes $width] terminals ports

        set failed ""
        foreach port $ports {
            set bars [loom::pins::targets $template $width $port [dict get $terminals $port]]
            if {$bars eq ""} {
                set failed "no place for pin $port"
                break
            }
            set loom::routing::state(bars,$port) $bars
        }
        if {$failed ne ""} {
            if {[info exists ::env(LOOM_TRACE)]} {puts "width [expr {$width / 200.0}]: $failed"}
            incr growth
            continue
        }

        set result [route_nets $terminals $passes]
        if {![dict get $result ok]} {
            set failed [dict get $result failed]
            # the places of the first failure steer the widening
            if {$places eq ""} {set places [dict get $result places]}
            if {$growth < $growths} {
                if {[info exists ::env(LOOM_TRACE)]} {puts "width [expr {$width / 200.0}]: $failed"}
                incr growth
                continue
            }
            return [dict create ok 0 failed $failed places $places]
        }

        set pins [dict create]
        foreach port $ports {
            dict set pins $port $loom::routing::state(pin,$port)
        }
        return [dict create ok 1 pins $pins width $width growth $growth \
            passes [dict get $result pass] \
            shapes [loom::routing::shapes [dict keys $terminals]]]
    }
    return [dict create ok 0 failed $failed places $places]
}

# Routing tries two ways and keeps the first that routes: pins as targets
# of the negotiation, then pins laid over the routed nets. Each way has its
# own count of passes and of added sites.
proc loom::route_placed {template placed classes growths passes} {
    set first [route_with_pins $template $placed $classes $growths $passes]
    if {[dict get $first ok]} {return $first}
    if {[info exists ::env(LOOM_TRACE)]} {puts "pins as targets: [dict get $first failed]"}
    set second [route_late_pins $template $placed $classes $growths $passes]
    if {[dict get $second ok]} {return $second}
    # the places of the first way's conflicts steer the widening
    if {[dict get $first places] ne ""} {return $first}
    return $second
}

# The second way: nets are negotiated first and each pin is then laid over
# its own net's li1 where a legal place exists. A port that finds none has its pin fixed
# before routing in the next attempt, and a pin with no place at all grows
# the cell by one site at its right edge, a counted number of times.
proc loom::route_late_pins {template placed classes growths passes} {
    set site [tval $template site_width]
    set failed ""
    set early {}
    set attempt 0
    set growth 0
    while {$growth <= $growths} {
        set width [expr {[dict get $placed width] + $growth * $site}]
        lassign [route_setup $template $placed $classes $width] terminals ports

        # pins fixed ahead of routing
        set pins [dict create]
        set failed ""
        foreach port $early {
            set pin [loom::pins::choose $template $width $port [dict get $terminals $port]]
            if {$pin eq ""} {
                set failed "no place for pin $port"
                break
            }
            dict set pins $port $pin
            dict lappend terminals $port [dict get $pin rect]
        }
        if {$failed ne ""} {
            if {[info exists ::env(LOOM_TRACE)]} {puts "width [expr {$width / 200.0}]: $failed"}
            incr growth
            continue
        }

        set result [route_nets $terminals $passes]
        if {![dict get $result ok] && $early ne "" && $growth < $growths} {
            if {[info exists ::env(LOOM_TRACE)]} {puts "width [expr {$width / 200.0}]: no route with pins $early fixed"}
            incr growth
            continue
        }
        if {![dict get $result ok]} {
            set failed [dict get $result failed]
            return [dict create ok 0 failed $failed places [dict get $result places]]
        }

        # pins over the routed nets
        set late {}
        foreach port $ports {
            if {[dict exists $pins $port]} continue
            set pin [loom::pins::over_route $template $width $port]
            if {$pin eq ""} {
                lappend late $port
            } else {
                dict set pins $port $pin
            }
        }
        if {$late eq ""} {
            return [dict create ok 1 pins $pins width $width growth $growth \
                passes [dict get $result pass] \
                shapes [concat [loom::routing::shapes [dict keys $terminals]] \
                    [lmap port [dict keys $pins] {list locali [dict get $pins $port rect] $port}]]]
        }
        if {[info exists ::env(LOOM_TRACE)]} {puts "width [expr {$width / 200.0}]: pins $late fixed ahead"}
        lappend early {*}$late
        if {[incr attempt] > [llength $ports]} {incr growth}
    }
    return [dict create ok 0 failed $failed places {}]
}

# Vertical grid lines: gates, pads, contacts and the pin grid, with a line
# between any two that leave room for an li1 wire between them.
proc loom::routing_lines {template placed width} {
    set lines [concat [dict get $placed xs] [dict get $placed pads]]
    foreach contact [dict get $placed contacts] {lappend lines [dict get $contact x]}
    set pitch [tval $template pins dx]
    for {set x [tval $template pins x0]} {$x < $width} {incr x $pitch} {lappend lines $x}
    set lines [lsort -integer -unique $lines]
    set room [expr {[tval $template widths li] + [loom::routing::space $template {li li}]}]
    set result {}
    set before ""
    foreach x $lines {
        if {$before ne "" && $x - $before >= 2 * $room} {
            lappend result [expr {($before + $x) / 2}]
        }
        lappend result $x
        set before $x
    }
    set edge [expr {[tval $template widths li] / 2 + [loom::routing::space $template {li li}] / 2 + 1}]
    return [lmap x $result {expr {$x >= $edge && $x <= $width - $edge ? $x : [continue]}}]
}

# Centre heights of the li1 terminals, in um, so that every strap has nodes
# wholly inside it.
proc loom::terminal_heights {placed} {
    set heights {}
    dict for {net items} [dict get $placed terminals] {
        foreach item $items {
            lassign [lindex $item 1] x0 y0 x1 y1
            lappend heights [expr {($y0 + $y1) / 2 / 200.0}]
        }
    }
    return [lsort -real -unique $heights]
}

# The junction between two columns where most conflicts lie.
# Among junctions with as many conflicts, the one widened least so far wins,
# so that a net stuck at two places gets room at both.
proc loom::worst_junction {xs places {extra {}}} {
    set tally [dict create]
    foreach x $places {
        set index 1
        while {$index < [llength $xs] - 1 && $x > [lindex $xs $index]} {incr index}
        if {$index < [llength $xs]} {dict incr tally $index}
    }
    set widened {{extra index} {
        expr {[dict exists $extra $index] ? [dict get $extra $index] : 0}
    }}
    set best ""
    dict for {index count} $tally {
        if {$best eq "" || $count > [dict get $tally $best]
                || ($count == [dict get $tally $best]
                    && [apply $widened $extra $index] < [apply $widened $extra $best])} {
            set best $index
        }
    }
    return $best
}

# ----------------------------------------------------------------------------
# Notches
# ----------------------------------------------------------------------------

# Two shapes of one net closer than the spacing would leave a notch, so the
# gap between them is filled where they face each other. A fill can open a
# notch of its own against a third shape, so the filling repeats, a counted
# number of rounds.
proc loom::fill_notches {template shapes} {
    set fills {}
    for {set round 0} {$round < 6} {incr round} {
        set added [fill_round $template [concat $shapes $fills]]
        if {$added eq ""} break
        lappend fills {*}$added
    }
    return $fills
}

proc loom::fill_round {template shapes} {
    set space [dict create locali [loom::routing::space $template {li li}] \
        metal1 [loom::routing::space $template {met1 met1}]]
    set fills {}
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] layer a net
        if {![dict exists $space $layer]} continue
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] otherLayer b otherNet
            if {$otherLayer ne $layer || $otherNet ne $net} continue
            set distance [gap $a $b]
            if {$distance <= 0 || $distance >= [dict get $space $layer]} continue
            set fill [gap_fill $a $b]
            if {![covered $fill $layer $net [concat $shapes $fills]]} {
                lappend fills [list $layer $fill $net]
            }
        }
    }
    return $fills
}

proc loom::covered {rect layer net shapes} {
    lassign $rect f0 g0 f1 g1
    foreach item $shapes {
        lassign $item itemLayer itemRect itemNet
        if {$itemLayer ne $layer || $itemNet ne $net} continue
        lassign $itemRect c0 d0 c1 d1
        if {$c0 <= $f0 && $d0 <= $g0 && $c1 >= $f1 && $d1 >= $g1} {return 1}
    }
    return 0
}

# The gap between two rectangles: across their common span where they face
# each other, or the corner box where they only meet diagonally.
proc loom::gap_fill {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set ox0 [expr {max($ax0, $bx0)}]
    set ox1 [expr {min($ax1, $bx1)}]
    set oy0 [expr {max($ay0, $by0)}]
    set oy1 [expr {min($ay1, $by1)}]
    if {$ox0 < $ox1} {
        return [list $ox0 [expr {min($ay1, $by1)}] $ox1 [expr {max($ay0, $by0)}]]
    } elseif {$oy0 < $oy1} {
        return [list [expr {min($ax1, $bx1)}] $oy0 [expr {max($ax0, $bx0)}] $oy1]
    }
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
        [expr {max($ax0, $bx0)}] [expr {max($ay0, $by0)}]]
}

# ----------------------------------------------------------------------------
# Chain
# ----------------------------------------------------------------------------

proc loom::synthesise {template path} {
    set netlist [loom::reader::read_subckt $path [dict create \
        least [dict get $template least_finger] lmin [dict get $template device_limits l] \
        limits [dict get $template finger_limit] largest [dict get $template largest_fingers]]]
    set limits [dict merge [dict get $template finger_limit] \
        [dict create least [dict get $template least_finger]]]
    set fingers [loom::fold::fold [dict get $netlist devices] $limits]

    set orders {}
    set breaks 0
    foreach network [loom::order::networks $fingers] {
        set result [loom::order::order $fingers $network]
        lappend orders $result
        incr breaks [dict get $result breaks]
    }
    set supplies {VPWR VGND}
    set columns [loom::sharing::concatenate $fingers $orders $supplies]
    set ports [dict get $netlist ports]
    set joins [loom::sharing::joins $columns [loom::sharing::usage $fingers] $ports]
    set widths [dict create]
    foreach finger $fingers {
        dict set widths [dict get $finger name] [du [dict get $finger w]]
    }
    set classes [loom::port_classes $netlist]

    set loom::routing::effort 0
    set loom::routing::last ""

    # a junction that the router cannot clear is widened by one site, a
    # counted number of times that grows with the columns
    set extra [dict create]
    set widenings 0
    set unwidened ""
    set allowed [expr {max([dict get $template widenings least],
        ([llength $columns] + [dict get $template widenings per_columns] - 1)
        / [dict get $template widenings per_columns])}]
    while 1 {
        set placed [loom::placement::place $template $columns $joins $widths $supplies $extra]
        if {$unwidened eq ""} {set unwidened [dict get $placed width]}
        set routed [route_placed $template $placed $classes 2 20]
        if {[dict get $routed ok]} break
        set junction [worst_junction [dict get $placed xs] [dict get $routed places] $extra]
        if {$junction eq "" || $widenings >= $allowed} {
            error "routing failed after $widenings widenings: [dict get $routed failed]"
        }
        if {[info exists ::env(LOOM_TRACE)]} {puts "widening junction $junction: [dict get $routed failed]"}
        dict incr extra $junction [tval $template site_width]
        incr widenings
    }

    set shapes [dict get $routed shapes]
    lappend shapes {*}[fill_notches $template $shapes]
    set drawn {}
    foreach item [dict get $placed shapes] {
        if {[dict get $item layer] ni {locali metal1 viali}} {lappend drawn $item}
    }
    foreach item $shapes {
        lassign $item layer rect net
        lappend drawn [dict create layer $layer rect $rect net $net]
    }

    return [dict create name [dict get $netlist name] ports $ports classes $classes \
        shapes $drawn pins [dict get $routed pins] width [dict get $routed width] \
        height [dict get $placed height] columns $columns orders $orders breaks $breaks \
        passes [dict get $routed passes] growth [dict get $routed growth] widenings $widenings \
        widened [expr {[dict get $routed width] - [dict get $routed growth] * [tval $template site_width] - $unwidened}] \
        fingers $fingers]
}
