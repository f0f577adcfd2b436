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
proc loom::route_setup {template placed classes width {pinLines thin}} {
    set supplies {VPWR VGND}
    loom::routing::grid $template $width [routing_lines $template $placed $width $pinLines] \
        [terminal_heights $placed]
    foreach item [dict get $placed shapes] {
        set layer [dict get $item layer]
        set rect [dict get $item rect]
        if {$layer in {locali metal1 viali}} {
            set kind strap
            if {[dict get $item net] in $supplies && [lindex $rect 2] == [dict get $placed width]} {
                lset rect 2 $width
                set kind rail
            }
            if {$layer eq "viali"} {set kind rail}
            loom::routing::fix $layer $rect [dict get $item net] $kind
        } else {
            loom::routing::solid $layer $rect [dict get $item net]
        }
    }
    loom::routing::gates [dict get $placed gates] [dict get $placed pads]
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

# Vertical grid lines: gates, reserved pads, contacts and the pin grid,
# with a line between any two that leave room for an li1 wire between them.
# With pinLines thin a pin grid line closer than the template's merge
# distance to one of the others is dropped; with all every one is kept,
# which gives every pin bar its own nodes at the cost of a larger problem.
proc loom::routing_lines {template placed width {pinLines thin}} {
    set terminals [concat [dict get $placed xs] [dict get $placed pads]]
    foreach contact [dict get $placed contacts] {lappend terminals [dict get $contact x]}
    set pins {}
    set pitch [tval $template pins dx]
    for {set x [tval $template pins x0]} {$x < $width} {incr x $pitch} {lappend pins $x}
    if {$pinLines eq "all"} {
        set lines [thin [list [concat $terminals $pins]] [tval $template routing merge]]
    } else {
        set lines [thin [list $terminals $pins] [tval $template routing merge]]
    }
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

# Grid lines from groups in order of rank. Every line of the first group is
# kept; a line of a later group is kept only where no kept line lies closer
# than merge.
proc loom::thin {groups merge} {
    set kept [lsort -integer -unique [lindex $groups 0]]
    foreach group [lrange $groups 1 end] {
        foreach x [lsort -integer -unique $group] {
            set near 0
            foreach other $kept {
                if {abs($other - $x) < $merge} {set near 1; break}
            }
            if {!$near} {lappend kept $x}
        }
        set kept [lsort -integer $kept]
    }
    return $kept
}

# Centre heights of the li1 terminals, in um, so that every strap has nodes
# wholly inside it.
proc loom::terminal_heights {placed} {
    set heights {}
    dict for {net items} [dict get $placed terminals] {
        foreach item $items {
            if {[lindex $item 0] ne "locali"} continue
            lassign [lindex $item 1] x0 y0 x1 y1
            lappend heights [expr {($y0 + $y1) / 2 / 200.0}]
        }
    }
    return [lsort -real -unique $heights]
}

# ----------------------------------------------------------------------------
# Width search
# ----------------------------------------------------------------------------

# Demand of each junction: one, and one more for every signal net whose
# terminals lie on both sides of it. Position 0, before the first column,
# and position n, past the last, add room at the cell's edges. A site there
# always widens the cell, where one at a junction may be taken up by
# compaction, so their demand is only the count of signal nets with a
# terminal beyond that column.
proc loom::junction_demand {placed} {
    set xs [dict get $placed xs]
    set spans {}
    dict for {net items} [dict get $placed terminals] {
        if {$net in {VPWR VGND}} continue
        set low 1e9
        set high -1e9
        foreach item $items {
            lassign [lindex $item 1] x0 y0 x1 y1
            set low [expr {min($low, $x0)}]
            set high [expr {max($high, $x1)}]
        }
        lappend spans [list $low $high]
    }
    set cuts [list [lindex $xs 0]]
    for {set index 1} {$index < [llength $xs]} {incr index} {
        lappend cuts [expr {([lindex $xs [expr {$index - 1}]] + [lindex $xs $index]) / 2.0}]
    }
    lappend cuts [lindex $xs end]
    set demand [dict create]
    set last [llength $xs]
    set index 0
    foreach x $cuts {
        set count [expr {$index > 0 && $index < $last ? 1 : 0}]
        foreach span $spans {
            lassign $span low high
            if {($index == 0 && $low < $x) || ($index == $last && $high > $x)
                    || ($index > 0 && $index < $last && $low < $x && $high > $x)} {
                incr count
            }
        }
        dict set demand $index $count
        incr index
    }
    return $demand
}

# The next site goes to the junction with the highest demand per site that
# it holds plus one, the lowest index among equals.
proc loom::next_site {demand sites} {
    set best ""
    dict for {index count} $demand {
        set held [expr {[dict exists $sites $index] ? [dict get $sites $index] : 0}]
        set score [expr {double($count) / ($held + 1)}]
        if {$best eq "" || $score > [lindex $best 0]} {set best [list $score $index]}
    }
    return [lindex $best 1]
}

# A placement with sites added: junction sites go to the placer, sites at
# position last (past the last column) widen the cell.
proc loom::place_with {placer sites site last} {
    set extra [dict create]
    set edge 0
    dict for {index count} $sites {
        if {$index == $last} {
            set edge $count
        } else {
            dict set extra $index [expr {$count * $site}]
        }
    }
    set placed [{*}$placer $extra]
    return [list $placed [expr {[dict get $placed width] + $edge * $site}]]
}

# The compacted placement of every placer but the last is tried alone and,
# where it is not routed and has at most tight_columns columns, grows from
# there with every contact site offered, within the template's tight_calls
# count. The last placer's placements grow from its compacted one with a
# gate contact on each column at its reserved pad, where no earlier placer
# has routed. Each growing placement adds one site where next_site puts it.
# Once a placement routes, each of its added sites is taken away again in
# turn, lowest demand first, and a narrower placement that routes (for the
# last placer with contacts on the pads or, failing that, with every
# contact site) is kept, so that a site put at the wrong junction does not
# stay. These calls and the lone placements have the narrow rlimit, the
# growing ones the search rlimit, and the narrower placements the
# narrow_calls count. Every call of the solver counts against the
# template's calls for the cell. A call that ends unknown at its rlimit
# moves the search on as an unsat one does, and neither claims more than
# its one placement: only prove_next, at the full rlimit, claims a width.
proc loom::search {template placers classes folder name} {
    set limits [dict get $template routing]
    set site [tval $template site_width]
    set state [dict create calls [dict get $limits calls] trials {} tried {}]

    set routed ""
    foreach placer [lrange $placers 0 end-1] {
        set first [{*}$placer {}]
        set last [llength [dict get $first xs]]
        set attempt [attempt $template $placer $classes $folder $name {} $site $last state narrow]
        if {$attempt eq "tried"} continue
        lassign $attempt outcome width result
        if {$outcome eq "sat"} {
            return [dict create placed $first width $width shapes [dict get $result shapes] \
                pins [dict get $result pins] singles [dict get $result singles] sites {} \
                compacted [dict get $first width] trials [dict get $state trials]]
        }
        if {$outcome ni {unsat unknown}} continue
        if {[llength [dict get $first xs]] > [dict get $limits tight_columns]} continue
        set routed [grow $template $placer $classes $folder $name state tight]
        if {$routed ne ""} {
            set modes {narrow}
            break
        }
    }

    if {$routed eq ""} {
        set placer [lindex $placers end]
        set routed [grow $template $placer $classes $folder $name state growth]
        set modes {shrink narrow}
    }
    set first [{*}$placer {}]
    set last [llength [dict get $first xs]]
    set demand [junction_demand $first]

    # take sites away while the narrower placement routes
    set again 1
    set narrowLeft [dict get $limits narrow_calls]
    while {$again && [dict get $state calls] > 0 && $narrowLeft > 0} {
        set again 0
        lassign $routed sites width
        set order [lsort -real -index 1 [lmap {index count} $sites {
            list $index [expr {double([dict get $demand $index]) / $count}]
        }]]
        foreach pair $order {
            if {[dict get $state calls] <= 0 || $narrowLeft <= 0} break
            set index [lindex $pair 0]
            set fewer $sites
            if {[dict get $fewer $index] == 1} {dict unset fewer $index} else {dict incr fewer $index -1}
            lassign [place_with $placer $fewer $site $last] - narrower
            if {$narrower >= $width} continue
            # for the last placer contacts on the pads first, which is quick
            # to decide, then every site
            foreach mode $modes {
                if {$narrowLeft <= 0 || [dict get $state calls] <= 0} break
                set attempt [attempt $template $placer $classes $folder $name $fewer $site $last state $mode]
                if {$attempt eq "tried"} continue
                incr narrowLeft -1
                lassign $attempt outcome narrower result
                if {$outcome eq "sat"} {
                    set routed [list $fewer $narrower $result]
                    set again 1
                    break
                }
            }
            if {$again} break
        }
    }

    lassign $routed sites width result
    lassign [place_with $placer $sites $site $last] placed
    return [dict create placed $placed width $width shapes [dict get $result shapes] \
        pins [dict get $result pins] singles [dict get $result singles] sites $sites \
        compacted [dict get $first width] trials [dict get $state trials]]
}

# Grows the placer's placement from its compacted one, one site at a time,
# until one routes. An unsat or unknown placement adds the next site.
# Returns {sites width result}. In tight mode it returns "" where the
# tight_calls count, the calls or the sites run out; in growth mode those
# fail the cell with every trial in the message.
proc loom::grow {template placer classes folder name stateName mode} {
    upvar 1 $stateName state
    set limits [dict get $template routing]
    set site [tval $template site_width]
    set first [{*}$placer {}]
    set last [llength [dict get $first xs]]
    set demand [junction_demand $first]
    set absorbed 0
    set sites [dict create]
    set left [expr {$mode eq "tight" ? [dict get $limits tight_calls] : -1}]
    if {$mode eq "tight"} {dict incr sites [next_site $demand $sites]}
    while 1 {
        if {$mode eq "tight" && $left <= 0} {return ""}
        set attempt [attempt $template $placer $classes $folder $name $sites $site $last state $mode]
        if {$attempt eq "tried"} {
            # a site that compaction absorbs gives a placement already tried
            if {[incr absorbed] > [dict get $limits sites]} {
                if {$mode eq "tight"} {return ""}
                error "routing: added sites give no new placement\n[trial_lines $state]"
            }
            dict incr sites [next_site $demand $sites]
            continue
        }
        incr left -1
        lassign $attempt outcome width result
        switch -- $outcome {
            sat {return [list $sites $width $result]}
            calls {
                if {$mode eq "tight"} {return ""}
                error "routing: [dict get $result reason] after every call of the cell\n[trial_lines $state]"
            }
        }
        set added [tcl::mathop::+ 0 {*}[dict values $sites]]
        if {$added >= [dict get $limits sites] || [dict get $state calls] <= 0} {
            if {$mode eq "tight"} {return ""}
            error "routing: no routing within [dict get $limits sites] added sites and [dict get $limits calls] calls\n[trial_lines $state]"
        }
        dict incr sites [next_site $demand $sites]
    }
}

# Routes the placement with the given sites added, once, and records the
# trial. Returns "tried" for a placement already tried, or {outcome width
# result}.
proc loom::attempt {template placer classes folder name sites site last stateName mode} {
    upvar 1 $stateName state
    set limits [dict get $template routing]
    switch -- $mode {
        growth {
            dict set limits contacts [dict get $limits growth_contacts]
            dict set limits rlimit [dict get $limits search_rlimit]
        }
        tight {
            dict set limits contacts [dict get $limits narrow_contacts]
            dict set limits rlimit [dict get $limits search_rlimit]
        }
        prove {dict set limits contacts [dict get $limits narrow_contacts]}
        shrink {
            dict set limits contacts [dict get $limits growth_contacts]
            dict set limits rlimit [dict get $limits narrow_rlimit]
        }
        narrow {
            dict set limits contacts [dict get $limits narrow_contacts]
            dict set limits rlimit [dict get $limits narrow_rlimit]
        }
    }
    lassign [place_with $placer $sites $site $last] placed width
    set signature [list $width [dict get $placed xs] [dict get $limits contacts]]
    if {[dict exists $state tried $signature]} {return tried}
    dict set state tried $signature 1

    lassign [route_setup $template $placed $classes $width \
        [expr {[dict get $limits contacts] eq "pads" ? "thin" : "all"}]] terminals ports
    if {[dict get $limits contacts] eq "pads"} {
        set terminals [loom::routing::fix_pads $terminals]
    }
    set bars [dict create]
    foreach port $ports {
        dict set bars $port [lrange [loom::pins::targets $template $width $port \
            [dict get $terminals $port]] 0 [dict get $template pins offered]-1]
    }
    set tag [join [lmap {index count} $sites {string cat $index x $count}] -]
    if {$tag eq ""} {set tag compacted}
    set result [loom::routing::route $terminals $bars $folder $name-$tag $limits \
        [dict get $state calls]]
    dict incr state calls -[llength [dict get $result answers]]

    set trial [dict create width $width sites $sites outcome [dict get $result outcome] \
        reason [dict get $result reason] answers [dict get $result answers] \
        limit [dict get $limits rlimit] style [lindex $placer end] contacts [dict get $limits contacts]]
    dict lappend state trials $trial
    if {[info exists ::env(LOOM_TRACE)]} {puts [trial_line $trial]}
    return [list [dict get $result outcome] $width $result]
}

proc loom::trial_lines {state} {
    join [lmap item [dict get $state trials] {trial_line $item}] \n
}

# One line for each placement tried, for the log and the benchmark.
proc loom::trial_line {trial} {
    set calls [dict get $trial answers]
    set rlimit 0
    set seconds 0.0
    set vars 0
    set clauses 0
    set steps [dict create build 0.0 write 0.0 solve 0.0 read 0.0]
    foreach answer $calls {
        incr rlimit [dict get $answer rlimit]
        set seconds [expr {$seconds + [dict get $answer seconds]}]
        set vars [dict get $answer vars]
        set clauses [dict get $answer clauses]
        dict for {step spent} $steps {
            dict set steps $step [expr {$spent + [dict get $answer $step]}]
        }
    }
    set outcome [dict get $trial outcome]
    if {$outcome eq "unknown"} {
        set outcome "unknown at the rlimit of [dict get $trial limit]"
    } elseif {$outcome eq "unsat"} {
        set outcome "unsat, this placement only"
        if {[dict get $trial reason] ne "unsat"} {append outcome " ([dict get $trial reason])"}
    }
    set where [expr {[dict size [dict get $trial sites]] ? "sites [dict get $trial sites]" : "compacted"}]
    if {[dict exists $trial style] && [dict get $trial style] in {tight reserved}} {
        set where "[dict get $trial style], $where"
    }
    if {[dict exists $trial contacts]} {
        append where [expr {[dict get $trial contacts] eq "pads" ? ", contacts on pads" : ", contact ladder"}]
    }
    return [format "route: width %.2f um (%s): %s; %d calls, %d vars, %d clauses, rlimit %d, %.1f s; build %.1f s, write %.1f s, solve %.1f s, read %.1f s" \
        [expr {[dict get $trial width] / 200.0}] $where $outcome [llength $calls] $vars $clauses \
        $rlimit $seconds {*}[dict values $steps]]
}

# One line for a single-cut gate contact or via, naming the shape or edge
# that closes each form of its second cut and the rule that it breaks.
proc loom::single_line {single} {
    set closures [lmap form [dict get $single forms] {
        lassign $form dx dy closure
        lassign $closure layer blocker rule
        format "%s %s %s" $layer $blocker $rule
    }]
    format "cuts: one %s at (%.3f, %.3f) um (%s): %s" [dict get $single kind] \
        [expr {[dict get $single x] / 200.0}] [expr {[dict get $single y] / 200.0}] \
        [dict get $single net] [join $closures ", "]
}

# The single-cut list that checks/cuts.py holds the drawn cell to.
proc loom::single_list {name singles} {
    set lines [list "# Single cuts of $name, generated by loom/synth.tcl"]
    foreach single $singles {
        lappend lines [format "single %s %.3f %.3f %s" [dict get $single kind] \
            [expr {[dict get $single x] / 200.0}] [expr {[dict get $single y] / 200.0}] \
            [dict get $single net]]
        foreach form [dict get $single forms] {
            lassign $form dx dy closure
            lappend lines [format "form %.3f %.3f %s" [expr {$dx / 200.0}] [expr {$dy / 200.0}] $closure]
        }
    }
    lappend lines end
    join $lines \n
}

# ----------------------------------------------------------------------------
# Proof of the next width
# ----------------------------------------------------------------------------

# Decides the width one site wider than the placer's compacted placement:
# every placement of the placer with one site added, at a junction or at
# an edge, that has that width is routed with every contact site at the
# template's rlimit. The width is proved unroutable on the grid when every
# one of them is unsat, and such a proof stands only where every placement
# with two sites added is wider, so that the one-site placements are all
# the placements of that width. Returns a dict: width, outcome (proved,
# routes or undecided), trials, and the reason of an undecided outcome.
proc loom::prove_next {template placer classes folder name} {
    set limits [dict get $template routing]
    set site [tval $template site_width]
    set state [dict create calls [dict get $limits calls] trials {} tried {}]
    set first [{*}$placer {}]
    set compacted [dict get $first width]
    set last [llength [dict get $first xs]]

    set widths [dict create]
    for {set index 0} {$index <= $last} {incr index} {
        lassign [place_with $placer [dict create $index 1] $site $last] - width
        dict set widths $index $width
    }
    set wider [lmap width [dict values $widths] {expr {$width > $compacted ? $width : [continue]}}]
    if {![llength $wider]} {
        return [dict create width $compacted outcome undecided trials {} \
            reason "no placement with one site added is wider than the compacted one"]
    }
    set target [tcl::mathfunc::min {*}$wider]
    for {set a 0} {$a <= $last} {incr a} {
        for {set b $a} {$b <= $last} {incr b} {
            set two [dict create $a 1]
            dict incr two $b
            lassign [place_with $placer $two $site $last] - width
            if {$width <= $target} {
                return [dict create width $target outcome undecided trials {} reason \
                    [format "the placement with sites at %d and %d is %.2f um wide, no wider than the width" \
                        $a $b [expr {$width / 200.0}]]]
            }
        }
    }

    set outcome proved
    set reason ""
    dict for {index width} $widths {
        if {$width != $target} continue
        set attempt [attempt $template $placer $classes $folder $name [dict create $index 1] \
            $site $last state prove]
        if {$attempt eq "tried"} continue
        switch -- [lindex $attempt 0] {
            unsat {}
            sat {
                set outcome routes
                set reason ""
                break
            }
            default {
                if {$outcome eq "proved"} {
                    set outcome undecided
                    set reason "the placement with a site at $index ended [lindex $attempt 0]"
                }
            }
        }
    }
    return [dict create width $target outcome $outcome trials [dict get $state trials] reason $reason]
}

# ----------------------------------------------------------------------------
# Notches
# ----------------------------------------------------------------------------

# Two shapes of one net closer than the spacing would leave a notch, so the
# gap between them is filled where they face each other. A fill can open a
# notch of its own against a third shape, so the filling repeats, a counted
# number of rounds. A shape may carry a fourth element, the solver variables
# that drew it, and a fill carries those of both its shapes.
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
    set least [dict create metal1 [tval $template widths met1]]
    set fills {}
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] layer a net literals
        if {![dict exists $space $layer]} continue
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] otherLayer b otherNet otherLiterals
            if {$otherLayer ne $layer || $otherNet ne $net} continue
            set distance [gap $a $b]
            if {$distance <= 0 || $distance >= [dict get $space $layer]} continue
            set fill [gap_fill $a $b]
            if {$layer eq "metal1"} {set fill [wide_fill $fill $a $b [dict get $least $layer]]}
            if {![covered $fill $layer $net [concat $shapes $fills]]} {
                lappend fills [list $layer $fill $net [lsort -integer -unique [concat $literals $otherLiterals]]]
            }
        }
    }
    return $fills
}

