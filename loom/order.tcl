# ============================================================================
# order.tcl                     Diffusion networks and column ordering
# ============================================================================

namespace eval loom::order {
    namespace export networks order breaks_of flip
}

# An order is scored as 10 per diffusion break plus 1 for every row end that
# does not face VPWR or VGND. The end term is below one break for any order,
# so it only decides between orders with equal breaks, and it favours ends
# where a neighbouring network can share the supply.

# ----------------------------------------------------------------------------
# Networks
# ----------------------------------------------------------------------------

proc loom::order::Root {parentName index} {
    upvar 1 $parentName parent
    while {[lindex $parent $index] != $index} {
        set index [lindex $parent $index]
    }
    return $index
}

proc loom::order::networks {fingers} {
    set parent {}
    set owner [dict create]
    set index 0
    foreach finger $fingers {
        lappend parent $index
        foreach net [list [dict get $finger d] [dict get $finger s]] {
            if {$net in {VPWR VGND}} {
                continue
            }
            if {![dict exists $owner $net]} {
                dict set owner $net $index
                continue
            }
            set a [Root parent $index]
            set b [Root parent [dict get $owner $net]]
            if {$a < $b} {
                lset parent $b $a
            } else {
                lset parent $a $b
            }
        }
        incr index
    }

    # The root is the lowest index, so networks come out by first appearance
    set groups [dict create]
    set index 0
    foreach finger $fingers {
        dict lappend groups [Root parent $index] [dict get $finger name]
        incr index
    }
    return [dict values $groups]
}

# ----------------------------------------------------------------------------
# Row scoring
# ----------------------------------------------------------------------------

# A slot is {} or {d s name gate}. A row state is {} before the first finger,
# then {cost0 cost1 right0 right1}: the least cost so far with the last
# finger drain-left (0) or source-left (1), and its right net in each case.
proc loom::order::Step {state slot} {
    if {$slot eq {}} {
        return $state
    }
    lassign $slot d s
    if {$state eq {}} {
        return [list [expr {$d in {VPWR VGND} ? 0 : 1}] \
                     [expr {$s in {VPWR VGND} ? 0 : 1}] $s $d]
    }
    lassign $state c0 c1 r0 r1
    return [list \
        [expr {min($c0 + ($r0 eq $d ? 0 : 10), $c1 + ($r1 eq $d ? 0 : 10))}] \
        [expr {min($c0 + ($r0 eq $s ? 0 : 10), $c1 + ($r1 eq $s ? 0 : 10))}] \
        $s $d]
}

proc loom::order::Bound {state} {
    if {$state eq {}} {
        return 0
    }
    lassign $state c0 c1
    return [expr {min($c0, $c1)}]
}

proc loom::order::Close {state} {
    if {$state eq {}} {
        return 0
    }
    lassign $state c0 c1 r0 r1
    return [expr {min($c0 + ($r0 in {VPWR VGND} ? 0 : 1),
                      $c1 + ($r1 in {VPWR VGND} ? 0 : 1))}]
}

proc loom::order::Cost {columns sequence} {
    set n {}
    set p {}
    foreach index $sequence {
        lassign [lindex $columns $index] nslot pslot
        set n [Step $n $nslot]
        set p [Step $p $pslot]
    }
    return [expr {[Close $n] + [Close $p]}]
}

# Two-state pass with back pointers. Returns one flip (0 drain-left,
# 1 source-left) per slot, {} for an empty slot. Ties keep drain-left.
proc loom::order::Flips {slots} {
    set costs {}
    set back {}
    set previous {}
    foreach slot $slots {
        if {$slot eq {}} {
            continue
        }
        lassign $slot d s
        set lefts [list $d $s]
        set rights [list $s $d]
        set here {}
        set from {}
        foreach o {0 1} {
            set left [lindex $lefts $o]
            if {$previous eq {}} {
                lappend here [expr {$left in {VPWR VGND} ? 0 : 1}]
                lappend from 0
                continue
            }
            set best {}
            foreach q {0 1} {
                set c [expr {[lindex $costs end $q]
                             + ([lindex $previous $q] eq $left ? 0 : 10)}]
                if {$best eq {} || $c < $best} {
                    set best $c
                    set choice $q
                }
            }
            lappend here $best
            lappend from $choice
        }
        lappend costs $here
        lappend back $from
        set previous $rights
    }
    if {![llength $costs]} {
        return [lrepeat [llength $slots] {}]
    }

    # Close the row, then walk back
    set o 0
    set best {}
    foreach q {0 1} {
        set c [expr {[lindex $costs end $q]
                     + ([lindex $previous $q] in {VPWR VGND} ? 0 : 1)}]
        if {$best eq {} || $c < $best} {
            set best $c
            set o $q
        }
    }
    set chosen {}
    for {set k [expr {[llength $costs] - 1}]} {$k >= 0} {incr k -1} {
        set chosen [linsert $chosen 0 $o]
        set o [lindex $back $k $o]
    }
    set flips {}
    foreach slot $slots {
        if {$slot eq {}} {
            lappend flips {}
        } else {
            lappend flips [lindex $chosen 0]
            set chosen [lrange $chosen 1 end]
        }
    }
    return $flips
}

