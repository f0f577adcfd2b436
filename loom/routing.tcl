# ============================================================================
# routing.tcl                   Exact routing of one placement by z3
# ============================================================================

namespace eval loom::routing {
    namespace import ::loom::geometry::du ::loom::geometry::tval ::loom::geometry::gap
    variable state
}

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

# Nodes lie on the vertical lines that placement gives and on the gate
# contact, track, terminal and pin heights, with a ladder of heights
# (routing_rung in the template) between them. A node stands for a wire
# square, and spacings are judged on the real rectangles, so the grid may be
# uneven.
proc loom::routing::grid {template width xs {heights {}}} {
    variable state
    array unset state

    set liHalf [expr {[tval $template widths li] / 2}]
    set liSpace [space $template {li li}]
    set low [expr {[tval $template rails li_width] / 2 + $liSpace + $liHalf}]
    set high [expr {[tval $template row_height] - $low}]
    set fixed {}
    lassign [dict get $template rows gate_cut] a b
    lappend fixed [expr {([du $a] + [du $b]) / 2}]
    foreach y [concat [dict get $template rows tracks] $heights] {
        set y [du $y]
        if {$y >= $low && $y <= $high} {lappend fixed $y}
    }
    set pins {}
    set pinY [tval $template pins y0]
    while {$pinY <= $high} {
        if {$pinY >= $low} {lappend pins $pinY}
        incr pinY [tval $template pins dy]
    }
    set ladder {}
    set rung [tval $template routing_rung]
    for {set y $low} {$y <= $high} {incr y $rung} {lappend ladder $y}
    set ys [loom::thin [list [concat $fixed $pins] $ladder] [tval $template routing merge]]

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
    # A pin's access landing is the met1 of the kit's L1M1_PR via on a
    # horizontal track: m1.5's end enclosure along the track and 0.03 um
    # across it (0.29 by 0.23 um), so it blocks no neighbouring track.
    set state(land,x) [expr {$state(cut) + [tval $template enclosures met1_mcon_end]}]
    set state(land,y) [expr {$state(cut) + [tval $template enclosures met1_mcon]}]
    set railEdge [expr {[tval $template rails width] / 2 + $state(space,metal1) + $state(encY)}]
    set pinY [tval $template pins y0]
    while {$pinY <= [tval $template row_height] - $railEdge} {
        if {$pinY >= $railEdge} {set state(track,[lsearch $ys $pinY]) 1}
        incr pinY [tval $template pins dy]
    }
    set state(fixed) {}
    set state(fixedKinds) {}
    set state(template) $template
    set state(gates) {}
    set state(contacts) ladder
    set state(pads) {}
    set state(padShapes) {}
    set state(padSingles) {}
    set state(free) {}
    foreach layer {poly ndiff pdiff nmos pmoshvt ndiffc pdiffc padpoly padcont} {set state(solid,$layer) {}}
    dict for {key value} [dict get $template contact_rules] {
        set state(rule,$key) [du $value]
    }
    set state(space,poly) $state(rule,poly_space)
    set state(space,polycont) $state(rule,licon_space)
    set state(space,npc) $state(rule,npc_space)
    set state(space,notch) $state(rule,notch_least)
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

# Whether two rectangles come closer than a positive distance, as gap
# judges them, with the distance compared squared, which is exact on the
# integer grid. The larger of two values is taken by hand because max() is
# a Tcl procedure in Tcl 8.6 and costs more than the rest of the test.
proc loom::routing::closer {a b distance} {
    lassign $a x0 y0 x1 y1
    lassign $b b0 c0 b1 c1
    set dx [expr {$b0 - $x1 > $x0 - $b1 ? $b0 - $x1 : $x0 - $b1}]
    set dy [expr {$c0 - $y1 > $y0 - $c1 ? $c0 - $y1 : $y0 - $c1}]
    expr {$dx < $distance && $dy < $distance
        && ($dx <= 0 || $dy <= 0 || $dx * $dx + $dy * $dy < $distance * $distance)}
}

# ----------------------------------------------------------------------------
# Fixed shapes
# ----------------------------------------------------------------------------

# Fixed shapes are drawn by placement and block the other nets for good.
# Each has a kind (strap, rail or pad), by which a single cut names the
# shape that closes a form of its second cut.
proc loom::routing::fix {layer rect net {kind strap}} {
    variable state
    lappend state(fixed) [list $layer $rect $net]
    lappend state(fixedKinds) $kind
    if {$layer ni {locali metal1}} return
    foreach item [near $layer $rect] {
        lassign $item ix iy
        lappend state(hard,$layer,$ix,$iy) $net
    }
}

proc loom::routing::open_for {layer ix iy net} {
    variable state
    if {![info exists state(hard,$layer,$ix,$iy)]} {return 1}
    foreach other $state(hard,$layer,$ix,$iy) {
        if {$other ne $net} {return 0}
    }
    return 1
}

# Shapes of the placement that no routing layer holds (gate poly,
# diffusion, transistors and diffusion licons) rule out gate contact sites
# and poly joins that come too near them.
proc loom::routing::solid {layer rect net} {
    variable state
    lappend state(solid,$layer) [list $rect $net]
    lassign $rect x0 - x1
    for {set bin [expr {$x0 / 100}]} {$bin <= $x1 / 100} {incr bin} {
        lappend state(solidbin,$layer,$bin) $rect
    }
}

# The gates of the placement, each {x net poly}, in column order, and the
# x of the pad that the reserving compaction keeps room for on each, or an
# empty list.
proc loom::routing::gates {gates pads} {
    variable state
    set state(gates) $gates
    set state(pads) $pads
}

# Whether a solid shape of the layers comes closer than distance to a
# rectangle, as closer judges it. Shapes are found through their bins of
# 0.5 um in x within the distance.
proc loom::routing::solid_near {rect layers distance} {
    variable state
    lassign $rect x0 y0 x1 y1
    set limit [expr {$distance * $distance}]
    set first [expr {($x0 - $distance) / 100}]
    set last [expr {($x1 + $distance) / 100}]
    foreach layer $layers {
        for {set bin $first} {$bin <= $last} {incr bin} {
            if {![info exists state(solidbin,$layer,$bin)]} continue
            foreach other $state(solidbin,$layer,$bin) {
                lassign $other b0 c0 b1 c1
                set dx [expr {$b0 - $x1 > $x0 - $b1 ? $b0 - $x1 : $x0 - $b1}]
                set dy [expr {$c0 - $y1 > $y0 - $c1 ? $c0 - $y1 : $y0 - $c1}]
                if {$dx < $distance && $dy < $distance
                        && ($dx <= 0 || $dy <= 0 || $dx * $dx + $dy * $dy < $limit)} {return 1}
            }
        }
    }
    return 0
}

# A gate is entered at its poly node. Every other terminal is entered only
# at nodes whose square lies wholly inside it, so
# that a route never widens a terminal towards its neighbours.
proc loom::routing::terminal_nodes {rect net} {
    variable state
    if {[llength $rect] == 5} {return [list p,[lindex $rect 4]]}
    lassign $rect x0 y0 x1 y1
    set nodes {}
    foreach item [near locali $rect] {
        lassign $item ix iy inside
        lassign [square locali $ix $iy] a0 b0 a1 b1
        if {$a0 >= $x0 && $b0 >= $y0 && $a1 <= $x1 && $b1 <= $y1 && [open_for locali $ix $iy $net]} {
            lappend nodes "l,$ix,$iy"
        }
    }
    return $nodes
}

# Nets of the fixed shapes that come within the spacing of any
# of the shapes given as {layer rect}, and "*" for a shape that leaves the
# cell's routing area or meets a fixed mcon, which blocks every net.
proc loom::routing::blockers {shapes} {
    variable state
    set nets {}
    foreach shape $shapes {
        lassign $shape layer rect
        lassign $rect x0 y0 x1 y1
        if {$layer eq "locali" && ($x0 < $state(edge) || $x1 > $state(width) - $state(edge))} {
            lappend nets "*"
        }
        if {$layer eq "metal1" && ($x0 < $state(space,metal1) / 2
                || $x1 > $state(width) - $state(space,metal1) / 2)} {
            lappend nets "*"
        }
        set space $state(space,$layer)
        foreach bin [bins $x0 $x1 $space] {
            if {![info exists state(fixbin,$layer,$bin)]} continue
            foreach item $state(fixbin,$layer,$bin) {
                lassign $item other otherNet
                # the test of closer, in line
                lassign $other b0 c0 b1 c1
                set dx [expr {$b0 - $x1 > $x0 - $b1 ? $b0 - $x1 : $x0 - $b1}]
                set dy [expr {$c0 - $y1 > $y0 - $c1 ? $c0 - $y1 : $y0 - $c1}]
                if {$dx >= $space || $dy >= $space
                        || ($dx > 0 && $dy > 0 && $dx * $dx + $dy * $dy >= $space * $space)} continue
                lappend nets [expr {$layer eq "viali" ? "*" : $otherNet}]
            }
        }
    }
    return [lsort -unique $nets]
}

# ----------------------------------------------------------------------------
# Forms of a second cut
# ----------------------------------------------------------------------------

# A single cut (a gate licon or an mcon) is allowed only where every form of
# its second cut, beside it at the cut pitch in +x, -x, +y and -y, breaks a
# rule against a fixed shape of the placement or the cell edge. A form is
# judged by the least enclosures that any two-cut contact there must have:
# met1 by m1.4 round both mcons, poly by licon.8 round both licons, li1 over
# the cuts alone, npc by its enclosure and a psdm notch by licon.9 where the
# pair reaches it. Returns the four forms as {dx dy closure}, the closure
# being {layer blocker rule} or "" for a form that is open for net.
proc loom::routing::forms {kind cut net} {
    variable state
    set template $state(template)
    if {$kind eq "mcon"} {
        set pitch [expr {2 * $state(offset)}]
    } else {
        set pitch [expr {[tval $template widths licon] + $state(rule,licon_space)}]
    }
    set result {}
    foreach {dx dy} [list $pitch 0 -$pitch 0 0 $pitch 0 -$pitch] {
        set second [shifted $cut $dx $dy]
        set both [bound $cut $second]
        if {$kind eq "mcon"} {
            set closure [mcon_closure $second $both $net]
        } else {
            set closure [licon_closure $second $both $net]
        }
        lappend result [list $dx $dy $closure]
    }
    return $result
}

proc loom::routing::shifted {rect dx dy} {
    lassign $rect x0 y0 x1 y1
    list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
}

proc loom::routing::bound {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    list [expr {$ax0 < $bx0 ? $ax0 : $bx0}] [expr {$ay0 < $by0 ? $ay0 : $by0}] \
        [expr {$ax1 > $bx1 ? $ax1 : $bx1}] [expr {$ay1 > $by1 ? $ay1 : $by1}]
}

proc loom::routing::grown {rect by} {
    lassign $rect x0 y0 x1 y1
    list [expr {$x0 - $by}] [expr {$y0 - $by}] [expr {$x1 + $by}] [expr {$y1 + $by}]
}

# The kind of the first fixed shape of another net on layer that comes
# within space of rect, or "". Every fixed mcon blocks, whatever its net.
proc loom::routing::fixed_near {layer rect space net} {
    variable state
    lassign $rect x0 y0 x1 y1
    foreach bin [bins $x0 $x1 $space] {
        if {![info exists state(fixbin,$layer,$bin)]} continue
        foreach item $state(fixbin,$layer,$bin) {
            lassign $item other otherNet kind
            if {$otherNet eq $net && $layer ne "viali"} continue
            # the test of closer, in line
            lassign $other b0 c0 b1 c1
            set dx [expr {$b0 - $x1 > $x0 - $b1 ? $b0 - $x1 : $x0 - $b1}]
            set dy [expr {$c0 - $y1 > $y0 - $c1 ? $c0 - $y1 : $y0 - $c1}]
            if {$dx < $space && $dy < $space
                    && ($dx <= 0 || $dy <= 0 || $dx * $dx + $dy * $dy < $space * $space)} {return $kind}
        }
    }
    return ""
}

proc loom::routing::li_closure {rect net} {
    variable state
    lassign $rect x0 - x1
    if {$x0 < $state(edge) || $x1 > $state(width) - $state(edge)} {return {li1 edge li.3}}
    set kind [fixed_near locali $rect $state(space,locali) $net]
    if {$kind ne ""} {return [list li1 $kind li.3]}
    return ""
}

proc loom::routing::mcon_closure {second both net} {
    variable state
    if {[fixed_near viali $second $state(space,viali) $net] ne ""} {return {mcon rail ct.2}}
    set metal [grown $both [tval $state(template) enclosures met1_mcon]]
    lassign $metal x0 - x1
    set keep [expr {$state(space,metal1) / 2}]
    if {$x0 < $keep || $x1 > $state(width) - $keep} {return {met1 edge m1.2}}
    set kind [fixed_near metal1 $metal $state(space,metal1) $net]
    if {$kind ne ""} {return [list met1 $kind m1.2]}
    return [li_closure $both $net]
}

proc loom::routing::licon_closure {second both net} {
    variable state
    set template $state(template)
    if {[solid_near $second {ndiff pdiff} $state(rule,keep_diff)]} {return {licon diffusion licon.14}}
    if {[solid_near $second {pdiff} $state(rule,keep_pdiff)]} {return {licon diffusion licon.9}}
    if {[solid_near $second {ndiffc pdiffc} $state(rule,licon_space)]} {return {licon strap licon.2}}
    if {[solid_near $second {padcont} $state(rule,licon_space)]} {return {licon pad licon.2}}

    set poly [grown $both [tval $template enclosures poly_licon]]
    lassign $poly x0 - x1
    set keep [expr {$state(rule,poly_space) / 2}]
    if {$x0 < $keep || $x1 > $state(width) - $keep} {return {poly edge poly.2}}
    if {[solid_near $poly {ndiff pdiff} $state(rule,poly_diff)]} {return {poly diffusion poly.4}}
    # Poly of the contact's own net never closes a form, because a pad
    # that reaches its gate merges with it
    foreach layer {poly padpoly} blocker {gate pad} {
        foreach item $state(solid,$layer) {
            lassign $item other otherNet
            if {$otherNet eq $net} continue
            if {[closer $poly $other $state(rule,poly_space)]} {return [list poly $blocker poly.2]}
        }
    }

    set closure [li_closure $both $net]
    if {$closure ne ""} {return $closure}

    # npc beyond the template's strip, and a psdm notch
    lassign [lmap y [dict get $template edge npc] {du $y}] strip0 strip1
    set npc [grown $both $state(rule,npc_around)]
    lassign $npc n0 m0 n1 m1
    if {$m0 < $strip0 || $m1 > $strip1} {
        if {$n0 < $state(rule,npc_edge) || $n1 > $state(width) - $state(rule,npc_edge)} {return {npc edge npc.2}}
        if {[solid_near $npc {nmos pmoshvt} $state(rule,npc_gate)]} {return {npc gate npc.4}}
        if {[solid_near $npc {ndiffc pdiffc} $state(rule,npc_dcon)]} {return {npc strap licon.4}}
    }
    set notch [grown $both $state(rule,notch_around)]
    lassign $notch n0 - n1 top
    if {$top > [tval $template rows psdm_edge]} {
        if {$n0 < $state(rule,strip) || $n1 > $state(width) - $state(rule,strip)} {return {psdm edge psd.1}}
        if {[solid_near $notch {pdiff} $state(rule,notch_pdiff)]} {return {psdm diffusion psd.5a}}
    }
    return ""
}

# The forms of a single cut when each of them is closed, or "".
proc loom::routing::closed_forms {kind cut net} {
    set result [forms $kind $cut $net]
    foreach form $result {
        if {[lindex $form 2] eq ""} {return ""}
    }
    return $result
}

# Shapes are found through bins of 0.5 um in x.
proc loom::routing::bins {x0 x1 reach} {
    set first [expr {($x0 - $reach) / 100}]
    set last [expr {($x1 + $reach) / 100}]
    set result {}
    for {set bin $first} {$bin <= $last} {incr bin} {lappend result $bin}
    return $result
}

# Item shapes are found through cells of 0.5 by 0.5 um.
proc loom::routing::cells {rect reach} {
    lassign $rect x0 y0 x1 y1
    set result {}
    for {set bx [expr {($x0 - $reach) / 100}]} {$bx <= ($x1 + $reach) / 100} {incr bx} {
        for {set by [expr {($y0 - $reach) / 100}]} {$by <= ($y1 + $reach) / 100} {incr by} {
            lappend result $bx,$by
        }
    }
    return $result
}

proc loom::routing::bin_fixed {} {
    variable state
    array unset state fixbin,*
    foreach item $state(fixed) kind $state(fixedKinds) {
        lassign $item layer rect net
        lassign $rect x0 y0 x1 y1
        for {set bin [expr {$x0 / 100}]} {$bin <= $x1 / 100} {incr bin} {
            lappend state(fixbin,$layer,$bin) [list $rect $net $kind]
        }
    }
}

# ----------------------------------------------------------------------------
# Items
# ----------------------------------------------------------------------------

# An item is a piece of wire that one net may own: an li1 step between two
# neighbouring nodes in either direction, a met1 step along a track, or a
# via of either kind at a track node. Each has its drawn shapes, the two
# nodes that it joins, and the nets of fixed shapes that forbid it.
proc loom::routing::items {} {
    variable state
    bin_fixed
    set state(items) 0
    for {set ix 0} {$ix < $state(nx)} {incr ix} {
        for {set iy 0} {$iy < $state(ny)} {incr iy} {
            if {$ix + 1 < $state(nx)} {
                add_item locali l,$ix,$iy l,[expr {$ix + 1}],$iy \
                    [list [list locali [step_rect locali $ix $iy [expr {$ix + 1}] $iy]]]
            }
            if {$iy + 1 < $state(ny)} {
                add_item locali l,$ix,$iy l,$ix,[expr {$iy + 1}] \
                    [list [list locali [step_rect locali $ix $iy $ix [expr {$iy + 1}]]]]
            }
            if {![info exists state(track,$iy)]} continue
            if {$ix + 1 < $state(nx)} {
                add_item metal1 m,$ix,$iy m,[expr {$ix + 1}],$iy \
                    [list [list metal1 [step_rect metal1 $ix $iy [expr {$ix + 1}] $iy]]]
            }
            foreach kind {h v} {
                set shapes [list [list metal1 [via_pad $ix $iy $kind]] \
                    [list locali [via_li $ix $iy $kind]]]
                foreach cut [via_cuts $ix $iy $kind] {lappend shapes [list viali $cut]}
                add_item via$kind l,$ix,$iy m,$ix,$iy $shapes
            }
            # a single mcon where fixed shapes or the edge close every
            # form of the second one for some net; which nets, is decided
            # with the owners
            if {![dict get $state(template) cut_rule single_mcons]} continue
            set cut [square locali $ix $iy]
            if {[closed_forms mcon $cut ""] eq ""} continue
            lassign $cut x0 y0 x1 y1
            set x [expr {($x0 + $x1) / 2}]
            set y [expr {($y0 + $y1) / 2}]
            set landing [list [expr {$x - $state(land,x)}] [expr {$y - $state(land,y)}] \
                [expr {$x + $state(land,x)}] [expr {$y + $state(land,y)}]]
            set id [add_item via1 l,$ix,$iy m,$ix,$iy [list [list metal1 $landing] \
                [list locali $cut] [list viali $cut]]]
            set state(cut,$id) $cut
        }
    }
    contact_items
}

# ----------------------------------------------------------------------------
# Gate contacts and poly joins
# ----------------------------------------------------------------------------

# Licon centre heights offered to every column: the kit's height alone for
# the placement's pads, or with a ladder of the template's step above and
# below it between the lowest and highest licons that a least finger
# allows.
proc loom::routing::contact_heights {} {
    variable state
    set template $state(template)
    lassign [dict get $template rows gate_cut] a b
    set kit [expr {([du $a] + [du $b]) / 2}]
    set half [expr {[tval $template widths licon] / 2}]
    set step [tval $template gate_contacts step]
    set low [expr {$state(rule,lowest) + $half}]
    set high [expr {$state(rule,highest) - $half}]
    if {$state(contacts) eq "pads"} {return [list $kit]}
    set heights {}
    for {set y $kit} {$y >= $low} {incr y -$step} {lappend heights $y}
    for {set y [expr {$kit + $step}]} {$y <= $high} {incr y $step} {lappend heights $y}
    return [lsort -integer $heights]
}

# The li1 pads of a site at each height, as {yc {kind pad iy ...}} with the
# pad relative to the site's x and the row of the node inside it. A pad
# runs along the gate (kind v), 0.17 um wide, or across it (kind h), the
# li.5 end enclosure taken along its length either way. A pad across the
# gate needs a node row at its own height.
proc loom::routing::site_heights {heights liY} {
    variable state
    set liX $state(half,locali)
    set result {}
    set all [lsort -integer -unique [concat $heights [lmap y $state(ys) {
        expr {$y >= [lindex $heights 0] && $y <= [lindex $heights end] ? $y : [continue]}
    }]]]
    foreach yc $all {
        set pads {}
        if {$yc in $heights} {
            set iy [nearest_line $state(ys) $yc [expr {$liY - $liX}]]
            if {$iy ne ""} {
                lappend pads v [list -$liX [expr {$yc - $liY}] $liX [expr {$yc + $liY}]] $iy
            }
        }
        set iy [lsearch -exact -integer $state(ys) $yc]
        if {$iy >= 0} {
            lappend pads h [list -$liY [expr {$yc - $liX}] $liY [expr {$yc + $liX}]] $iy
        }
        if {$pads ne ""} {lappend result $yc $pads}
    }
    return $result
}

# Licon centres x of the sites of a gate at x, as {q ix ...} with the
# column of the node inside the pad: every grid line within reach, and for
# a pad across the gate also every jog step within reach that has a grid
# line under its pad.
proc loom::routing::site_columns {x kind reach jog liY} {
    variable state
    set liX $state(half,locali)
    set result [dict create]
    for {set ix 0} {$ix < $state(nx)} {incr ix} {
        set q [lindex $state(xs) $ix]
        if {abs($q - $x) <= $reach} {dict set result $q $ix}
    }
    if {$kind eq "h"} {
        for {set q [expr {$x - ($reach / $jog) * $jog}]} {$q <= $x + $reach} {incr q $jog} {
            if {[dict exists $result $q]} continue
            set ix [nearest_line $state(xs) $q [expr {$liY - $liX}]]
            if {$ix ne ""} {dict set result $q $ix}
        }
    }
    return $result
}

# Index of the grid line nearest to at within reach, the first among
# equals, or "".
proc loom::routing::nearest_line {lines at reach} {
    set best ""
    set index 0
    foreach line $lines {
        set offset [expr {abs($line - $at)}]
        if {$offset <= $reach && ($best eq "" || $offset < [lindex $best 0])} {
            set best [list $offset $index]
        }
        incr index
    }
    return [lindex $best 1]
}

# Poly that joins the gate of a column to a shape spanning y0 to y1 in the
# band, where the gate's own poly ends short of it.
proc loom::routing::gate_stub {gate y0 y1} {
    lassign [dict get $gate poly] g0 gy0 g1 gy1
    if {$y0 > $gy1} {return [list [list poly [list $g0 $gy1 $g1 $y1]]]}
    if {$y1 < $gy0} {return [list [list poly [list $g0 $y0 $g1 $gy0]]]}
    return {}
}

# Poly of a site or join clears every diffusion by poly.4, other nets' gates
# by poly.2 and its own gate's poly by poly.2 or touches it, and half of
# poly.2 plus the margin from the cell edges.
proc loom::routing::poly_clear {rect net} {
    variable state
    lassign $rect x0 y0 x1 y1
    set keep [expr {$state(rule,poly_space) / 2}]
    if {$x0 < $keep || $x1 > $state(width) - $keep} {return 0}
    if {[solid_near $rect {ndiff pdiff} $state(rule,poly_diff)]} {return 0}
    foreach item [concat $state(solid,poly) $state(solid,padpoly)] {
        lassign $item other otherNet
        if {![closer $rect $other $state(rule,poly_space)]} continue
        if {$otherNet ne $net || [gap $rect $other] > 0} {return 0}
    }
    return 1
}

# Every legal gate contact site of every column, as an item from the
# column's poly node to the li1 node inside its pad, and every legal poly
# join between neighbouring columns of one gate net. A site is its licon,
# pad poly, the poly that joins it to its gate, its li1 pad, the npc that
# its licon needs beyond the template's strip and, above the psdm edge less
# licon.9, its psdm notch.
proc loom::routing::contact_items {} {
    variable state
    # Contacts fixed on the pads need no sites, and joins would leave their
    # pads floating. A column whose pad would need a second licon is left
    # free and offered the sites at the kit's height.
    set free [expr {$state(contacts) eq "pads" ? $state(free) : ""}]
    if {$state(contacts) eq "pads" && $free eq ""} return
    set template $state(template)
    set reach [tval $template gate_contacts stub_reach]
    set jog [tval $template gate_contacts jog]
    set joinLength [tval $template gate_contacts join_length]
    set joinHalf [expr {[tval $template widths poly] / 2}]
    set heights [contact_heights]
    set liY [expr {[tval $template widths licon] / 2 + [tval $template enclosures li_licon_end]}]
    set offered [site_heights $heights $liY]
    array unset state column_sites,*

    # Where the cut rule asks two licons of a gate contact, a site takes two
    # wherever a pair fits, and one only where fixed shapes or the cell edge
    # close every form of the second licon. Where it asks one, every site
    # takes one.
    set two [expr {[dict get $template cut_rule gate_cuts] > 1}]
    set pitch [expr {[tval $template widths licon] + $state(rule,licon_space)}]
    set column 0
    foreach gate $state(gates) {
        if {$free ne "" && $column ni $free} {
            incr column
            continue
        }
        set x [dict get $gate x]
        set net [dict get $gate net]
        set pairs [dict create]
        foreach {yc pads} $offered {
            foreach {kind liPad iy} $pads {
                dict for {q ix} [site_columns $x $kind $reach $jog $liY] {
                    lassign [site_parts $gate $q $yc $liPad] shapes licon poly npc notch
                    if {!$two} {
                        if {[site_clear $licon $poly $npc $notch $net]} {
                            set id [add_item pcon p,$column l,$ix,$iy $shapes]
                            set state(only,$id) $net
                            lappend state(column_sites,$column) $id
                        }
                        continue
                    }
                    if {[site_clear $licon $poly $npc $notch $net]} {
                        set forms [closed_forms licon $licon $net]
                        if {$forms ne ""} {
                            set id [add_item pcon1 p,$column l,$ix,$iy $shapes]
                            set state(only,$id) $net
                            set state(forms,$id) [list licon $q $yc $forms]
                            lappend state(column_sites,$column) $id
                        }
                    }
                    set steps [expr {$kind eq "v" ? [list 0 $pitch 0 -$pitch] : [list $pitch 0 -$pitch 0]}]
                    foreach {dx dy} $steps {
                        set pair [lindex [pair_site $gate $licon $dx $dy] 0]
                        if {$pair eq ""} continue
                        lassign $pair shapes licons li
                        set key [list [lsort $licons] $ix $iy]
                        if {[dict exists $pairs $key]} continue
                        dict set pairs $key 1
                        # the pad's node must lie inside its li1
                        lassign [square locali $ix $iy] a0 b0 a1 b1
                        lassign $li l0 m0 l1 m1
                        if {$a0 < $l0 || $b0 < $m0 || $a1 > $l1 || $b1 > $m1} continue
                        set id [add_item pcon p,$column l,$ix,$iy $shapes]
                        set state(only,$id) $net
                        lappend state(column_sites,$column) $id
                    }
                }
            }
        }
        incr column
    }

    # poly joins of neighbouring columns of one gate net
    set count [llength $state(gates)]
    for {set column 0} {$column + 1 < $count} {incr column} {
        set a [lindex $state(gates) $column]
        set b [lindex $state(gates) [expr {$column + 1}]]
        set net [dict get $a net]
        if {[dict get $b net] ne $net} continue
        if {[dict get $b x] - [dict get $a x] > $joinLength} continue
        if {$free ne "" && ($column ni $free || $column + 1 ni $free)} continue
        foreach yc $heights {
            set y0 [expr {$yc - $joinHalf}]
            set y1 [expr {$yc + $joinHalf}]
            set shapes [list [list poly [list [lindex [dict get $a poly] 0] $y0 [lindex [dict get $b poly] 2] $y1]]]
            lappend shapes {*}[gate_stub $a $y0 $y1] {*}[gate_stub $b $y0 $y1]
            set clear 1
            foreach shape $shapes {
                if {![poly_clear [lindex $shape 1] $net]} {set clear 0; break}
            }
            if {!$clear} continue
            set id [add_item join p,$column p,[expr {$column + 1}] $shapes]
            set state(only,$id) $net
        }
    }
}

# The shapes of a gate contact site of a gate with its licon centred at q
# and yc and the given li1 pad (x relative to q), or "" where a fixed rule
# rules it out.
proc loom::routing::site {gate q yc liPad} {
    lassign [site_parts $gate $q $yc $liPad] shapes licon poly npc notch
    if {![site_clear $licon $poly $npc $notch [dict get $gate net]]} {return ""}
    return $shapes
}

proc loom::routing::site_shapes {gate q yc liPad} {
    lindex [site_parts $gate $q $yc $liPad] 0
}

# The shapes of a site and its licon, poly, npc and notch apart.
proc loom::routing::site_parts {gate q yc liPad} {
    variable state
    set half [expr {[tval $state(template) widths licon] / 2}]
    set licon [list [expr {$q - $half}] [expr {$yc - $half}] [expr {$q + $half}] [expr {$yc + $half}]]
    lassign $liPad l0 l1 l2 l3
    set li [list [expr {$q + $l0}] $l1 [expr {$q + $l2}] $l3]
    lassign [contact_parts $gate [list $licon] $li] shapes licons poly npc notch
    return [list $shapes $licon $poly $npc $notch]
}

# The shapes of a gate contact with the given licons and li1 pad, and its
# licons, poly, npc and notch apart. The poly pad takes licon.8a's end
# enclosure along the gate (polyEnd y) or across it (x), licon.8's on the
# other sides, and reaches the gate.
proc loom::routing::contact_parts {gate licons li {polyEnd y}} {
    variable state
    set template $state(template)
    set padX [tval $template enclosures poly_licon]
    set padY [tval $template enclosures poly_licon_end]
    if {$polyEnd eq "x"} {lassign [list $padX $padY] padY padX}
    lassign [lmap y [dict get $template edge npc] {du $y}] strip0 strip1
    set psdmEdge [tval $template rows psdm_edge]
    lassign [dict get $gate poly] g0 - g1
    set both [lindex $licons 0]
    foreach licon [lrange $licons 1 end] {set both [bound $both $licon]}
    lassign $both c0 d0 c1 d1

    set pad [list [expr {min($c0 - $padX, $g0)}] [expr {$d0 - $padY}] \
        [expr {max($c1 + $padX, $g1)}] [expr {$d1 + $padY}]]
    set poly [concat [list [list poly $pad]] [gate_stub $gate [expr {$d0 - $padY}] [expr {$d1 + $padY}]]]
    set shapes $poly
    foreach licon $licons {lappend shapes [list polycont $licon]}
    lappend shapes [list locali $li]

    # npc beyond the template's strip, from the strip's edge
    set npc {}
    set around $state(rule,npc_around)
    set n0 [expr {$c0 - $around}]
    set n1 [expr {$c1 + $around}]
    if {$d0 - $around < $strip0} {
        lappend npc [list $n0 [expr {$d0 - $around}] $n1 $strip0]
    }
    if {$d1 + $around > $strip1} {
        lappend npc [list $n0 $strip1 $n1 [expr {$d1 + $around}]]
    }
    foreach piece $npc {lappend shapes [list npc $piece]}

    set notch ""
    set around $state(rule,notch_around)
    if {$d1 + $around > $psdmEdge} {
        set notch [list [expr {$c0 - $around}] $psdmEdge [expr {$c1 + $around}] [expr {$d1 + $around}]]
        lappend shapes [list notch $notch]
    }
    return [list $shapes $licons $poly $npc $notch]
}

# The fixed rules of one gate contact: licon.14 and licon.9 to diffusion,
# licon.2 to diffusion licons and fixed pads, poly.4 and poly.2 for its
# poly, npc.4, licon.4 and half of npc.2 to the cell edge for its npc, and
# for a notch psd.1 to the cell edge and psd.5a to pfet diffusion. licon and
# npc are one rectangle or a list of them.
proc loom::routing::site_clear {licon poly npc notch net} {
    variable state
    set licons [expr {[llength [lindex $licon 0]] == 1 ? [list $licon] : $licon}]
    foreach cut $licons {
        if {[solid_near $cut {ndiff pdiff} $state(rule,keep_diff)]} {return 0}
        if {[solid_near $cut {pdiff} $state(rule,keep_pdiff)]} {return 0}
        if {[solid_near $cut {ndiffc pdiffc padcont} $state(rule,licon_space)]} {return 0}
    }
    foreach shape $poly {
        if {![poly_clear [lindex $shape 1] $net]} {return 0}
    }
    set pieces [expr {$npc eq "" ? {} : ([llength [lindex $npc 0]] == 1 ? [list $npc] : $npc)}]
    foreach piece $pieces {
        lassign $piece x0 - x1
        if {$x0 < $state(rule,npc_edge) || $x1 > $state(width) - $state(rule,npc_edge)} {return 0}
        if {[solid_near $piece {nmos pmoshvt} $state(rule,npc_gate)]} {return 0}
        if {[solid_near $piece {ndiffc pdiffc} $state(rule,npc_dcon)]} {return 0}
    }
    if {$notch ne ""} {
        lassign $notch x0 - x1
        if {$x0 < $state(rule,strip) || $x1 > $state(width) - $state(rule,strip)} {return 0}
        if {[solid_near $notch {pdiff} $state(rule,notch_pdiff)]} {return 0}
    }
    return 1
}

# A gate contact of two licons, the given one and its neighbour at the
# licon pitch in direction dx dy, as a list of its forms that no fixed rule
# rules out, each {shapes licons li}. li.5's and licon.8a's end
# enclosures may stand on either of two adjacent sides, so the li1 pad
# takes its ends along the pair or beside it, and the poly pad along the
# gate or across it, in that order of preference.
proc loom::routing::pair_site {gate licon dx dy} {
    variable state
    set template $state(template)
    set second [shifted $licon $dx $dy]
    lassign [bound $licon $second] c0 d0 c1 d1
    set end [tval $template enclosures li_licon_end]
    set lengthwise [expr {$dx == 0 ? "y" : "x"}]
    set result {}
    foreach polyEnd {y x} {
        foreach liEnd [list $lengthwise [expr {$lengthwise eq "y" ? "x" : "y"}]] {
            if {$liEnd eq "y"} {
                set li [list $c0 [expr {$d0 - $end}] $c1 [expr {$d1 + $end}]]
            } else {
                set li [list [expr {$c0 - $end}] $d0 [expr {$c1 + $end}] $d1]
            }
            lassign [contact_parts $gate [list $licon $second] $li $polyEnd] shapes licons poly npc notch
            if {[site_clear $licons $poly $npc $notch [dict get $gate net]]} {
                lappend result [list $shapes $licons $li]
            }
        }
    }
    return $result
}

proc loom::routing::step_rect {layer ax ay bx by} {
    lassign [square $layer $ax $ay] a0 b0 a1 b1
    lassign [square $layer $bx $by] c0 d0 c1 d1
    return [list [expr {min($a0, $c0)}] [expr {min($b0, $d0)}] \
        [expr {max($a1, $c1)}] [expr {max($b1, $d1)}]]
}

# Each item keeps the x-span of its shapes, by which the windows are
# judged.
proc loom::routing::add_item {kind a b shapes} {
    variable state
    set id [incr state(items)]
    set state(item,$id) [list $kind $a $b $shapes [blockers $shapes]]
    lassign [lindex $shapes 0 1] x0 - x1
    foreach shape $shapes {
        lassign [lindex $shape 1] left - right
        if {$left < $x0} {set x0 $left}
        if {$right > $x1} {set x1 $right}
    }
    set state(span,$id) [list $x0 $x1]
    lappend state(at,$a) $id
    lappend state(at,$b) $id
    return $id
}

# ----------------------------------------------------------------------------
# Problem
# ----------------------------------------------------------------------------

# Boolean variables are numbered from 1 and named by a key.
proc loom::routing::var {key} {
    variable state
    if {![info exists state(var,$key)]} {
        set state(var,$key) [incr state(vars)]
        set state(name,$state(vars)) $key
    }
    return $state(var,$key)
}

proc loom::routing::clause {literals} {
    variable state
    lappend state(clauses) $literals
}

# At most one literal of a list is true.
proc loom::routing::at_most_one {literals} {
    variable state
    set count [llength $literals]
    if {$count <= 6} {
        set negated [lmap literal $literals {expr {-$literal}}]
        for {set i 0} {$i < $count} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lappend state(clauses) [list [lindex $negated $i] [lindex $negated $j]]
            }
        }
        return
    }
    # sequential counter for long lists
    set previous ""
    foreach literal $literals {
        set sum [var "amo,[incr ::loom::routing::state(counters)]"]
        clause [list [expr {-$literal}] $sum]
        if {$previous ne ""} {
            clause [list [expr {-$previous}] $sum]
            clause [list [expr {-$previous}] [expr {-$literal}]]
        }
        set previous $sum
    }
}