# Where two met1 shapes face each other across a common span narrower than
# m1.1 (two via pads of one net on neighbouring tracks that overlap by
# 0.02 um drew a 0.02 um neck in case_ha), the fill is widened about the
# span's centre to that width. li1 fills and fills between corners are
# left as they are, because widened they opened notches of their own round
# after round (the buffer of the tests went from 7 fills to over 300).
proc loom::wide_fill {fill a b width} {
    lassign $fill x0 y0 x1 y1
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set acrossX [expr {max($ax0, $bx0) < min($ax1, $bx1)}]
    set acrossY [expr {max($ay0, $by0) < min($ay1, $by1)}]
    if {$acrossX && $x1 - $x0 < $width} {
        set x0 [expr {($x0 + $x1 - $width) / 2}]
        set x1 [expr {$x0 + $width}]
    }
    if {$acrossY && $y1 - $y0 < $width} {
        set y0 [expr {($y0 + $y1 - $width) / 2}]
        set y1 [expr {$y0 + $width}]
    }
    return [list $x0 $y0 $x1 $y1]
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

# Reads, folds and orders a netlist and gives its placers, the tight one
# first: a dict of name, ports, classes, fingers, orders, breaks, columns
# and placers.
proc loom::prepare {template path} {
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
    set placers {}
    foreach style {tight reserved} {
        lappend placers [list loom::placement::place $template $columns $joins $widths $supplies $style]
    }
    return [dict create name [dict get $netlist name] ports $ports \
        classes [loom::port_classes $netlist] fingers $fingers orders $orders breaks $breaks \
        columns $columns placers $placers]
}

proc loom::synthesise {template path folder} {
    set prepared [prepare $template $path]
    dict with prepared {}
    set routed [search $template $placers $classes $folder $name]
    set placed [dict get $routed placed]

    set drawn {}
    foreach item [dict get $placed shapes] {
        if {[dict get $item layer] ni {locali metal1 viali}} {lappend drawn $item}
    }
    foreach item [dict get $routed shapes] {
        lassign $item layer rect net
        lappend drawn [dict create layer $layer rect $rect net $net]
    }

    # diffusion contacts with one cut, each with its reason
    set single {}
    foreach contact [dict get $placed contacts] {
        if {[dict get $contact cuts] > 1} continue
        set w [expr {[dict get $contact w] / 200.0}]
        set beside [dict get $template cut_rule beside_wide]
        if {[loom::placement::cuts_asked $template $w $beside] > 1} {
            set reason "two cuts do not fit the strap"
        } else {
            set reason [format "finger %.3f um, under %.2f um" $w [dict get $template cut_rule two_cuts_wide]]
        }
        lappend single [dict create row [dict get $contact row] x [dict get $contact x] \
            net [dict get $contact net] reason $reason]
    }

    return [dict create name $name ports $ports classes $classes single $single \
        singles [dict get $routed singles] \
        shapes $drawn pins [dict get $routed pins] width [dict get $routed width] \
        height [dict get $placed height] columns $columns orders $orders breaks $breaks \
        sites [dict get $routed sites] compacted [dict get $routed compacted] \
        trials [dict get $routed trials] fingers $fingers]
}