# ----------------------------------------------------------------------------
# Column lists
# ----------------------------------------------------------------------------

proc loom::order::breaks_of {columns} {
    set count 0
    foreach row {n p} {
        set right {}
        set started 0
        foreach column $columns {
            if {![dict exists $column $row] || [dict get $column $row] eq {}} {
                continue
            }
            set device [dict get $column $row]
            if {$started && [dict get $device left] ne $right} {
                incr count
            }
            set right [dict get $device right]
            set started 1
        }
    }
    return $count
}

# Returns the columns with every finger turned to its best orientation for
# the column order given.
proc loom::order::flip {columns} {
    set rows [dict create n {} p {}]
    foreach column $columns {
        foreach row {n p} {
            set slot {}
            if {[dict exists $column $row] && [dict get $column $row] ne {}} {
                set device [dict get $column $row]
                set slot [list [dict get $device left] [dict get $device right] \
                               [dict get $device dev] [dict get $device gate]]
            }
            dict lappend rows $row $slot
        }
    }
    return [Build [dict get $rows n] [dict get $rows p]]
}

proc loom::order::Build {nslots pslots} {
    set flips [dict create n [Flips $nslots] p [Flips $pslots]]
    set columns {}
    foreach nslot $nslots pslot $pslots nflip [dict get $flips n] pflip [dict get $flips p] {
        set column [dict create]
        foreach row {n p} slot [list $nslot $pslot] o [list $nflip $pflip] {
            if {$slot eq {}} {
                dict set column $row {}
                continue
            }
            lassign $slot d s name gate
            if {$o} {
                lassign [list $s $d] d s
            }
            dict set column $row [dict create dev $name left $d right $s gate $gate]
        }
        lappend columns $column
    }
    return $columns
}

# ----------------------------------------------------------------------------
# Pairing
# ----------------------------------------------------------------------------

proc loom::order::Pairs {nslots pslots} {
    set pairs [dict create]
    set i 0
    foreach nslot $nslots {
        set j 0
        foreach pslot $pslots {
            if {[lindex $nslot 3] eq [lindex $pslot 3]} {
                dict lappend pairs $i $j
            }
            incr j
        }
        incr i
    }
    return $pairs
}

# Every maximal matching, depth first, pairing before leaving unpaired. A
# finger is left alone only when no finger of its gate net in the other row
# is still free. Empty slots cost no break, so smaller matchings would always
# score at least as well and would only spend width.
proc loom::order::Match {pairs count i taken chosen resultName} {
    upvar 1 $resultName result
    if {$i == $count} {
        dict for {n candidates} $pairs {
            if {[dict exists $chosen $n]} {
                continue
            }
            foreach j $candidates {
                if {$j ni $taken} {
                    return
                }
            }
        }
        lappend result $chosen
        return
    }
    if {[dict exists $pairs $i]} {
        foreach j [dict get $pairs $i] {
            if {$j ni $taken} {
                Match $pairs $count [expr {$i + 1}] [linsert $taken end $j] \
                    [dict merge $chosen [list $i $j]] result
            }
        }
    }
    Match $pairs $count [expr {$i + 1}] $taken $chosen result
}

proc loom::order::Greedy {pairs count} {
    set taken {}
    set chosen [dict create]
    for {set i 0} {$i < $count} {incr i} {
        if {![dict exists $pairs $i]} {
            continue
        }
        foreach j [dict get $pairs $i] {
            if {$j ni $taken} {
                lappend taken $j
                dict set chosen $i $j
                break
            }
        }
    }
    return [list $chosen]
}

# ----------------------------------------------------------------------------
# Column order search
# ----------------------------------------------------------------------------

# Least cost of a row in any order. The breaks are at least the number of
# trails that cover the row's net graph, less one, and the ends cost 2 only
# when the row touches no supply.
proc loom::order::Floor {slots} {
    set parent [dict create]
    set degree [dict create]
    set supplied 0
    foreach slot $slots {
        if {$slot eq {}} {
            continue
        }
        lassign $slot d s
        foreach net [list $d $s] {
            dict incr degree $net
            if {![dict exists $parent $net]} {
                dict set parent $net $net
            }
            if {$net in {VPWR VGND}} {
                set supplied 1
            }
        }
        set a [NetRoot $parent $d]
        set b [NetRoot $parent $s]
        dict set parent $a $b
    }
    if {![dict size $degree]} {
        return 0
    }
    set odd [dict create]
    dict for {net count} $degree {
        dict incr odd [NetRoot $parent $net] [expr {$count % 2}]
    }
    set trails 0
    dict for {root count} $odd {
        incr trails [expr {max(1, $count / 2)}]
    }
    return [expr {10 * ($trails - 1) + ($supplied ? 0 : 2)}]
}