# The literals of a node in one commodity sum to 0 or 2: a path passes
# through the node or leaves it alone.
proc loom::routing::through {literals} {
    variable state
    set count [llength $literals]
    if {$count == 0} return
    if {$count == 1} {
        clause [list [expr {-[lindex $literals 0]}]]
        return
    }
    set negated [lmap literal $literals {expr {-$literal}}]
    foreach literal $literals not $negated {
        lappend state(clauses) [list $not {*}[lsearch -all -inline -not -exact $literals $literal]]
    }
    if {$count <= 7} {
        for {set i 0} {$i < $count} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                for {set k [expr {$j + 1}]} {$k < $count} {incr k} {
                    lappend state(clauses) [list [lindex $negated $i] [lindex $negated $j] [lindex $negated $k]]
                }
            }
        }
        return
    }
    # at most two by a sequential counter of two bits
    set one ""
    set two ""
    foreach literal $literals {
        set id [incr ::loom::routing::state(counters)]
        set nextOne [var "one,$id"]
        set nextTwo [var "two,$id"]
        clause [list [expr {-$literal}] $nextOne]
        if {$one ne ""} {
            clause [list [expr {-$one}] $nextOne]
            clause [list [expr {-$two}] $nextTwo]
            clause [list [expr {-$literal}] [expr {-$one}] $nextTwo]
            clause [list [expr {-$literal}] [expr {-$two}]]
        }
        set one $nextOne
        set two $nextTwo
    }
}

