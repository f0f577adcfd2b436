# ============================================================================
# fold.tcl                      Device folding into fingers
# ============================================================================

source [file join [file dirname [file normalize [info script]]] geometry.tcl]

namespace eval loom::fold {
    namespace export fold
}

# Widths print with no float residue: messages with two decimals at least
# (0.70), finger widths with one (0.5).
proc loom::fold::Format {value {decimals 2}} {
    return [loom::geometry::decimals $value $decimals]
}

proc loom::fold::Words {count} {
    set words {one two three four five six seven eight nine}
    if {$count >= 1 && $count <= 9} {
        return [lindex $words [expr {$count - 1}]]
    }
    return $count
}

# A count set by the limit leaves a hole: one finger fewer is too wide and
# the count itself too narrow. A count set by nf and m is narrow by itself.
proc loom::fold::Narrow {name w nf m wanted count limit least widths} {
    set subject "W = [Format $w] um"
    if {$wanted > $nf * $m} {
        if {$m > 1} {
            append subject " with m = $m, [Format [expr {$w * $m}]] um in all,"
        }
        set fewer [expr {$count - 1}]
        set exceed [expr {$fewer == 1 ? "finger exceeds" : "fingers exceed"}]
        error "device $name: $subject lies in the hole between\
               [Format [expr {$fewer * $limit}]] and\
               [Format [expr {$count * $least}]] um: [Words $fewer] $exceed\
               the [Format $limit] um limit and [Words $count] fingers would\
               be $widths um, below the least finger of [Format $least] um"
    }
    set parameters {}
    if {$nf > 1} {
        lappend parameters "nf = $nf"
    }
    if {$m > 1} {
        lappend parameters "m = $m"
    }
    if {[llength $parameters]} {
        append subject " with [join $parameters { and }]"
    }
    set noun [expr {$count == 1 ? "finger" : "fingers"}]
    error "device $name: $subject makes [Words $count] $noun of $widths um,\
           below the least finger of [Format $least] um"
}

proc loom::fold::fold {devices limits} {
    set fingers {}
    foreach device $devices {
        set name [dict get $device name]
        set type [dict get $device type]
        if {![dict exists $limits $type]} {
            error "device $name: no finger limit for type $type"
        }
        set limit [dict get $limits $type]
        set least [expr {[dict exists $limits least] ? [dict get $limits least] : 0.42}]
        set w [dict get $device w]
        if {![string is double -strict $w] || $w <= 0} {
            error "device $name: W = $w is not a positive width"
        }
        if {![string is double -strict $limit] || $limit <= 0} {
            error "device $name: finger limit $limit for $type is not a positive width"
        }
        set nf [expr {[dict exists $device nf] ? [dict get $device nf] : 1}]
        set m  [expr {[dict exists $device m]  ? [dict get $device m]  : 1}]
        foreach {key value} [list nf $nf m $m] {
            if {![string is integer -strict $value] || $value < 1} {
                error "device $name: $key = $value is not a positive integer"
            }
        }

        # Finger count
        set units  [expr {round($w * 200) * $m}]
        set total  [expr {$units / 200.0}]
        set wanted [expr {int(ceil($total / $limit - 1e-9))}]
        set count  [expr {max($nf * $m, $wanted)}]

        # Finger widths in grid units, the first ones one unit wider
        set base  [expr {$units / $count}]
        set extra [expr {$units % $count}]
        if {$base / 200.0 < $least - 1e-9} {
            set widths [Format [expr {$base / 200.0}]]
            if {$extra} {
                set widths "[Format [expr {($base + 1) / 200.0}]] and $widths"
            }
            Narrow $name $w $nf $m $wanted $count $limit $least $widths
        }

        set parent [dict remove $device nf m]
        for {set k 0} {$k < $count} {incr k} {
            set width [expr {$k < $extra ? $base + 1 : $base}]
            set finger $parent
            dict set finger finger $k
            dict set finger parent $name
            dict set finger name [expr {$count > 1 ? "${name}_f$k" : $name}]
            dict set finger w [Format [expr {$width / 200.0}] 1]
            lappend fingers $finger
        }
    }
    return $fingers
}