proc loom::order::NetRoot {parent net} {
    while {[dict get $parent $net] ne $net} {
        set net [dict get $parent $net]
    }
    return $net
}

# Depth-first over column orders, lowest index first. An order costs the
# same as its reverse, so only orders whose first index is below the last
# are completed. The first order of least cost is still the one kept,
# because its reverse comes later. The search stops once an order reaches
# the floor of both rows.
proc loom::order::Explore {columns free sequence nstate pstate floor bestName} {
    upvar 1 $bestName best
    if {![llength $free]} {
        set cost [expr {[Close $nstate] + [Close $pstate]}]
        if {$cost < [lindex $best 0]} {
            set best [list $cost $sequence]
        }
        return
    }
    if {[llength $sequence] && [lindex $free end] < [lindex $sequence 0]} {
        return
    }
    foreach index $free {
        set limit [lindex $best 0]
        if {$limit <= $floor} {
            return
        }
        lassign [lindex $columns $index] nslot pslot
        set n [expr {$nslot eq {} ? $nstate : [Step $nstate $nslot]}]
        set p [expr {$pslot eq {} ? $pstate : [Step $pstate $pslot]}]
        set bound 0
        if {$n ne {}} {
            set bound [expr {min([lindex $n 0], [lindex $n 1])}]
        }
        if {$p ne {}} {
            set bound [expr {$bound + min([lindex $p 0], [lindex $p 1])}]
        }
        if {$bound >= $limit} {
            continue
        }
        Explore $columns [lsearch -all -inline -not -exact $free $index] \
            [linsert $sequence end $index] $n $p $floor best
    }
}

# This is a heuristic and can miss the best order. A chain is grown from
# every start column, supplied columns first, each time appending the column
# that adds the least cost and keeping supplied columns for last. The best
# chain is then improved by pairwise swaps until none lowers the cost.
proc loom::order::Chain {columns} {
    set supplied {}
    set plain {}
    set index 0
    foreach column $columns {
        set flag 0
        foreach slot $column {
            lassign $slot d s
            if {$slot ne {} && ($d in {VPWR VGND} || $s in {VPWR VGND})} {
                set flag 1
            }
        }
        if {$flag} {
            lappend supplied $index
        } else {
            lappend plain $index
        }
        incr index
    }

    # Greedy chains
    set cost {}
    foreach start [concat $supplied $plain] {
        set trial [list $start]
        set free [lsearch -all -inline -not -exact [concat $plain $supplied] $start]
        lassign [lindex $columns $start] nslot pslot
        set n [Step {} $nslot]
        set p [Step {} $pslot]
        while {[llength $free]} {
            set here [expr {[Bound $n] + [Bound $p]}]
            set pick {}
            foreach index $free {
                lassign [lindex $columns $index] nslot pslot
                set nnext [Step $n $nslot]
                set pnext [Step $p $pslot]
                set added [expr {[Bound $nnext] + [Bound $pnext] - $here}]
                if {$pick eq {} || $added < [lindex $pick 0]} {
                    set pick [list $added $index $nnext $pnext]
                }
            }
            lassign $pick - index n p
            lappend trial $index
            set free [lsearch -all -inline -not -exact $free $index]
        }
        set trialCost [expr {[Close $n] + [Close $p]}]
        if {$cost eq {} || $trialCost < $cost} {
            set cost $trialCost
            set sequence $trial
        }
    }

    # Pairwise swaps
    set count [llength $sequence]
    set improved 1
    while {$improved} {
        set improved 0
        for {set i 0} {$i < $count - 1} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set trial $sequence
                lset trial $i [lindex $sequence $j]
                lset trial $j [lindex $sequence $i]
                set trialCost [Cost $columns $trial]
                if {$trialCost < $cost} {
                    set sequence $trial
                    set cost $trialCost
                    set improved 1
                }
            }
        }
    }
    return [list $cost $sequence]
}