proc loom::routing::exactly_one {literals} {
    clause $literals
    at_most_one $literals
}

# Writes the routing of the current grid as clauses. terminals holds the
# li1 rectangles of each signal net, bars the pin bars offered to each port
# as {rect access landing}. Returns "" or the reason why no routing can
# exist before the solver is asked (a terminal with no node inside it).
proc loom::routing::problem {terminals bars} {
    variable state
    array unset state var,*
    array unset state name,*
    array unset state window*
    array unset state lits,*
    array unset state forms,*
    array unset state cut,*
    set state(vars) 0
    set state(counters) 0
    set state(clauses) {}
    set state(window) [tval $state(template) routing window]
    items

    # nets that need a route: two terminals or more, or a terminal and a pin
    set nets {}
    dict for {net rects} $terminals {
        set ends [expr {[llength $rects] + ([dict exists $bars $net] ? 1 : 0)}]
        if {$ends >= 2} {lappend nets $net}
    }
    set state(nets) $nets

    # each commodity keeps within the x-span of its two ends widened by the
    # window margin, and a net within the union of its commodities' windows
    set margin $state(window)
    foreach net $nets {
        set rects [dict get $terminals $net]
        set ends {}
        foreach rect [lrange $rects 1 end] {lappend ends [list $rect]}
        if {[dict exists $bars $net]} {lappend ends [lmap bar [dict get $bars $net] {lindex $bar 0}]}
        set low 1e9
        set high -1e9
        foreach end $ends {
            set x0 [lindex $rects 0 0]
            set x1 [lindex $rects 0 2]
            foreach rect $end {
                set x0 [expr {min($x0, [lindex $rect 0])}]
                set x1 [expr {max($x1, [lindex $rect 2])}]
            }
            lappend state(windows,$net) [list [expr {$x0 - $margin}] [expr {$x1 + $margin}]]
            set low [expr {min($low, $x0 - $margin)}]
            set high [expr {max($high, $x1 + $margin)}]
        }
        set state(window,$net) [list $low $high]
    }

    # ownership of each item by the nets that it does not crowd, within
    # their windows
    for {set id 1} {$id <= $state(items)} {incr id} {
        set block [lindex $state(item,$id) 4]
        if {"*" in $block} {
            set state(owners,$id) {}
            continue
        }
        set owners {}
        lassign $state(span,$id) x0 x1
        set single [expr {[lindex $state(item,$id) 0] eq "via1"}]
        foreach net [expr {[info exists state(only,$id)] ? [list $state(only,$id)] : $nets}] {
            if {$net ni $nets} continue
            lassign $state(window,$net) low high
            if {$x0 < $low || $x1 > $high} continue
            if {[llength $block] == 0 || ([llength $block] == 1 && [lindex $block 0] eq $net)} {
                if {$single} {
                    set forms [closed_forms mcon $state(cut,$id) $net]
                    if {$forms eq ""} continue
                    lassign $state(cut,$id) c0 d0 c1 d1
                    set state(forms,$id,$net) [list mcon [expr {($c0 + $c1) / 2}] [expr {($d0 + $d1) / 2}] $forms]
                }
                lappend owners $net
            }
        }
        set state(owners,$id) $owners
        if {$owners eq ""} continue
        set literals [lmap net $owners {var x,$id,$net}]
        set state(lits,$id) [dict create]
        foreach net $owners literal $literals {dict set state(lits,$id) $net $literal}
        if {[llength $literals] == 1} {
            set state(used,$id) [lindex $literals 0]
        } else {
            set state(used,$id) [var u,$id]
            foreach literal $literals {clause [list [expr {-$literal}] $state(used,$id)]}
            at_most_one $literals
        }
    }

    # pin bars: one for each port
    set state(ports) [dict keys $bars]
    dict for {port list} $bars {
        set literals {}
        set index 0
        foreach bar $list {
            set state(bar,$port,$index) $bar
            lappend literals [var s,$port,$index]
            incr index
        }
        set state(barcount,$port) $index
        if {$literals eq ""} {return "port $port has no pin bar"}
        exactly_one $literals
    }

    # one gate contact at most on a column
    foreach key [array names state column_sites,*] {
        set literals {}
        foreach id $state($key) {
            if {$state(owners,$id) ne ""} {lappend literals $state(used,$id)}
        }
        at_most_one $literals
    }

    spacing_clauses
    bar_clauses
    foreach net $nets {
        set reason [connect $net [dict get $terminals $net]]
        if {$reason ne ""} {return $reason}
    }
    return ""
}

