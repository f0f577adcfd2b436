# ============================================================================
# geometry.tcl                  Units, rectangles and template access
# ============================================================================

namespace eval loom::geometry {
    namespace export du um tval gap overlaps decimals
}

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

# Geometry is held in integer units of 5 nm, the manufacturing grid, so that
# sums of template values never drift off grid.
proc loom::geometry::du {value} {
    return [expr {int(round($value * 200.0))}]
}

# A value printed with no float residue and at least the given number of
# decimals, so that a message reads 0.70 or 0.5 and a caller's expr never
# falls into integer division.
proc loom::geometry::decimals {value decimals} {
    set text [format %.3f $value]
    while {[string index $text end] eq "0"
            && [string length $text] - [string first . $text] - 1 > $decimals} {
        set text [string range $text 0 end-1]
    }
    return $text
}

proc loom::geometry::um {units} {
    return [format %.3f [expr {$units / 200.0}]]
}

proc loom::geometry::tval {template args} {
    return [du [dict get $template {*}$args]]
}

# ----------------------------------------------------------------------------
# Rectangles
# ----------------------------------------------------------------------------

# A rectangle is {x0 y0 x1 y1}. gap is the Euclidean distance between two
# rectangles, 0 when they touch and negative when they overlap.
proc loom::geometry::gap {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max($bx0 - $ax1, $ax0 - $bx1)}]
    set dy [expr {max($by0 - $ay1, $ay0 - $by1)}]
    if {$dx < 0 && $dy < 0} {
        return [expr {max($dx, $dy)}]
    }
    if {$dx <= 0} {return $dy}
    if {$dy <= 0} {return $dx}
    return [expr {sqrt(double($dx) * $dx + double($dy) * $dy)}]
}

proc loom::geometry::overlaps {a b} {
    return [expr {[gap $a $b] < 0}]
}
