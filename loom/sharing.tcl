# ============================================================================
# sharing.tcl                   Network order and shared diffusion
# ============================================================================

namespace eval loom::sharing {}

# ----------------------------------------------------------------------------
# Signal order
# ----------------------------------------------------------------------------

# Networks go left to right by logic depth from the inputs, so that a stage
# sits beside the stages that drive it.
proc loom::sharing::signal_order {fingers orders supplies} {
    set byName [dict create]
    foreach finger $fingers {
        dict set byName [dict get $finger name] $finger
    }
    set count [llength $orders]
    set drives [dict create]
    set reads [dict create]
    for {set index 0} {$index < $count} {incr index} {
        dict set drives $index {}
        dict set reads $index {}
        foreach column [dict get [lindex $orders $index] columns] {
            foreach row {n p} {
                set rowdev [dict get $column $row]
                if {$rowdev eq ""} continue
                dict lappend reads $index [dict get $rowdev gate]
                foreach net [list [dict get $rowdev left] [dict get $rowdev right]] {
                    if {$net ni $supplies} {dict lappend drives $index $net}
                }
            }
        }
    }

    set depth [dict create]
    for {set index 0} {$index < $count} {incr index} {dict set depth $index 0}
    for {set pass 0} {$pass < $count} {incr pass} {
        set moved 0
        for {set index 0} {$index < $count} {incr index} {
            for {set other 0} {$other < $count} {incr other} {
                if {$other == $index} continue
                foreach net [dict get $reads $index] {
                    if {$net in [dict get $drives $other]} {
                        set candidate [expr {[dict get $depth $other] + 1}]
                        if {$candidate > [dict get $depth $index]} {
                            dict set depth $index $candidate
                            set moved 1
                        }
                    }
                }
            }
        }
        if {!$moved} break
    }

    set keyed {}
    for {set index 0} {$index < $count} {incr index} {
        lappend keyed [list [dict get $depth $index] $index]
    }
    set result {}
    foreach pair [lsort -integer -index 0 [lsort -integer -index 1 $keyed]] {
        lappend result [lindex $pair 1]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Mirroring
# ----------------------------------------------------------------------------

proc loom::sharing::mirror_rowdev {rowdev} {
    if {$rowdev eq ""} {return ""}
    set left [dict get $rowdev left]
    dict set rowdev left [dict get $rowdev right]
    dict set rowdev right $left
    return $rowdev
}

proc loom::sharing::mirror {columns} {
    set result {}
    foreach column [lreverse $columns] {
        lappend result [dict create \
            n [mirror_rowdev [dict get $column n]] \
            p [mirror_rowdev [dict get $column p]]]
    }
    return $result
}

proc loom::sharing::edge_nets {columns side} {
    set nets [dict create n "" p ""]
    if {$side eq "right"} {set columns [lreverse $columns]}
    foreach row {n p} {
        foreach column $columns {
            set rowdev [dict get $column $row]
            if {$rowdev ne ""} {
                dict set nets $row [dict get $rowdev $side]
                break
            }
        }
    }
    return $nets
}

# Cost of a junction between two networks: 10 for each row that breaks, and
# 1 for each signal net that faces the break. A signal net at the cell's
# outer edge can cross the band beside the last gate, where at an inner
# break it would cut across the nets that run between the networks.
proc loom::sharing::junction_cost {before after supplies} {
    set left [edge_nets $before right]
    set right [edge_nets $after left]
    set cost 0
    foreach row {n p} {
        set a [dict get $left $row]
        set b [dict get $right $row]
        if {$a ne "" && $b ne "" && $a ne $b} {
            incr cost 10
            if {$a ni $supplies} {incr cost}
            if {$b ni $supplies} {incr cost}
        }
    }
    return $cost
}

# ----------------------------------------------------------------------------
# Concatenation
# ----------------------------------------------------------------------------

# Networks are tried in every order (up to six of them) and each is placed as
# ordered or mirrored. A two-state pass along the networks picks the
# orientations that share the most supply diffusion and then turn signal nets
# away from breaks, with ties kept unmirrored. Among sequences of equal cost
# the one whose nets span the fewest columns wins.
proc loom::sharing::concatenate {fingers orders supplies} {
    set sequences [list [signal_order $fingers $orders $supplies]]
    if {[llength $orders] <= 6} {
        lappend sequences {*}[loom::order::Permutations [lsort -integer [lindex $sequences 0]]]
    }

    # the sequence with the cheapest junctions, then the shortest nets
    set best ""
    foreach sequence $sequences {
        lassign [orient $orders $sequence $supplies] cost columns
        set span [column_span $columns $supplies]
        if {$best eq "" || $cost < [lindex $best 0]
                || ($cost == [lindex $best 0] && $span < [lindex $best 1])} {
            set best [list $cost $span $columns]
        }
    }
    return [lindex $best 2]
}

proc loom::sharing::orient {orders sequence supplies} {
    set variants {}
    foreach index $sequence {
        set own [dict get [lindex $orders $index] columns]
        lappend variants [list $own [mirror $own]]
    }

    set costs [list 0 1]
    set back {}
    for {set k 1} {$k < [llength $variants]} {incr k} {
        set next {}
        set choice {}
        foreach state {0 1} {
            set best ""
            foreach before {0 1} {
                set cost [expr {[lindex $costs $before] + 2 * [junction_cost \
                    [lindex $variants $k-1 $before] [lindex $variants $k $state] $supplies]}]
                if {$best eq "" || $cost < $best} {
                    set best $cost
                    set from $before
                }
            }
            lappend next [expr {$best + $state}]
            lappend choice $from
        }
        lappend back $choice
        set costs $next
    }
    set state [expr {[lindex $costs 1] < [lindex $costs 0] ? 1 : 0}]
    set total [lindex $costs $state]
    set states [list $state]
    for {set k [expr {[llength $back] - 1}]} {$k >= 0} {incr k -1} {
        set state [lindex $back $k $state]
        set states [linsert $states 0 $state]
    }

    set columns {}
    foreach index $sequence variant $variants state $states {
        foreach column [lindex $variant $state] {
            dict set column network $index
            lappend columns $column
        }
    }
    return [list $total $columns]
}

# Sum over signal nets of the columns between the first and last column
# that touch the net.
proc loom::sharing::column_span {columns supplies} {
    set first [dict create]
    set last [dict create]
    set position 0
    foreach column $columns {
        foreach row {n p} {
            set rowdev [dict get $column $row]
            if {$rowdev eq ""} continue
            foreach key {left right gate} {
                set net [dict get $rowdev $key]
                if {$net in $supplies} continue
                if {![dict exists $first $net]} {dict set first $net $position}
                dict set last $net $position
            }
        }
        incr position
    }
    set total 0
    dict for {net start} $first {incr total [expr {[dict get $last $net] - $start}]}
    return $total
}

# ----------------------------------------------------------------------------
# Joins
# ----------------------------------------------------------------------------

# For each row, the joins between consecutive devices: shared diffusion or a
# break, and whether the shared net needs a contact.
proc loom::sharing::joins {columns usage ports} {
    set result [dict create n {} p {}]
    foreach row {n p} {
        set previous -1
        set index 0
        foreach column $columns {
            set rowdev [dict get $column $row]
            if {$rowdev ne ""} {
                if {$previous >= 0} {
                    set before [dict get [lindex $columns $previous] $row]
                    set net [dict get $before right]
                    if {$net eq [dict get $rowdev left]} {
                        set contact [expr {[dict get $usage $net] > 2 || $net in $ports}]
                        set kind shared
                    } else {
                        set contact 1
                        set kind break
                    }
                    dict lappend result $row [dict create from $previous to $index \
                        kind $kind net $net contact $contact]
                }
                set previous $index
            }
            incr index
        }
    }
    return $result
}

proc loom::sharing::usage {fingers} {
    set usage [dict create]
    foreach finger $fingers {
        foreach key {d g s} {
            dict incr usage [dict get $finger $key]
        }
    }
    return $usage
}