# Items of two nets that come closer than a spacing, corner to corner, are
# never owned by two nets: where one is owned by net A, the other is owned
# by A or by no net. Some pairs are excluded outright, whichever nets own
# them: two vias whose cuts come closer than ct.2 plus its margin (so two
# vias of one net on neighbouring tracks keep the cut spacing too), two
# gate licons closer than licon.2, poly of one net that leaves a gap under
# poly.2, psdm notches that leave a strip under psd.1, and npc that leaves
# a gap under npc.2 whose fill would come too near a gate or a diffusion
# licon.
proc loom::routing::spacing_clauses {} {
    variable state
    array unset state shapebin,*
    array unset state shapeids,*
    # each bin entry is {id x0 y0 x1 y1}, and each item's ownership
    # literals are kept negated in the order of its owners
    for {set id 1} {$id <= $state(items)} {incr id} {
        if {$state(owners,$id) eq ""} continue
        set negated($id) [lmap literal [dict values $state(lits,$id)] {expr {-$literal}}]
        foreach shape [lindex $state(item,$id) 3] {
            lassign $shape layer rect
            foreach bin [cells $rect 0] {
                lappend state(shapebin,$layer,$bin) [list $id {*}$rect]
                lappend state(shapeids,$layer,$bin) $id
            }
        }
    }
    set pairs 0
    set clauses {}
    for {set id 1} {$id <= $state(items)} {incr id} {
        if {$state(owners,$id) eq ""} continue
        set seen [dict create]
        foreach shape [lindex $state(item,$id) 3] {
            lassign $shape layer rect
            lassign $rect x0 y0 x1 y1
            set space $state(space,$layer)
            set limit [expr {$space * $space}]
            set left [expr {$x0 - $space}]
            set bottom [expr {$y0 - $space}]
            set right [expr {$x1 + $space}]
            set top [expr {$y1 + $space}]
            set wire [expr {$layer in {locali metal1}}]
            foreach bin [cells $rect $space] {
                if {![info exists state(shapebin,$layer,$bin)]} continue
                # a bin holds its items in rising order, so only those
                # past this one are read
                set start [lsearch -integer -sorted -bisect $state(shapeids,$layer,$bin) $id]
                foreach entry [lrange $state(shapebin,$layer,$bin) [expr {$start + 1}] end] {
                    lassign $entry other b0 c0 b1 c1
                    # the test of closer, in line, with the corner left
                    # until a pair already judged for good is passed over
                    if {$b0 >= $right || $b1 <= $left || $c0 >= $top || $c1 <= $bottom} continue
                    set before [expr {[dict exists $seen $other] ? [dict get $seen $other] : ""}]
                    if {$before eq "any" || ($wire && $before ne "")} continue
                    set dx [expr {$b0 - $x1 > $x0 - $b1 ? $b0 - $x1 : $x0 - $b1}]
                    set dy [expr {$c0 - $y1 > $y0 - $c1 ? $c0 - $y1 : $y0 - $c1}]
                    if {$dx > 0 && $dy > 0 && $dx * $dx + $dy * $dy >= $limit} continue
                    if {$wire} {
                        dict set seen $other net
                        continue
                    }
                    set kind [pair_kind $layer $rect [lrange $entry 1 end]]
                    if {$kind eq "any" || ($kind ne "" && $before eq "")} {dict set seen $other $kind}
                }
            }
        }
        set owners $state(owners,$id)
        set mine $state(lits,$id)
        set notUsed -$state(used,$id)
        dict for {other kind} $seen {
            incr pairs
            set notOther -$state(used,$other)
            if {$kind eq "any"} {
                lappend clauses [list $notUsed $notOther]
                continue
            }
            # Where one item is owned by net n, the other is unused or owned
            # by n. That is said from the side with fewer owners only: an
            # owner of the other side makes it used, and at most one net
            # owns it.
            set theirs $state(lits,$other)
            if {[llength $owners] <= [llength $state(owners,$other)]} {
                set nets $owners
                set nots $negated($id)
                set two $theirs
                set notTwo $notOther
            } else {
                set nets $state(owners,$other)
                set nots $negated($other)
                set two $mine
                set notTwo $notUsed
            }
            foreach net $nets not $nots {
                if {[dict exists $two $net]} {
                    lappend clauses [list $not $notTwo [dict get $two $net]]
                } else {
                    lappend clauses [list $not $notTwo]
                }
            }
        }
    }
    set state(pairs) $pairs
    lappend state(clauses) {*}$clauses
}