proc loom::order::Arrange {columns} {
    if {[llength $columns] > 8} {
        return [Chain $columns]
    }
    set floor [expr {[Floor [lmap column $columns {lindex $column 0}]]
                     + [Floor [lmap column $columns {lindex $column 1}]]}]
    set best [list 1000000000 {}]
    Explore $columns [lsearch -all $columns *] {} {} {} $floor best
    if {[llength $columns] > 7} {
        return $best
    }

    # Among the orders of least cost, the one whose densest junction is
    # crossed by the fewest signal nets is kept, and then the one whose
    # signal nets span the fewest columns, so that a net's devices sit
    # together and the router has room where the nets meet.
    set cost [lindex $best 0]
    set sequence [lindex $best 1]
    set span [list [Density $columns $sequence] [Span $columns $sequence]]
    foreach trial [Permutations [lsearch -all $columns *]] {
        if {[lindex $trial 0] > [lindex $trial end]} continue
        if {[Cost $columns $trial] != $cost} continue
        set trialSpan [list [Density $columns $trial] [Span $columns $trial]]
        if {[lindex $trialSpan 0] < [lindex $span 0]
                || ([lindex $trialSpan 0] == [lindex $span 0] && [lindex $trialSpan 1] < [lindex $span 1])} {
            set span $trialSpan
            set sequence $trial
        }
    }
    return [list $cost $sequence]
}

proc loom::order::Permutations {items} {
    if {[llength $items] <= 1} {return [list $items]}
    set result {}
    foreach item $items {
        foreach rest [Permutations [lsearch -all -inline -not -exact $items $item]] {
            lappend result [linsert $rest 0 $item]
        }
    }
    return $result
}

# The first and last position in the sequence of every signal net's
# columns, as {first last} dicts, and the count of columns.
proc loom::order::Extents {columns sequence} {
    set first [dict create]
    set last [dict create]
    set position 0
    foreach index $sequence {
        foreach slot [lindex $columns $index] {
            if {$slot eq {}} continue
            foreach net [list [lindex $slot 0] [lindex $slot 1] [lindex $slot 3]] {
                if {$net in {VPWR VGND}} continue
                if {![dict exists $first $net]} {dict set first $net $position}
                dict set last $net $position
            }
        }
        incr position
    }
    return [list $first $last $position]
}

# The most signal nets that pass one junction between columns: a net passes
# every junction between the first and the last column that touches it.
proc loom::order::Density {columns sequence} {
    lassign [Extents $columns $sequence] first last count
    set most 0
    for {set junction 0} {$junction < $count - 1} {incr junction} {
        set passing 0
        dict for {net start} $first {
            if {$start <= $junction && [dict get $last $net] > $junction} {incr passing}
        }
        set most [expr {max($most, $passing)}]
    }
    return $most
}

# Sum over signal nets of the distance between the first and last column
# that touches the net.
proc loom::order::Span {columns sequence} {
    lassign [Extents $columns $sequence] first last
    set total 0
    dict for {net start} $first {
        incr total [expr {[dict get $last $net] - $start}]
    }
    return $total
}

# ----------------------------------------------------------------------------
# Ordering
# ----------------------------------------------------------------------------

proc loom::order::Search {members} {
    set nslots {}
    set pslots {}
    foreach finger $members {
        set slot [list [dict get $finger d] [dict get $finger s] \
                       [dict get $finger name] [dict get $finger g]]
        switch -- [dict get $finger type] {
            nfet    { lappend nslots $slot }
            pfet    { lappend pslots $slot }
            default { error "finger [dict get $finger name]: unknown type\
                             [dict get $finger type]" }
        }
    }

    set pairs [Pairs $nslots $pslots]
    if {[llength $members] <= 8} {
        set matchings {}
        Match $pairs [llength $nslots] 0 {} [dict create] matchings
    } else {
        set matchings [Greedy $pairs [llength $nslots]]
    }

    set best {}
    foreach matching $matchings {
        set columns {}
        set i 0
        foreach nslot $nslots {
            set pslot {}
            if {[dict exists $matching $i]} {
                set pslot [lindex $pslots [dict get $matching $i]]
            }
            lappend columns [list $nslot $pslot]
            incr i
        }
        set paired [dict values $matching]
        set j 0
        foreach pslot $pslots {
            if {$j ni $paired} {
                lappend columns [list {} $pslot]
            }
            incr j
        }

        lassign [Arrange $columns] cost sequence
        if {$best eq {} || $cost < [lindex $best 0]} {
            set best [list $cost $columns $sequence]
        }
    }

    lassign $best cost columns sequence
    set nrow {}
    set prow {}
    foreach index $sequence {
        lassign [lindex $columns $index] nslot pslot
        lappend nrow $nslot
        lappend prow $pslot
    }
    return [dict create breaks [expr {$cost / 10}] columns [Build $nrow $prow]]
}

proc loom::order::order {fingers network} {
    set byName [dict create]
    foreach finger $fingers {
        dict set byName [dict get $finger name] $finger
    }
    set members {}
    foreach name $network {
        if {![dict exists $byName $name]} {
            error "finger $name of the network is not in the finger list"
        }
        lappend members [dict get $byName $name]
    }
    return [Search $members]
}
