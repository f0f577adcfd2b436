# ============================================================================
# paint.tcl                     Paints, labels and saves one cell in Magic
# ============================================================================

namespace eval loom::paint {
    namespace import ::loom::geometry::du ::loom::geometry::tval
}

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

# Paint order matters in Magic: transistors go over diffusion, and contacts go
# last so that no later paint cuts into them.
set loom::paint::order {
    nwell pwell ndiff pdiff poly nmos pmoshvt locali metal1
    ndiffc pdiffc polycont viali
}

proc loom::paint::box_du {rect} {
    lassign $rect x0 y0 x1 y1
    box $x0 $y0 $x1 $y1
}

proc loom::paint::cell {template name ports classes shapes pins width height} {
    variable order
    scalegrid 1 2
    snap internal
    load $name -silent
    select top cell
    erase

    # wells around the rows
    set side [tval $template edge nwell_side]
    lassign [dict get $template edge nwell] y0 y1
    lappend shapes [dict create layer nwell net VPB \
        rect [list [expr {-$side}] [du $y0] [expr {$width + $side}] [du $y1]]]
    lassign [dict get $template edge pwell] y0 y1
    lappend shapes [dict create layer pwell net VNB \
        rect [list 5 [du $y0] [expr {$width - 5}] [du $y1]]]

    # psdm notches and npc around gate contacts go into the mask hints
    set notches {}
    set npc {}
    foreach item $shapes {
        switch -- [dict get $item layer] {
            notch {lappend notches [dict get $item rect]}
            npc   {lappend npc [dict get $item rect]}
        }
    }

    foreach layer $order {
        foreach item $shapes {
            if {[dict get $item layer] ne $layer} continue
            box_du [dict get $item rect]
            paint $layer
        }
    }

    # ports in the order of the subcircuit line
    set index 1
    foreach port $ports {
        set class [dict get $classes $port]
        switch -- $port {
            VPWR {set rect [list 0 [expr {$height - 24}] $width [expr {$height + 24}]]; set layer metal1}
            VGND {set rect [list 0 -24 $width 24]; set layer metal1}
            VPB  {set rect [list 56 280 90 314]; set layer nwell}
            VNB  {set rect [list 56 60 90 94]; set layer pwell}
            default {set rect [dict get $pins $port rect]; set layer locali}
        }
        box_du $rect
        label $port c $layer
        port make $index
        switch -- $class {
            input   {port class input;  port use signal}
            output  {port class output; port use signal}
            power   {port class bidirectional; port use power}
            ground  {port class bidirectional; port use ground}
        }
        incr index
    }

    # abstract and edge properties, in internal units and as separate words
    units internal
    box 0 0 $width $height
    property LEFclass CORE
    property LEFsite [dict get $template site]
    property LEFsymmetry {X Y}
    property FIXED_BBOX 0 0 $width $height
    foreach {key hint} {nsdm NSDM hvtp HVTP stdcell STDCELL} {
        lassign [dict get $template edge $key] y0 y1
        property MASKHINTS_$hint 0 [du $y0] $width [du $y1]
    }
    lassign [dict get $template edge psdm] y0 y1
    property MASKHINTS_PSDM {*}[notched [list 0 [du $y0] $width [du $y1]] $notches]
    lassign [dict get $template edge npc] y0 y1
    property MASKHINTS_NPC {*}[concat [list 0 [du $y0] $width [du $y1]] {*}[npc_boxes $template $npc]]
}

# The psdm strip less the notches that rise into it from its lower edge, as
# rectangles: one for each run of x between notch edges, from the highest
# notch over that run to the top.
proc loom::paint::notched {strip notches} {
    lassign $strip x0 y0 x1 y1
    set edges [list $x0 $x1]
    foreach notch $notches {lappend edges [lindex $notch 0] [lindex $notch 2]}
    set edges [lsort -integer -unique $edges]
    set boxes {}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        if {$a < $x0 || $b > $x1} continue
        set bottom $y0
        foreach notch $notches {
            lassign $notch n0 - n1 top
            if {$n0 <= $a && $n1 >= $b} {set bottom [expr {max($bottom, $top)}]}
        }
        lappend boxes $a $bottom $b $y1
    }
    return $boxes
}

# npc around each gate contact, and the fill between two that come closer
# than npc.2, which the router has kept clear of gates and diffusion licons.
proc loom::paint::npc_boxes {template boxes} {
    set space [expr {[du [lindex [dict get $template spacing {npc npc}] 1]] + [du [lindex [dict get $template spacing {npc npc}] 2]]}]
    set result $boxes
    foreach a $boxes {
        foreach b $boxes {
            if {$a eq $b} continue
            set distance [::loom::geometry::gap $a $b]
            if {$distance > 0 && $distance < $space} {lappend result [loom::gap_fill $a $b]}
        }
    }
    return $result
}