# How two shapes of one layer of two items within the layer's spacing rule
# each other out: net where only two nets may not own both, any where no
# owners may, "" where they may stand together.
proc loom::routing::pair_kind {layer rect otherRect} {
    lassign $rect x0 y0 x1 y1
    lassign $otherRect b0 c0 b1 c1
    set apart [expr {$b0 > $x1 || $x0 > $b1 || $c0 > $y1 || $y0 > $c1}]
    switch -- $layer {
        locali - metal1 {return net}
        viali - polycont {return any}
        poly {return [expr {$apart ? "any" : "net"}]}
        notch {return [expr {$apart ? "any" : ""}]}
        npc {return [expr {$apart && ![npc_fill_clear $rect $otherRect] ? "any" : ""}]}
    }
    error "routing: no spacing rule for layer $layer"
}

# The fill between two npc shapes closer than npc.2 keeps npc.4 from every
# gate and licon.4 from every diffusion licon.
proc loom::routing::npc_fill_clear {a b} {
    variable state
    set fill [loom::gap_fill $a $b]
    if {[solid_near $fill {nmos pmoshvt} $state(rule,npc_gate)]} {return 0}
    if {[solid_near $fill {ndiffc pdiffc} $state(rule,npc_dcon)]} {return 0}
    return 1
}

# A chosen bar is drawn on li1 and keeps li.3 from other nets. Its access
# landing keeps m1.2 from every met1 of the cell and its mcon keeps ct.2
# from every via, its own net's included, so that a router can land there.
proc loom::routing::bar_clauses {} {
    variable state
    set shapes {}
    foreach port $state(ports) {
        for {set index 0} {$index < $state(barcount,$port)} {incr index} {
            lassign $state(bar,$port,$index) rect access landing
            lassign $access px py
            set h $state(cut)
            set cut [list [expr {$px - $h}] [expr {$py - $h}] [expr {$px + $h}] [expr {$py + $h}]]
            set select [var s,$port,$index]
            lappend shapes [list $port $select $rect $landing $cut [bound [bound $rect $landing] $cut]]
            # fixed shapes added after the bars were offered, such as
            # gate pads, rule a bar out as the offer would have
            foreach other [blockers [list [list locali $rect] [list metal1 $landing] [list viali $cut]]] {
                if {$other ne $port} {
                    clause [list [expr {-$select}]]
                    break
                }
            }
            foreach {layer area own} [list locali $rect 1 metal1 $landing 0 viali $cut 0] {
                set space $state(space,$layer)
                lassign $area x0 y0 x1 y1
                set seen [dict create]
                foreach bin [cells $area $space] {
                    if {![info exists state(shapebin,$layer,$bin)]} continue
                    foreach entry $state(shapebin,$layer,$bin) {
                        lassign $entry id b0 c0 b1 c1
                        if {[dict exists $seen $id]} continue
                        # the test of closer, in line
                        set dx [expr {$b0 - $x1 > $x0 - $b1 ? $b0 - $x1 : $x0 - $b1}]
                        set dy [expr {$c0 - $y1 > $y0 - $c1 ? $c0 - $y1 : $y0 - $c1}]
                        if {$dx >= $space || $dy >= $space
                                || ($dx > 0 && $dy > 0 && $dx * $dx + $dy * $dy >= $space * $space)} continue
                        dict set seen $id 1
                        if {$own && [dict exists $state(lits,$id) $port]} {
                            lappend state(clauses) [list -$select -$state(used,$id) [dict get $state(lits,$id) $port]]
                        } else {
                            lappend state(clauses) [list -$select -$state(used,$id)]
                        }
                    }
                }
            }
        }
    }
    # bars of two ports, those whose bounds lie apart by the widest
    # spacing skipped at once
    set reach [tcl::mathfunc::max $state(space,locali) $state(space,metal1) $state(space,viali)]
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] port select rect landing cut bounds
        lassign $bounds x0 y0 x1 y1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] otherPort otherSelect otherRect otherLanding otherCut otherBounds
            if {$otherPort eq $port} continue
            lassign $otherBounds b0 c0 b1 c1
            if {$b0 - $x1 >= $reach || $x0 - $b1 >= $reach || $c0 - $y1 >= $reach || $y0 - $c1 >= $reach} continue
            if {[closer $rect $otherRect $state(space,locali)]
                    || [closer $landing $otherLanding $state(space,metal1)]
                    || [closer $cut $otherCut $state(space,viali)]} {
                clause [list [expr {-$select}] [expr {-$otherSelect}]]
            }
        }
    }
}

# One commodity for each terminal but the first, and one for the pin: a
# path of items from that terminal to the first. Every node of the grid
# takes 0 or 2 of a commodity's items, each terminal end 1, so the items of
# a commodity hold a path between its ends. An item is owned by the net
# exactly when some commodity of the net uses it.
proc loom::routing::connect {net rects} {
    variable state
    set ends {}
    set index 0
    foreach rect $rects {
        set nodes [terminal_nodes $rect $net]
        if {$nodes eq ""} {
            return [format "terminal %d of net %s has no grid node inside it" $index $net]
        }
        lappend ends [list t$index $nodes]
        incr index
    }
    set pin {}
    if {$net in $state(ports)} {
        for {set bar 0} {$bar < $state(barcount,$net)} {incr bar} {
            lassign $state(bar,$net,$bar) rect
            set barNodes [terminal_nodes $rect $net]
            # a bar laid over one of its net's terminals is joined to it
            foreach other $rects {
                if {[llength $other] == 4 && [gap $rect $other] <= 0} {lappend barNodes {*}[terminal_nodes $other $net]}
            }
            foreach node [lsort -unique $barNodes] {
                lappend pin [list $bar $node]
            }
        }
        if {$pin eq ""} {return "no pin bar of port $net has a grid node inside it"}
    }

    # items that the net may own
    set mine {}
    for {set id 1} {$id <= $state(items)} {incr id} {
        if {$net in $state(owners,$id)} {lappend mine $id}
    }

    set commodities [lrange $ends 1 end]
    if {$pin ne ""} {lappend commodities [list pin {}]}
    set users [dict create]
    foreach commodity $commodities window $state(windows,$net) {
        lassign $commodity source
        lassign $window low high
        set key "$net,$source"
        set inside [dict create]
        foreach id $mine {
            lassign $state(span,$id) x0 x1
            if {$x0 < $low || $x1 > $high} continue
            set flow [var f,$key,$id]
            lappend state(clauses) [list -$flow [dict get $state(lits,$id) $net]]
            dict lappend users $id $flow
            lassign $state(item,$id) kind a b
            dict lappend inside $a $flow
            dict lappend inside $b $flow
        }
        # terminal ends: one item at the source and at the first terminal,
        # 0 or 2 at the others
        set extra [dict create]
        foreach end $ends {
            lassign $end name endNodes
            set literals {}
            foreach node $endNodes {
                set literal [var f,$key,$name,$node]
                lappend literals $literal
                dict lappend extra $node $literal
            }
            if {$name eq $source || $name eq "t0"} {
                exactly_one $literals
            } else {
                through $literals
            }
        }
        if {$source eq "pin"} {
            set literals {}
            foreach entry $pin {
                lassign $entry bar node
                set literal [var f,$key,pin,$bar,$node]
                clause [list [expr {-$literal}] [var s,$net,$bar]]
                lappend literals $literal
                dict lappend extra $node $literal
            }
            exactly_one $literals
        }
        dict for {node literals} $inside {
            if {[dict exists $extra $node]} {lappend literals {*}[dict get $extra $node]}
            through $literals
        }
        # a terminal node reached by no item of the commodity
        dict for {node literals} $extra {
            if {![dict exists $inside $node]} {through $literals}
        }
    }
    foreach id $mine {
        set flows [expr {[dict exists $users $id] ? [dict get $users $id] : {}}]
        clause [concat [list [expr {-[var x,$id,$net]}]] $flows]
    }
    return ""
}

# ----------------------------------------------------------------------------
# Solver
# ----------------------------------------------------------------------------

# One z3 process serves one placement. It is started with one thread, a
# fixed seed and the call's resource limit, and every declaration and
# clause is sent to it once. z3 holds the limit to each call and counts
# rlimit-count from its start, so the count of a call is the difference
# from the count at the end of the call before.
proc loom::routing::start {limits} {
    variable state
    variable started
    set z3 [auto_execok z3]
    if {$z3 eq ""} {error "routing: z3 is not installed (Debian's package z3)"}
    set rlimit [dict get $limits rlimit]
    set seed [dict get $limits seed]
    set channel [open |[list {*}$z3 -in rlimit=$rlimit smt.random_seed=$seed sat.random_seed=$seed \
        smt.threads=1 sat.threads=1 2>@1] r+]
    fconfigure $channel -buffering full -buffersize 1048576 -translation lf
    incr started
    array set state [list solver $channel solver,pid [pid $channel] solver,rlimit $rlimit \
        solver,vars 0 solver,clauses 0 solver,count 0 solver,busy 0 solver,text {}]
}

# Ends the process of the placement. One that is still working on a call
# is killed, because it would not read the exit before its answer.
proc loom::routing::finish {} {
    variable state
    if {![info exists state(solver)]} return
    set channel $state(solver)
    if {$state(solver,busy)} {
        catch {exec kill -KILL {*}[pid $channel]}
    } else {
        catch {puts $channel "(exit)"; flush $channel}
    }
    catch {close $channel}
    array unset state solver*
}

# Sends text followed by an echo of the end mark. The block sent before
# must have been answered by its end mark alone, and it is waited for
# only here, so that z3 reads one block while the next one is formatted
# and never more than one block of its output waits in the pipe.
proc loom::routing::post {name text {keep 1}} {
    variable state
    quiet $name
    set text [string trimright $text \n]
    if {[catch {
        puts $state(solver) $text
        puts $state(solver) {(echo "loom:end")}
        flush $state(solver)
    } message]} {
        lost $name "closed the pipe ($message)"
    }
    set state(solver,busy) 1
    if {$keep} {lappend state(solver,text) $text\n}
}

proc loom::routing::quiet {name} {
    variable state
    set lines [settle $name]
    if {$lines ne ""} {
        error "routing: z3 (process $state(solver,pid)) answered call $name with: [join $lines \n]"
    }
}

# Lines that z3 printed up to the end mark of the last block sent.
proc loom::routing::settle {name} {
    variable state
    if {!$state(solver,busy)} {return {}}
    set lines {}
    while 1 {
        if {[gets $state(solver) line] < 0} {
            lost $name "ended"
        }
        if {$line eq "loom:end"} break
        if {[string match "(error*" $line]} {
            error "routing: z3 (process $state(solver,pid)) reported an error in call $name: $line"
        }
        lappend lines $line
    }
    set state(solver,busy) 0
    return $lines
}

proc loom::routing::lost {name what} {
    variable state
    set process $state(solver,pid)
    if {![catch {close $state(solver)} status]} {set status "exit status 0"}
    array unset state solver*
    error "routing: z3 (process $process) $what during call $name: $status"
}

# Declarations and clauses that the process has not been sent yet, in
# blocks of 1000 lines, and any further assertion.
proc loom::routing::send_problem {name assertion} {
    variable state
    set text ""
    set lines 0
    for {set v [expr {$state(solver,vars) + 1}]} {$v <= $state(vars)} {incr v} {
        append text "(declare-const v$v Bool)(define-fun n$v () Bool (not v$v))\n"
        if {[incr lines] == 1000} {
            post $name $text
            set text ""
            set lines 0
        }
    }
    set state(solver,vars) $state(vars)
    if {$text ne ""} {post $name $text}
    set text ""

    # Every variable vK has its negation nK, so that a block of clauses is
    # written by joining its numbers and one string map, which is much
    # quicker in Tcl than a term at a time and shorter for z3 to read.
    set count [llength $state(clauses)]
    for {set first $state(solver,clauses)} {$first < $count} {incr first 1000} {
        set block [lrange $state(clauses) $first [expr {$first + 999}]]
        set text "(assert (or v[join [lmap literals $block {join $literals { v}}] "))\n(assert (or v"]))\n"
        post $name [string map {v- n} $text]
    }
    set text ""
    set state(solver,clauses) $count
    if {$assertion ne ""} {append text $assertion\n}
    if {$text ne ""} {post $name $text}
    quiet $name
}

# Sends what the process lacks of the problem, with an extra assertion
# where one is given, and asks z3 for an answer within the rlimit of
# limits. Returns a dict with the outcome (sat, unsat or unknown at the
# limit), the true variables, the rlimit of this call, the count of the
# process after it and the seconds of writing and solving. A missing z3,
# a process that ends or reports an error, or an answer that cannot be
# read stop with an error that names it. The problem of an unknown answer
# is written to the run folder.
proc loom::routing::solve {folder name limits {assertion ""}} {
    variable state
    if {![info exists state(solver)]} {start $limits}
    set rlimit [dict get $limits rlimit]
    if {$rlimit != $state(solver,rlimit)} {
        post $name "(set-option :rlimit $rlimit)" 0
        set state(solver,rlimit) $rlimit
    }

    # Magic's interpreter has no clock command, so the steps are timed by time
    set write [lindex [time {send_problem $name $assertion}] 0]

    # (check-sat) after further assertions would hand the whole problem to
    # z3's incremental core, which took 123 s against 28 s for the two
    # calls of a placement of ex_mux2t_1. The default tactic on the
    # asserted clauses is the solver of a single (check-sat), so each call
    # gives the answer and count of that problem solved afresh.
    set solve [lindex [time {
        post $name "(check-sat-using default)" 0
        set lines [settle $name]
        if {[string trim [lindex $lines 0]] eq "sat"} {
            post $name "(get-model)\n(get-info :all-statistics)" 0
        } else {
            post $name "(get-info :all-statistics)" 0
        }
        lappend lines {*}[settle $name]
    }] 0]
    set result [read_answer [join $lines \n] $rlimit]
    set count [dict get $result rlimit]
    dict set result rlimit [expr {$count - $state(solver,count)}]
    set state(solver,count) $count

    # a decided problem is dropped; an unknown one is written to be looked at
    if {[dict get $result outcome] eq "unknown"} {
        file mkdir $folder
        set channel [open [file join $folder $name.smt2] w]
        puts -nonewline $channel [join $state(solver,text) ""]
        puts $channel "(check-sat)\n(get-model)"
        close $channel
    }
    dict set result count $count
    dict set result write [expr {$write / 1e6}]
    dict set result solve [expr {$solve / 1e6}]
    dict set result seconds [expr {$solve / 1e6}]
    dict set result vars $state(vars)
    dict set result clauses [llength $state(clauses)]
    return $result
}

# The answer of z3: its first line, the model's true variables and the
# rlimit-count of its statistics.
proc loom::routing::read_answer {answer rlimit} {
    set lines [split [string trim $answer] \n]
    set outcome [string trim [lindex $lines 0]]
    if {![regexp {:rlimit-count\s+(\d+)} $answer -> used]} {
        error "routing: the solver's answer cannot be read (no rlimit count): [string range $answer 0 200]"
    }
    switch -- $outcome {
        sat {
            set true [regexp -all -inline {define-fun v(\d+) \(\) Bool\s+true} $answer]
            set true [lmap {- v} $true {set v}]
            if {![regexp {define-fun v\d+ \(\) Bool} $answer]} {
                error "routing: the solver's answer cannot be read (sat without a model)"
            }
            return [dict create outcome sat true $true rlimit $used]
        }
        unsat {
            return [dict create outcome unsat true {} rlimit $used]
        }
        unknown {
            return [dict create outcome unknown true {} rlimit $used]
        }
        default {
            error "routing: the solver's answer cannot be read: [string range $answer 0 200]"
        }
    }
}

# ----------------------------------------------------------------------------
# Reading back
# ----------------------------------------------------------------------------

# Shapes of a model: the items owned by each net, joined into straight runs,
# each with the variables that drew it, and the chosen pin bars. Items that
# a model owns apart from their net's terminals are dropped.
proc loom::routing::read_model {true terminals} {
    variable state
    set truth [dict create]
    foreach v $true {dict set truth $v 1}

    set pins [dict create]
    foreach port $state(ports) {
        for {set index 0} {$index < $state(barcount,$port)} {incr index} {
            if {[dict exists $truth [var s,$port,$index]]} {
                lassign $state(bar,$port,$index) rect access
                dict set pins $port [dict create rect $rect access $access var [var s,$port,$index]]
            }
        }
        if {![dict exists $pins $port]} {error "routing: the model chose no pin bar for port $port"}
    }

    set owned [dict create]
    for {set id 1} {$id <= $state(items)} {incr id} {
        foreach net $state(owners,$id) {
            if {[dict exists $truth [var x,$id,$net]]} {dict lappend owned $net $id}
        }
    }

    set shapes {}
    set singles {}
    foreach net $state(nets) {
        if {![dict exists $owned $net]} continue
        set ids [reached $net [dict get $owned $net] [dict get $terminals $net] $pins]
        lappend shapes {*}[runs $net $ids]
        foreach id $ids {
            switch -- [lindex $state(item,$id) 0] {
                via1 {lappend singles [single_record $net {*}$state(forms,$id,$net)]}
                pcon1 {lappend singles [single_record $net {*}$state(forms,$id)]}
            }
        }
    }
    dict for {port pin} $pins {
        lappend shapes [list locali [dict get $pin rect] $port [list [dict get $pin var]]]
    }
    return [list $shapes $pins $singles]
}

# A single cut with the closure of each form of its second cut.
proc loom::routing::single_record {net kind x y forms} {
    dict create kind $kind x $x y $y net $net forms $forms
}

# Items of a net joined to its terminals or pin.
proc loom::routing::reached {net ids rects pins} {
    variable state
    set next [dict create]
    foreach id $ids {
        lassign $state(item,$id) kind a b
        dict lappend next $a [list $id $b]
        dict lappend next $b [list $id $a]
    }
    set queue {}
    if {[dict exists $pins $net]} {lappend rects [dict get $pins $net rect]}
    foreach rect $rects {
        lappend queue {*}[terminal_nodes $rect $net]
    }
    set seen [dict create]
    set kept [dict create]
    while {[llength $queue]} {
        set node [lindex $queue end]
        set queue [lrange $queue 0 end-1]
        if {[dict exists $seen $node]} continue
        dict set seen $node 1
        if {![dict exists $next $node]} continue
        foreach pair [dict get $next $node] {
            lassign $pair id other
            dict set kept $id 1
            if {![dict exists $seen $other]} {lappend queue $other}
        }
    }
    return [lsort -integer [dict keys $kept]]
}

# Steps of one layer in one line are joined into one rectangle; vias keep
# their own shapes. Each shape is {layer rect net variables}.
proc loom::routing::runs {net ids} {
    variable state
    set lines [dict create]
    set shapes {}
    foreach id $ids {
        lassign $state(item,$id) kind a b itemShapes
        set literal [var x,$id,$net]
        if {[string match via* $kind] || $kind in {pcon pcon1 join}} {
            foreach shape $itemShapes {
                lappend shapes [list {*}$shape $net [list $literal]]
            }
            continue
        }
        lassign [split $a ,] - ax ay
        lassign [split $b ,] - bx by
        if {$ay == $by} {
            dict lappend lines [list $kind h $ay] [list $ax $bx $literal]
        } else {
            dict lappend lines [list $kind v $ax] [list $ay $by $literal]
        }
    }
    dict for {key steps} $lines {
        lassign $key layer direction at
        set steps [lsort -integer -index 0 $steps]
        set run ""
        foreach step $steps {
            lassign $step from to literal
            if {$run ne "" && $from == [lindex $run 1]} {
                lset run 1 $to
                lset run 2 [concat [lindex $run 2] $literal]
                continue
            }
            if {$run ne ""} {lappend shapes [run_shape $layer $direction $at $run $net]}
            set run [list $from $to [list $literal]]
        }
        lappend shapes [run_shape $layer $direction $at $run $net]
    }
    return $shapes
}

proc loom::routing::run_shape {layer direction at run net} {
    lassign $run from to literals
    if {$direction eq "h"} {
        set rect [step_rect $layer $from $at $to $at]
    } else {
        set rect [step_rect $layer $at $from $at $to]
    }
    return [list $layer $rect $net $literals]
}

# ----------------------------------------------------------------------------
# Notches
# ----------------------------------------------------------------------------

# Two shapes of one net closer than the spacing leave a notch that is filled
# when the cell is painted (fills, from loom::fill_notches). A fill that
# crowds another net's shape, or a pin's access landing, is returned as a
# clause over the variables that drew them, so that the next call rules
# that combination out.
proc loom::routing::notch_clauses {shapes fills pins} {
    variable state
    set all [concat $shapes $fills]
    set clauses {}
    foreach fill $fills {
        lassign $fill layer rect net literals
        foreach item $all {
            lassign $item otherLayer otherRect otherNet otherLiterals
            if {$otherLayer ne $layer || $otherNet eq $net} continue
            if {[gap $rect $otherRect] >= $state(space,$layer)} continue
            lappend clauses [notch_clause $literals $otherLiterals $rect]
        }
        if {$layer ne "metal1"} continue
        dict for {port pin} $pins {
            set landing [loom::pins::landing [dict get $pin access]]
            if {[gap $rect $landing] < $state(space,metal1)} {
                lappend clauses [notch_clause $literals [list [dict get $pin var]] $rect]
            }
        }
    }
    return [lsort -unique $clauses]
}

proc loom::routing::notch_clause {literals otherLiterals rect} {
    set clause [lsort -integer -unique [lmap literal [concat $literals $otherLiterals] {expr {-$literal}}]]
    if {$clause eq ""} {
        error [format "routing: a notch fill of fixed shapes crowds another net at x = %.3f um" \
            [expr {[lindex $rect 0] / 200.0}]]
    }
    return $clause
}

# The placement's fixed shapes with every pad but the one at skip (-1 for
# none) fixed as chosen: li1 as a fixed shape, licon and poly as solids.
proc loom::routing::pads_fixed {saved base choices skip} {
    variable state
    array unset state hard,*
    array set state $saved
    lassign $base state(fixed) state(fixedKinds)
    foreach layer {padcont padpoly} {
        set state(solid,$layer) {}
        array unset state solidbin,$layer,*
    }
    set index 0
    foreach gate $state(gates) choice $choices {
        if {$index != $skip} {
            set net [dict get $gate net]
            foreach shape $choice {
                lassign $shape layer rect
                switch -- $layer {
                    locali {fix locali $rect $net pad}
                    polycont {solid padcont $rect $net}
                    poly {solid padpoly $rect $net}
                }
            }
        }
        incr index
    }
    bin_fixed
}

# Whether a pad's npc and psdm notch keep npc.2 and psd.2 from those of the
# other pads, or merge with a notch, with an npc fill that clears the gates
# and diffusion licons.
proc loom::routing::pads_apart {shapes choices skip} {
    variable state
    set index 0
    foreach choice $choices {
        if {$index != $skip} {
            foreach shape $shapes {
                lassign $shape layer rect
                if {$layer ni {npc notch}} continue
                foreach other $choice {
                    lassign $other otherLayer otherRect
                    if {$otherLayer ne $layer} continue
                    set distance [gap $rect $otherRect]
                    if {$distance <= 0 || $distance >= $state(space,$layer)} continue
                    if {$layer eq "notch" || ![npc_fill_clear $rect $otherRect]} {return 0}
                }
            }
        }
        incr index
    }
    return 1
}

# Gate contacts fixed on the pads that the reserving compaction kept room
# for, at the kit's height, as that compaction placed them: each pad's li1
# becomes a fixed shape and its gate's terminal, in place of the gate's
# poly node, and its poly and licon are drawn with the routing. A pad keeps
# its one licon only where the placement's fixed shapes, the other pads or
# the cell edge close every form of the second, and the pads that it closed
# are judged again once one is found open. An open pad takes a pair of
# licons where one fits, and is otherwise left to the router at the kit's
# height. Called before the pin bars
# are offered, so that the bars keep clear of the pads. Returns the
# terminals.
proc loom::routing::fix_pads {terminals} {
    variable state
    set state(contacts) pads
    if {[llength $state(pads)] != [llength $state(gates)]} {
        error "routing: gate contacts on pads need a pad on every column"
    }
    set template $state(template)
    lassign [dict get $template rows gate_cut] a b
    set yc [expr {([du $a] + [du $b]) / 2}]
    set liX $state(half,locali)
    set liY [expr {[tval $template widths licon] / 2 + [tval $template enclosures li_licon_end]}]
    set half [expr {[tval $template widths licon] / 2}]

    set choices {}
    foreach gate $state(gates) q $state(pads) {
        lappend choices [site_shapes $gate $q $yc [list -$liX [expr {$yc - $liY}] $liX [expr {$yc + $liY}]]]
    }
    set singles [lrepeat [llength $choices] ""]
    set saved [array get state hard,*]
    set base [list $state(fixed) $state(fixedKinds)]
    set changed [expr {[dict get $template cut_rule gate_cuts] > 1}]
    while {$changed} {
        set changed 0
        set index 0
        foreach gate $state(gates) q $state(pads) {
            if {[lindex $choices $index] ne ""} {
                set net [dict get $gate net]
                set licon [list [expr {$q - $half}] [expr {$yc - $half}] [expr {$q + $half}] [expr {$yc + $half}]]
                pads_fixed $saved $base $choices $index
                set forms [closed_forms licon $licon $net]
                if {$forms eq ""} {
                    lset choices $index ""
                    lset singles $index ""
                    set changed 1
                } else {
                    lset singles $index [single_record $net licon $q $yc $forms]
                }
            }
            incr index
        }
    }

    # a pad that needs a second licon takes the first pair that fits the
    # placement and the other pads, along the gate first; one that finds
    # none is left to the router
    set index 0
    foreach gate $state(gates) q $state(pads) {
        if {[lindex $choices $index] eq ""} {
            set net [dict get $gate net]
            set licon [list [expr {$q - $half}] [expr {$yc - $half}] [expr {$q + $half}] [expr {$yc + $half}]]
            pads_fixed $saved $base $choices $index
            set forms [forms licon $licon $net]
            set open [lmap form [concat [lrange $forms 2 3] [lrange $forms 0 1]] {
                expr {[lindex $form 2] eq "" ? [lrange $form 0 1] : [continue]}
            }]
            set chosen ""
            foreach step $open {
                foreach pair [pair_site $gate $licon {*}$step] {
                    if {[lsearch -not -exact [blockers [list [list locali [lindex $pair 2]]]] $net] >= 0} continue
                    if {![pads_apart [lindex $pair 0] $choices $index]} continue
                    set chosen [lindex $pair 0]
                    break
                }
                if {$chosen ne ""} break
            }
            lset choices $index $chosen
        }
        incr index
    }
    pads_fixed $saved $base $choices -1

    set byColumn [dict create]
    set shapes {}
    set index 0
    foreach gate $state(gates) choice $choices single $singles {
        set net [dict get $gate net]
        if {$choice eq ""} {lappend state(free) $index}
        foreach shape $choice {
            lassign $shape layer rect
            if {$layer eq "locali"} {
                dict set byColumn $index $rect
            } else {
                lappend shapes [list $layer $rect $net {}]
            }
        }
        if {$single ne ""} {lappend state(padSingles) $single}
        incr index
    }
    set state(padShapes) $shapes
    set result [dict create]
    dict for {net rects} $terminals {
        dict set result $net [lmap rect $rects {
            expr {[llength $rect] == 5 && [dict exists $byColumn [lindex $rect 4]]
                ? [dict get $byColumn [lindex $rect 4]] : $rect}
        }]
    }
    return $result
}

# Routes the current grid with one z3 process: sends the problem, asks the
# solver, reads the routing back and asks again with the clauses of notch
# fills that crowd other nets. A clean answer is followed by up to improve
# calls (limits key, 0 where missing) that ask for fewer single-cut vias
# and gate contacts or fewer met1 items, at the improve_rlimit (rlimit
# where missing). An improved answer is kept only where its notch fills
# are clean. Each call counts against the calls left. Returns outcome sat,
# unsat, unknown or calls (the calls ran out), with shapes and pins on
# sat, and the answers of every call, each with its seconds of build,
# write, solve and read.
proc loom::routing::route {terminals bars folder name limits callsLeft} {
    variable state
    set answers {}
    if {[dict exists $limits contacts] && [dict get $limits contacts] ne $state(contacts)} {
        error "routing: contacts [dict get $limits contacts] asked of a grid set up for $state(contacts)"
    }
    set build [lindex [time {set reason [problem $terminals $bars]}] 0]
    if {$reason ne ""} {
        return [dict create outcome unsat reason $reason answers {} shapes {} pins {}]
    }
    set improve [expr {[dict exists $limits improve] ? [dict get $limits improve] : 0}]
    set better $limits
    if {[dict exists $limits improve_rlimit]} {
        dict set better rlimit [dict get $limits improve_rlimit]
    }
    set fixed [lmap item $state(fixed) {list {*}$item {}}]
    try {
        while {$callsLeft > 0} {
            incr callsLeft -1
            set answer [solve $folder $name-[llength $answers] $limits]
            dict set answer build [expr {[llength $answers] ? 0 : $build / 1e6}]
            dict set answer improve 0
            dict set answer read 0.0
            if {[dict get $answer outcome] ne "sat"} {
                lappend answers $answer
                return [dict create outcome [dict get $answer outcome] reason [dict get $answer outcome] \
                    answers $answers shapes {} pins {}]
            }
            set read [lindex [time {set drawing [drawing $answer $terminals $fixed]}] 0]
            dict set answer read [expr {$read / 1e6}]
            lappend answers $answer
            lassign $drawing shapes pins fills clauses singles
            if {$clauses ne ""} {
                lappend state(clauses) {*}$clauses
                continue
            }

            # fewer vias or met1, kept where its fills are clean
            set true [dict get $answer true]
            while {$improve > 0 && $callsLeft > 0} {
                set assertion [fewer $true]
                if {$assertion eq ""} break
                incr improve -1
                incr callsLeft -1
                set answer [solve $folder $name-[llength $answers] $better $assertion]
                dict set answer build 0
                dict set answer improve 1
                dict set answer read 0.0
                if {[dict get $answer outcome] ne "sat"} {
                    lappend answers $answer
                    break
                }
                set read [lindex [time {set next [drawing $answer $terminals $fixed]}] 0]
                dict set answer read [expr {$read / 1e6}]
                lappend answers $answer
                if {[lindex $next 3] ne ""} break
                lassign $next shapes pins fills - singles
                set true [dict get $answer true]
            }

            set drawn [concat $fixed $state(padShapes) $shapes $fills]
            return [dict create outcome sat reason "" answers $answers \
                shapes [lmap item $drawn {lrange $item 0 2}] \
                pins [dict map {port pin} $pins {dict remove $pin var}] \
                singles [concat [expr {[info exists state(padSingles)] ? $state(padSingles) : {}}] $singles]]
        }
        return [dict create outcome calls reason "notch fills still crowd other nets" answers $answers \
            shapes {} pins {}]
    } finally {
        finish
    }
}

# The shapes and pins of a sat answer, its notch fills and the clauses of
# the fills that crowd other nets.
proc loom::routing::drawing {answer terminals fixed} {
    variable state
    lassign [read_model [dict get $answer true] $terminals] shapes pins singles
    set fills [loom::fill_notches $state(template) [concat $fixed $shapes]]
    set clauses [notch_clauses [concat $fixed $shapes] $fills $pins]
    return [list $shapes $pins $fills $clauses $singles]
}

# An assertion that the single-cut vias and gate contacts (kinds via1 and
# pcon1) and the met1 items used are no more than in the model of true,
# and fewer of one of them, or "" where neither count can fall. It is
# asserted without a push, because a push hands every clause to z3's
# incremental core (5.4 s and 9.4 million rlimit on ex_mux2t_1) and no
# call of the placement follows that would need it gone.
proc loom::routing::fewer {true} {
    variable state
    set truth [dict create]
    foreach v $true {dict set truth $v 1}
    set groups [dict create single {} metal1 {}]
    set counts [dict create single 0 metal1 0]
    for {set id 1} {$id <= $state(items)} {incr id} {
        if {$state(owners,$id) eq ""} continue
        set kind [lindex $state(item,$id) 0]
        if {$kind in {via1 pcon1}} {
            set group single
        } elseif {$kind eq "metal1"} {
            set group metal1
        } else {
            continue
        }
        dict lappend groups $group v$state(used,$id)
        if {[dict exists $truth $state(used,$id)]} {dict incr counts $group}
    }
    set bounds {}
    set smaller {}
    dict for {group literals} $groups {
        if {$literals eq ""} continue
        set count [dict get $counts $group]
        lappend bounds "((_ at-most $count) [join $literals])"
        if {$count > 0} {lappend smaller "((_ at-most [expr {$count - 1}]) [join $literals])"}
    }
    if {$smaller eq ""} {return ""}
    if {[llength $smaller] > 1} {set smaller [list "(or [join $smaller])"]}
    return "(assert (and [join $bounds] [lindex $smaller 0]))"
}
